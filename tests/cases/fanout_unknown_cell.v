module top(in, out);
  input [3:0] in;
  output [0:0] out;
  dfxtp_1 f0 (.CLK(in[0]), .D(in[2]), .Q(out[0]));
endmodule
