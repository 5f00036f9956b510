/* a two-flop synchroniser on in[2], whose second stage drives the logic */
module top(in, out);
  input [3:0] in;
  wire [3:0] in;
  output [1:0] out;
  wire [1:0] out;
  wire _0_;
  wire _1_;
  wire \sync[0] ;
  wire \sync[1] ;
  (* src = "top.sv:10.3" *)
  dfrbpq_1 \sync[0]$_DFF_PN0_  (
    .CLK(in[0]),
    .D(in[2]),
    .Q(\sync[0] ),
    .RESET_B(in[1])
  );
  dfrbpq_1 \sync[1]$_DFF_PN0_  (
    .CLK(in[0]),
    .D(\sync[0] ),
    .Q(\sync[1] ),
    .RESET_B(in[1])
  );
  and2_1 _2_ (
    .A(\sync[1] ),
    .B(in[3]),
    .X(_0_)
  );
  dfrbpq_1 \state$_DFF_PN0_  (
    .CLK(in[0]),
    .D(_0_),
    .Q(out[0]),
    .RESET_B(in[1])
  );
  tiehi _3_ (
    .L_HI(_1_)
  );
  assign out[1] = _1_;
endmodule
