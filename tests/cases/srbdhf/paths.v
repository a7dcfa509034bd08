// The SRBDHF benchmark's three paths, written by afmatch/macro.py through srbdhf.verilog_text.

module afm_path_n5_xp5_a_r (path_in, path_out);
  input path_in;
  output path_out;
  wire stage1;
  wire stage2;
  wire stage3;
  wire stage4;
  wire capture_y;
  NAND2xp5_ASAP7_75t_R chain1 (.A(path_in), .B(1'b1), .Y(stage1));
  NAND2xp5_ASAP7_75t_R chain2 (.A(stage1), .B(1'b1), .Y(stage2));
  NAND2xp5_ASAP7_75t_R chain3 (.A(stage2), .B(1'b1), .Y(stage3));
  NAND2xp5_ASAP7_75t_R chain4 (.A(stage3), .B(1'b1), .Y(stage4));
  NAND2xp5_ASAP7_75t_R chain5 (.A(stage4), .B(1'b1), .Y(path_out));
  NAND2xp5_ASAP7_75t_R capture (.A(path_out), .B(1'b1), .Y(capture_y));
endmodule

module afm_path_n7_xp5_a_r (path_in, path_out);
  input path_in;
  output path_out;
  wire stage1;
  wire stage2;
  wire stage3;
  wire stage4;
  wire stage5;
  wire stage6;
  wire capture_y;
  NAND2xp5_ASAP7_75t_R chain1 (.A(path_in), .B(1'b1), .Y(stage1));
  NAND2xp5_ASAP7_75t_R chain2 (.A(stage1), .B(1'b1), .Y(stage2));
  NAND2xp5_ASAP7_75t_R chain3 (.A(stage2), .B(1'b1), .Y(stage3));
  NAND2xp5_ASAP7_75t_R chain4 (.A(stage3), .B(1'b1), .Y(stage4));
  NAND2xp5_ASAP7_75t_R chain5 (.A(stage4), .B(1'b1), .Y(stage5));
  NAND2xp5_ASAP7_75t_R chain6 (.A(stage5), .B(1'b1), .Y(stage6));
  NAND2xp5_ASAP7_75t_R chain7 (.A(stage6), .B(1'b1), .Y(path_out));
  NAND2xp5_ASAP7_75t_R capture (.A(path_out), .B(1'b1), .Y(capture_y));
endmodule

module afm_n20_xp5_a_nand2xp5_r (req_in, join_b, req_out);
  input req_in;
  input join_b;
  output req_out;
  wire stage1;
  wire stage2;
  wire stage3;
  wire stage4;
  wire stage5;
  wire stage6;
  wire stage7;
  wire stage8;
  wire stage9;
  wire stage10;
  wire stage11;
  wire stage12;
  wire stage13;
  wire stage14;
  wire stage15;
  wire stage16;
  wire stage17;
  wire stage18;
  wire stage19;
  wire stage20;
  NAND2xp5_ASAP7_75t_R chain1 (.A(req_in), .B(1'b1), .Y(stage1));
  NAND2xp5_ASAP7_75t_R chain2 (.A(stage1), .B(1'b1), .Y(stage2));
  NAND2xp5_ASAP7_75t_R chain3 (.A(stage2), .B(1'b1), .Y(stage3));
  NAND2xp5_ASAP7_75t_R chain4 (.A(stage3), .B(1'b1), .Y(stage4));
  NAND2xp5_ASAP7_75t_R chain5 (.A(stage4), .B(1'b1), .Y(stage5));
  NAND2xp5_ASAP7_75t_R chain6 (.A(stage5), .B(1'b1), .Y(stage6));
  NAND2xp5_ASAP7_75t_R chain7 (.A(stage6), .B(1'b1), .Y(stage7));
  NAND2xp5_ASAP7_75t_R chain8 (.A(stage7), .B(1'b1), .Y(stage8));
  NAND2xp5_ASAP7_75t_R chain9 (.A(stage8), .B(1'b1), .Y(stage9));
  NAND2xp5_ASAP7_75t_R chain10 (.A(stage9), .B(1'b1), .Y(stage10));
  NAND2xp5_ASAP7_75t_R chain11 (.A(stage10), .B(1'b1), .Y(stage11));
  NAND2xp5_ASAP7_75t_R chain12 (.A(stage11), .B(1'b1), .Y(stage12));
  NAND2xp5_ASAP7_75t_R chain13 (.A(stage12), .B(1'b1), .Y(stage13));
  NAND2xp5_ASAP7_75t_R chain14 (.A(stage13), .B(1'b1), .Y(stage14));
  NAND2xp5_ASAP7_75t_R chain15 (.A(stage14), .B(1'b1), .Y(stage15));
  NAND2xp5_ASAP7_75t_R chain16 (.A(stage15), .B(1'b1), .Y(stage16));
  NAND2xp5_ASAP7_75t_R chain17 (.A(stage16), .B(1'b1), .Y(stage17));
  NAND2xp5_ASAP7_75t_R chain18 (.A(stage17), .B(1'b1), .Y(stage18));
  NAND2xp5_ASAP7_75t_R chain19 (.A(stage18), .B(1'b1), .Y(stage19));
  NAND2xp5_ASAP7_75t_R chain20 (.A(stage19), .B(1'b1), .Y(stage20));
  NAND2xp5_ASAP7_75t_R join_gate (.A(stage20), .B(join_b), .Y(req_out));
endmodule

module afm_n20_xp5_a_nand2xp5_r_fo1 (req_in, join_b, req_out);
  input req_in;
  input join_b;
  output req_out;
  wire capture_y;
  afm_n20_xp5_a_nand2xp5_r line (.req_in(req_in), .join_b(join_b), .req_out(req_out));
  NAND2xp5_ASAP7_75t_R capture (.A(req_out), .B(1'b1), .Y(capture_y));
endmodule
