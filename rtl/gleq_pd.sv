// Phase detector of one half's quiescent-current loop, clocked at 2 MHz on VDDD.
// cmpp and cmpn are 1 while the PMOS and NMOS sense currents exceed the reference.

module gleq_pd #(
    parameter int WaitClocks = 3,      // sample no earlier than 1.5 us after a pulse ends
    parameter int AcqClocks  = 260     // acquisition ends 130 us after reset at the latest
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en_sync,   // EN and ACQ after gleq_pd_pair's synchroniser
    input  logic acq_sync,
    input  logic cmpp,
    input  logic cmpn,
    output logic up,
    output logic dn,
    output logic fast,
    output logic preset
);

  typedef enum logic [2:0] {
    GearFast = 3'd0,
    Gear8    = 3'd1,
    Gear4    = 3'd2,
    Gear2    = 3'd3,
    GearFine = 3'd4
  } gear_t;

  // reset: asserted at once, released on the clock
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end
  assign reset_n = reset_sync[1];

  // comparator synchronisers
  logic [1:0] cmpp_sync, cmpn_sync;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      cmpp_sync <= 2'b00;
      cmpn_sync <= 2'b00;
    end else begin
      cmpp_sync <= {cmpp_sync[0], cmpp};
      cmpn_sync <= {cmpn_sync[0], cmpn};
    end
  end

  // decision on the synchronised states
  logic overlap, gap;
  assign overlap = cmpp_sync[1] & cmpn_sync[1];
  assign gap     = ~cmpp_sync[1] & ~cmpn_sync[1];

  // The wait counts from the end of a pulse until the first stage has sampled WaitClocks
  // later, plus one clock for the second stage.
  localparam int WaitLoad = WaitClocks + 1;

  gear_t      gear, step_gear;
  logic       pulsing;
  logic [3:0] count;
  logic       last_up, have_last;
  logic [8:0] acq_timer;
  logic       acq_over;
  logic       decide_up, decide_dn, start, reversal;
  logic [3:0] pulse_clocks;

  // A pulse runs exactly while UP or DN is high, so no separate pulse flop can disagree with the pump outputs.
  assign pulsing = up | dn;

  assign acq_over  = (acq_timer == 9'(AcqClocks));

  // The gear register takes the fine step one clock after the timer runs out, so a decision on that clock
  // reads the fine gear here instead.
  assign step_gear = gear_t'(acq_over ? GearFine : gear);

  assign decide_up = en_sync && !pulsing && count == 0 && gap;
  assign decide_dn = en_sync && !pulsing && count == 0 && overlap;
  assign start     = decide_up || decide_dn;
  assign reversal  = have_last && ((decide_up && !last_up) || (decide_dn && last_up));

  always_comb begin
    case (step_gear)
      Gear8:   pulse_clocks = 4'd8;
      Gear4:   pulse_clocks = 4'd4;
      Gear2:   pulse_clocks = 4'd2;
      default: pulse_clocks = 4'd1;
    endcase
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      preset    <= 1'b1;
      up        <= 1'b0;
      dn        <= 1'b0;
      fast      <= 1'b0;
      count     <= 4'(WaitLoad);
      gear      <= GearFine;
      have_last <= 1'b0;
      last_up   <= 1'b0;
      acq_timer <= '0;
    end else begin
      preset <= 1'b0;

      // acquisition gear: chosen when preset ends, finished by the timer
      if (preset) gear <= gear_t'(acq_sync ? GearFast : GearFine);
      else if (acq_over) gear <= GearFine;
      if (!acq_over && !preset) acq_timer <= acq_timer + 9'd1;

      // A running pulse completes even once EN has fallen, so EN low takes effect at a pulse boundary.
      if (pulsing) begin
        if (count == 4'd1) begin
          up    <= 1'b0;
          dn    <= 1'b0;
          fast  <= 1'b0;
          count <= 4'(WaitLoad);
        end else begin
          count <= count - 4'd1;
        end
      end else begin
        // outside a pulse the pump outputs load on every clock, low unless a pulse starts
        up   <= decide_up;
        dn   <= decide_dn;
        fast <= start && step_gear == GearFast && !reversal;
        if (count != 0) begin
          if (en_sync) count <= count - 4'd1;
        end else if (start) begin
          // a reversal halves the step
          if (reversal && step_gear != GearFine && !preset) gear <= gear_t'(step_gear + 3'd1);
          count     <= reversal && step_gear != GearFine ? next_clocks(step_gear) : pulse_clocks;
          last_up   <= decide_up;
          have_last <= 1'b1;
        end
      end
      // A mixed decision (one current above its reference, one below) gives no pulse and leaves the gear:
      // while the main loop rings at a very low Iq, mixed states also occur far from the target. The timer
      // ends acquisition instead, so a landing in the mixed band cannot keep the fast step past 130 us.
    end
  end

  function automatic logic [3:0] next_clocks(gear_t current);
    case (current)
      GearFast: return 4'd8;
      Gear8:    return 4'd4;
      Gear4:    return 4'd2;
      default:  return 4'd1;
    endcase
  endfunction

endmodule
