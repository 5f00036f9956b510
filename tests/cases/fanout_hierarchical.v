module half(clk, d, q);
  input clk, d;
  output q;
  dfrbpq_1 f0 (.CLK(clk), .D(d), .Q(q), .RESET_B(1'b1));
endmodule
module top(in, out);
  input [3:0] in;
  output [1:0] out;
  half a (.clk(in[0]), .d(in[2]), .q(out[0]));
  half b (.clk(in[0]), .d(in[2]), .q(out[1]));
endmodule
