module top(in, out);
  input [3:0] in;
  output [1:0] out;
  dfrbpq_1 f0 (.CLK(in[0]), .D(in[2]), .Q(out[0]), .RESET_B(in[1]));
  dfrbpq_1 f1 (.CLK(in[0]), .D(in[2]
