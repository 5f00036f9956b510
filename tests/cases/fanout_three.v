// in[2] reaches three flops through a buffer, an assign, a gate and an inverter, and a fourth only through
// one of them
module top(in, out);
  input [3:0] in;
  output [3:0] out;
  wire a, b, c, d, e;
  buf_1 u0 (.A(in[2]), .X(a));
  assign b = a;
  and2_1 u1 (.A(b), .B(in[3]), .X(c));
  inv_1 u2 (.A(b), .Y(d));
  dfrbpq_1 f0 (.CLK(in[0]), .D(c), .Q(out[0]), .RESET_B(in[1]));
  dfrbpq_1 f1 (.CLK(in[0]), .D(d), .Q(e), .RESET_B(in[1]));
  sdfrbpq_1 f2 (.CLK(in[0]), .D(in[3]), .SCD(c), .SCE(1'b0), .Q(out[2]));
  dfrbpq_1 f3 (.CLK(in[0]), .D(e), .Q(out[3]), .RESET_B(in[1]));
  assign out[1] = e;
endmodule
