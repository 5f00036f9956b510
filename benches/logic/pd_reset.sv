`timescale 1ns / 1ps

module pd_reset;
  localparam time Period = 500ns;

  logic [7:0] in;
  logic [7:0] out;
  logic clk, rst_n, en, acq;
  logic [3:0] cmp;
  int failures = 0;
  int checks = 0;
  bit armed = 0;
  int seed = 17;

  gleq_pd_pair dut (.in, .out);

  assign in = {acq, en, rst_n, clk, cmp};

  task automatic check(string when);
    checks++;
    if ($isunknown(out)) begin
      failures++;
      if (failures <= 20) $display("FAIL %t %s: out = %b", $realtime, when, out);
    end
  endtask

  // every output known from the assertion of reset on
  always @(out) begin
    if (armed) begin
      #1ps;
      check("output change");
    end
  end

  initial begin
    #1ps;
    forever begin
      #10ns;
      if (armed) check("poll");
    end
  end

  task automatic pulse_reset(int clocks_low, bit acquire);
    #(Period / 4) rst_n = 0;
    #1ps;
    if (out !== 8'b1000_1000) begin
      failures++;
      $display("FAIL %t reset asserted: out = %b, expected 10001000", $realtime, out);
    end
    checks++;
    acq = acquire;
    repeat (clocks_low) @(posedge clk);
    @(negedge clk) rst_n = 1;
  endtask

  initial begin
    clk = 1'bx;
    rst_n = 1'bx;
    en = 1'bx;
    acq = 1'bx;
    cmp = 'x;

    // power-up: every input unknown
    #3us;

    // reset asserted with the other inputs still unknown, then the clock and inputs start
    rst_n = 0;
    armed = 1;
    #1ps;
    check("reset asserted");
    #2us;
    clk = 0;
    en = 1;
    acq = 1;
    cmp = 4'b1001;
    fork
      forever #(Period / 2) clk = ~clk;
    join_none
    #2us;
    @(negedge clk) rst_n = 1;

    // through acquisition and the 130 us timer, comparators random
    repeat (400) begin
      @(negedge clk);
      if ($random(seed) % 4 == 0) cmp = $random(seed);
    end

    // reset again in the middle of operation, then fine steps with EN toggling
    pulse_reset(3, 0);
    repeat (300) begin
      @(negedge clk);
      cmp = $random(seed);
      if ($random(seed) % 16 == 0) en = ~en;
    end

    $display("reset test: %0d checks", checks);
    $display("reset failures: %0d", failures);
    $finish;
  end
endmodule
