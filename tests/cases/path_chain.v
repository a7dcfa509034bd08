module path_chain (req_in, join_in, out);
  input req_in;
  input join_in;
  output out;
  wire n1;
  wire n2;

  NAND2xp5_ASAP7_75t_R stage1 (.A(req_in), .B(1'b1), .Y(n1));
  NAND2xp5_ASAP7_75t_R stage2 (.A(n1), .B(1'b1), .Y(n2));
  NAND2xp5_ASAP7_75t_R join_gate (.A(n2), .B(join_in), .Y(out));
endmodule
