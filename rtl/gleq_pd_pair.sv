// Both halves' phase detectors behind one input and one output vector, so that a single
// d_cosim instance serves them: ngspice's Verilator shim keeps its output table in one
// static array, and two instances of one library corrupt each other.

module gleq_pd_pair (
    input  logic [7:0] in,   // {acq, en, rst_n, clk, cmpn_b, cmpp_b, cmpn_a, cmpp_a}
    output logic [7:0] out   // {preset_b, fast_b, dn_b, up_b, preset_a, fast_a, dn_a, up_a}
);

  logic acq, en, rst_n, clk;
  assign {acq, en, rst_n, clk} = in[7:4];

  // EN and ACQ: one two-flop synchroniser serves both halves, cleared while RST_N is low
  logic [1:0] en_sync, acq_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_sync  <= 2'b00;
      acq_sync <= 2'b00;
    end else begin
      en_sync  <= {en_sync[0], en};
      acq_sync <= {acq_sync[0], acq};
    end
  end

  gleq_pd half_a (
      .clk, .rst_n, .en_sync(en_sync[1]), .acq_sync(acq_sync[1]),
      .cmpp(in[0]), .cmpn(in[1]),
      .up(out[0]), .dn(out[1]), .fast(out[2]), .preset(out[3])
  );

  gleq_pd half_b (
      .clk, .rst_n, .en_sync(en_sync[1]), .acq_sync(acq_sync[1]),
      .cmpp(in[2]), .cmpn(in[3]),
      .up(out[4]), .dn(out[5]), .fast(out[6]), .preset(out[7])
  );

endmodule
