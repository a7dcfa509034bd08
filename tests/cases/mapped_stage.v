// A bundled-data stage: the matched delay line on the request, and a little logic for the data.
module mapped_stage (req_in, ack, a, b, c, req_out, y);
  input req_in, ack, a, b, c;
  output req_out, y;

  afm_n20_xp5_a_nand2xp5_r line (.req_in(req_in), .join_b(ack), .req_out(req_out));
  assign y = ~((a & b) | c);
endmodule
