// Yosys gate-to-cell map onto NAND2xp5 and NOR2xp33 of the first_cells library.
module \$_NAND_ (input A, input B, output Y);
  NAND2xp5_ASAP7_75t_R _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

module \$_NOR_ (input A, input B, output Y);
  NOR2xp33_ASAP7_75t_R _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

module \$_NOT_ (input A, output Y);
  NAND2xp5_ASAP7_75t_R _TECHMAP_REPLACE_ (.A(A), .B(A), .Y(Y));
endmodule
