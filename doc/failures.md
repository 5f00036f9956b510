# Design failures

Each entry is a failure met while designing GLEQ: what was seen, why, and what was changed.

## Phase detector never left reset in co-simulation
- Symptom: in the first co-simulation of gleq_pd_pair, PRESET stayed low from the start and pump pulses came
  at the wrong times.
- Cause: the Verilator shim of d_cosim maps the first bridge of a vector to its most significant bit, and the
  deck listed the bridges least significant first, so RST_N was wired to a comparator input.
- Fix: the benches list the bridges in the vector's own order, {ACQ, EN, RST_N, CLK, CMPN_B, CMPP_B, CMPN_A,
  CMPP_A} in and {PRESET_B, FAST_B, DN_B, UP_B, PRESET_A, FAST_A, DN_A, UP_A} out (benches/driver.inc).

## Co-simulation library written as a hidden file
- Symptom: `ngspice vlnggen` finished without error but left no gleq_pd_pair.so.
- Cause: vlnggen names the library after the first argument ending in .v; with SystemVerilog sources it
  wrote `.so`. ngspice also takes the Verilator option --top-module as its own unless the arguments follow `--`.
- Fix: the Makefile calls `ngspice -- vlnggen --top-module gleq_pd_pair ...` and renames the library.

## Phase-margin bench read positive feedback with the half-load
- Symptom: the loop gain of one half read -180 degrees and 20 dB at 1 kHz with its 250 ohm load.
- Cause: the bench returned the load and the sense currents into the VAG pin, whose 10 ohm source impedance
  also drives stage1's (+) input, so the load current fed back positively.
- Fix: half-level benches return the load to an ideal vdd/2 source; the driver's benches load OUTP against
  OUTN, as the bridge does.

## Loop lag of the first compensation
- Symptom: stage B with a gain near 1, Cc2 of 9.4 pF and no nulling resistors gave 42 degrees with 250 ohm, and
  an estimated 6 to 8 us from a VCORR step to Iq.
- Cause: VCORR reaches the output devices through ea_n's output pole, whose time constant grows with stage B's
  gain and with Cc2.
- Fix: stage B's gain lowered to about 0.1 (a 1.46 kohm load to VAG), Cc2 2.65 pF, nulling resistors on Cc1 and
  Cc2; the lag is now 1.8 us at tt.

## Stage A's mirror pole
- Symptom: about 7 degrees of phase margin lost.
- Cause: the NMOS mirror at L = 10 um and 5 uA put its pole at 4.5 MHz.
- Fix: 10 uA a side at L = 8 um, pole about 8 MHz.

## Output PMOS below its gm/ID
- Symptom: 480u/0.5u gave gm/ID 12.8 at 200 uA, under the 13 that the output pole needs.
- Fix: 600u/0.4u in 20 fingers.

## Comparator references off by up to 1.5%
- Symptom: two-finger reference copies put cmp_p's threshold 1.5% low and cmp_n's 0.4% high.
- Cause: the copies' finger width differed from the bias diodes', and the model follows finger width.
- Fix: one finger, as in the diodes.

## Comparator edge stopped the simulator
- Symptom: "timestep too small" at VAG on an output edge of cmp_p.
- Cause: the switched hysteresis current dumped about 5 fC into the comparing node on a sub-ns edge.
- Fix: the hysteresis current is steered between that node and a supply instead of switched. Its steering edges
  still stopped runs, and the hysteresis was later taken out ("Runs stopped with 'timestep too small' in
  co-simulation").

## Comparator leak at ff_cold
- Symptom: cmp_n drew 2.2 uA more with its output high.
- Cause: the first inverter's PMOS leaked with its input at the clamp limit.
- Fix: L = 3 um in that inverter.

## Comparators oscillated in their clamp state
- Symptom: in the driver, cmp_p's comparing node swung 1 V at about 100 MHz whenever its sense current was below
  10 uA, and its transient took 2,000 to 3,000 time steps a microsecond.
- Cause: the clamp loop (gain stage, follower, input cascode) had two integrating nodes and the pole at the input,
  which left no phase margin. The block bench had not shown it: a transient started at an unstable operating
  point can stay there.
- Fix: a series RC (rppd and cap_cmim) from the gain stage's output to VSS, the gain stage at 4 uA, 150 fF on the
  cascode's gate; cmp_n's sinking clamp widened to 6u/0.4u, which also cured its weakness at ss, -40 C.

## Bias diode on the wrong node
- Symptom: no operating point ("timestep too small") in gleq_bias.
- Cause: the diode was drawn on nb, so nothing inside the cell tied the iref port.
- Fix: the diode sits on iref, and nb is reached through the RC filter.

## Charge pump steps drifted with HOLD
- Symptom: the up/down ratio fell to 0.69 at HOLD = VAG.
- Cause: the steered node (about 1 fF) swung between the dump level and HOLD at each pulse.
- Fix: a unity-gain buffer drives the dump node to HOLD; the steps are flat to 1% over the range.

## Shifter latch floated, then stuck
- Symptom: 45 uA from VDD while VDDD was absent; once keepers were added, a latch stuck mid-rail at ss_cold
  (128 uA).
- Cause: nothing on the VDD side held the default-low node; then the 4u input NMOS could only pull its node to
  mid-rail against the PMOS.
- Fix: keepers (0.3u/4u), 6u input NMOS, cross-coupled PMOS at L = 1.2 um.

## Shifter outputs that overlapped moved charge onto HOLD
- Symptom: with one inverter per latch node, the fine up/down ratio over 30 seeds spread from 0.73 to 2.13.
- Cause: each true/complement pair overlapped for about 2 ns, tying HOLD to the dump node, whose buffer offset is
  about 7 mV sigma; an output pair overlapping at one edge and gapped at the other moved 0.68 fC a pulse.
- Fix: a cross-coupled NOR pair on UP, DN and FAST, break-before-make at both edges (60 MOS a cell).

## PB rail 2.4% high
- Symptom: every PMOS source on PB, cmp_n's 10 uA reference among them, ran 2.4 to 2.7% high.
- Cause: the NMOS copy feeding the PB diode sat at 2.39 V of drain voltage, the NB diode at 0.85 V.
- Fix: a cascode (a stacked diode and its copy) holds that copy's drain at the NB diode's level; the charge pump's
  and buffer's copy widths were retrimmed for it.

## Operating point of the whole driver
- Symptom: no operating point of the whole driver converged, even with every node's value from a settled
  transient given as a nodeset; ngspice's transient fallback then ran from its sources' values at time zero.
- Cause: Iq depends exponentially on the EAs' inputs (about 880 per volt at VCORR) through loops of very high
  gain, and the kit's resistors add internal nodes that no nodeset reaches.
- Fix: every bench starts from a supply ramp with uic, and the loop gain is measured in the time domain (tones
  injected at a frozen, settled point) instead of by an AC analysis.

## Runs stopped with "timestep too small" in co-simulation
- Symptom: co-simulated runs stopped with "timestep too small" at a digital event, and the row had no figure. In
  the whole run of the first landing 11 of about 50 runs stopped (7 of the 30 idle mismatch samples at tt, idle
  and settle at ff_cold, thd and settle at ss_cold). A run that stops does so again at the same time, and a change
  anywhere in the deck moves or removes its stop, so single runs prove nothing: each step below is judged by a
  count.
- Cause, first part: the comparators' switched hysteresis. The core bench alone (benches/core.sp, no co-simulation)
  stopped at comparator edges in 6 of 96 runs with the hysteresis current steered by sub-nanosecond switches, and in
  none of 32 without it; an idle run of the 30 mismatch samples at tt without it had no stop in the 19 samples it
  reached before it was ended, where 7 of 30 had stopped with it. The hysteresis was taken out of gleq_core (the
  window between the two thresholds, 2.5%, keeps the loop from resting at either comparator's trip).
- Cause, second part: d_cosim's output delay. d_cosim can't roll back, so it runs the logic only once the
  analog solver has accepted a step (ngspice's src/xspice/icm/digital/d_cosim/cfunc.mod, read for this); when the
  logic's output then lies more than its delay (1 ns by default) before the end of that step, it cuts the step
  back to a third of the delay after the event with a temporary breakpoint. With the 2 MHz clock as a digital
  source, every stop sat exactly on a detector input event, a clock edge at k x 250 ns + 1 ns: pm at tt at
  13.251 us, thd at tt at 60.751 us, and 6 of the first 15 idle samples at tt (samples 1, 4, 5, 7, 8 and 14, at
  25.251 to 34.251 us), naming up_a, dn_a, dn_b, cmpn_b or vdd. With the delay at 100 ns, above the largest
  step of any bench (50 ns), 2 of the 30 samples still stopped, at 65.351 and 31.851 us: on the detector's
  output events 100 ns after a clock edge, where the dac bridge starts its 0.2 ns edge. With 1 ns edges those two
  runs, and the six that had stopped with the 1 ns delay, all ran through.
- Fix: gleq_core without hysteresis; in benches/driver.inc the 2 MHz clock is a digital source (d_osc) in place
  of a sine through the input bridge, the detector's output delay is 100 ns and its output edges 1 ns. The delay
  shifts every detector output by a fifth of a clock period, the same for every output, and shortens the time from a
  pulse's end to the next decision by 100 ns; the slower edges lengthen the shifters' overlap, the harsher case. The
  per-bench trtol of 1 in the pm deck is gone.
- Count after those fixes, and what was left: with 1 ns edges, 1 of the 34 idle runs stopped (sample 22 at 16.85 us);
  with 5 ns, of the 34 idle, 4 thd and 4 settle runs only sample 30 stopped (16.35 us), again on a detector output
  event (`signoff sim signoff/gleq.toml idle thd settle reach settle_late -j 7`, each time). With xtrtol 7 in place
  of 3, taken for CI's budget, the whole run of .ci/run stopped 3 of its 45 co-simulated runs: samples 12 (29.6624
  us, at no digital event) and 13 (16.3568 us, at the end of a detector output edge) and reach at ss_hot (93.35 us,
  on a detector output event); sample 30 ran through. On sample 30 with xtrtol 3 and 5 ns edges, trtol 1 ran
  through (with 65% more time points, which CI's budget can't carry); trtol 2 and a minimum breakpoint gap
  (minbreak) of 1e-14 or 1e-10 s did not. d_cosim with irreversible = 0 ran through too, but by its source (read,
  not checked in a run) the logic then never advances, since d_cosim runs it only in the accepted-step call that an
  irreversible instance gets. At reltol 1e-5 the thd run at tt stopped with xtrtol 3 (at 11.35 us, on preset_a's event) and ran
  through with xtrtol 7. So the stops are made rare, not removed.
- What the stops are, from the decks of samples 12 and 13 of that run rerun alone with every node saved (each
  stops again at the same time): Newton's iteration fails at a step of normal size and then at every smaller step,
  down to ngspice's minimum of 5e-19 s. Sample 13 stops 0.8 ns after the end of a 5 ns detector edge, while four
  level shifters switch at once; sample 12 while half A's P comparator turns over, with no digital event near.
  Options that change only a failing step's iterations (itl4 at 40 or 100) left both stops in place; a 1e-12 S
  shunt from every node and 50 fF on the level shifters' outputs each passed them but stopped other samples (2 of
  17 and 3 of 32 idle runs), the circuit was left as it was, and over every variant the rate stayed at 6 to 9% of
  the idle runs.
- Cause, found: the iterates run away and end as NaN, from which no retry can recover.
  - The same two decks with `set ngdebug` print "non-convergence, node vdd is nan" at every attempt before the
    stop: the solution holds NaN.
  - tools/osdi_probe.c (`make probe`) wraps the kit's psp103.osdi so that ngspice logs every MOS evaluation whose
    terminal voltages lie beyond +/-20 V or whose results are not finite. On sample 13 the attempt at 16.35686 us
    has the shifter's output nodes (the cross-coupled NOR pair of FAST in both halves) at -212 to +123 V, then
    the pump's switches, then the iterates climb to 1e4 V and more, and the first NaN comes out of a core NMOS
    evaluated at 9,867 V drain and 31,290 V gate. On sample 12 the attempt at 29.7096 us is a 47 ns step across
    the P comparator's turnover: its 1.2 V output inverter's drain goes to 1,537 V, then -24,110 V, and a core
    PMOS returns NaN at 7.6e7 V on its gate.
  - From there ngspice cuts the step by 8 and tries again, but it starts each retry from the last iterate
    (dctran.c, niiter.c), and the kit's OSDI devices read their terminal voltages from it (osdiload.c), where
    SPICE's own MOS models predict from their saved states and limit each iteration's voltage step. PSP has no
    such limiting. A NaN iterate gives NaN at every step length, so the run stops; the report "cause unrecorded"
    is XSPICE's input check of the bridges, which meets the NaN first.
  - Counted with the probe on idle decks of mismatch samples 1 to 7 at tt (ngspice alone, on the deck that signoff
    wrote for sample 13 in the whole run of 45b07ef, with the extracted core, each sample's seed set in it): 182 attempts with iterates beyond 20 V in 7 runs, 28 of them beyond 100 V,
    none of these runs stopping. Each such attempt risks a NaN: at the whole run's rate (3 stops in 45 runs, about
    4 attempts beyond 100 V a run), roughly one in 60 of them ended in one, an estimate across different runs. They sit where a step spans a fast edge: 137 within 7 ns of a detector output event
    (the shifters' latches and their cross-coupled NOR outputs, and the pump switches they drive), the rest at a
    comparator's turnover (its output inverters), a few in the pump's current-source stacks at start-up.
- Fix, two parts, each counted with the probe on idle decks at tt:
  - The largest time step of the co-simulated benches (idle, thd, settle, settle_late, reach) is 10 ns, from 50.
    Samples 1 to 7 with 10 ns: 5 attempts beyond 20 V, one beyond 100 V (121 V, on a NOR output 0.8 ns after a
    detector edge). With 20 ns (samples 1, 2, 3, 5, 6, 7, 12, 13): 16 beyond 20 V, 6 beyond 100 V; with 15 ns
    (samples 3, 5): one beyond 20 V. Samples 12 and 13 ran through with 20 ns. It costs time points: on sample 3,
    6,156 with 50 ns, 9,477 with 20 ns, 11,387 with 15 ns and 15,230 with 10 ns, and 20,411, 26,964, 30,779 and
    38,930 Newton iterations.
  - gleq_lsu's pulse channels drive their outputs through a buffer of each latch node in place of the
    cross-coupled NOR pair, so that no two outputs regenerate together inside one step. The latch's fast
    pull-downs and slow pull-ups still give break-before-make, by 1.10 ns or more at tt and 0.73 ns at ff_cold
    (bench lsu, row bbm_gap, in the whole run of a91df86). Unlike the first shifters' single inverters (next-but-one entry), the buffer inverts twice,
    so the order of the edges is reversed. With the buffers and 20 ns steps the shifters' attempts went away
    (samples 1 to 7, of which 1, 2 and 7 were ended by hand before 120 us: 4 attempts left, 2 beyond 100 V, both
    at a comparator's turnover); with 15 ns, 2 beyond 100 V in samples 8 to 14 (8, 10 and 12 ended by hand before
    120 us), again at a comparator. With 10 ns, samples 15 to 18 ran to the end with one attempt beyond 20 V:
    380 V at a comparator's turnover, cut back and recovered.
  - Not kept: 40 iterations per step (itl4) on top of the buffers and 20 ns (sample 12's stop stayed in place,
    its first attempt already reached 7e11 V); the kit's antenna diodes (dantenna, dpantenna) on the comparator
    outputs, whose built-in diode model limits its own iterations, which held each of 7 runs at 0.44 us for more
    than 6 minutes, a point the others pass in seconds.
- Count after the fix, in the whole run of a91df86 (.ci/run on a clean clone): no stop in its 45 co-simulated
  bench runs, nor in the model's THD run or fault 1's idle run; iq_mc 187.19 to 213.38 uA and offset_mc -3.22 to
  5.69 mV over all 30 samples, reach at ss_hot 167.46 us. The crossing of ff transistors and wcs passives (make
  crossings), which stopped at 29.36 us, runs through (201.91 uA). What is left: a comparator's turnover can still
  send the iterates away inside a 10 ns step (one attempt in samples 15 to 18), so the margin is not proven; and
  the cap costs CI's time, 275.9 CPU-minutes in the main phase against 195.3 with 50 ns (README, ci_time).

## A half started low never converged, and the settling figure passed it
- Symptom: in the reach bench at tt, the half started 0.3 V below its preset stayed at 0.08 uA for 250 us, yet
  t_settle_us read 131 us: a current that never moves is within 5% of its own final value.
- Cause: the detectors ran while the bench forced HOLD (from 2.5 to 10 us); the start-up overshoot (6 mA at
  2.4 us) gave a DN decision, the forced low start an UP, and that reversal halved the fast step to 4 mV of
  fine current per 6 us. The measurement judged the time alone.
- Fix: EN = 0 while HOLD is forced, so the loop starts in its fast gear at 10 us; the settling measurement also
  prints each half's final current (iq_final_ua), which the row reach_iq holds to 160 to 240 uA.

## A mismatch sample stayed at 5.6 uA
- Symptom: in the 30-sample idle run at tt (xtrtol 3), sample 3's half A ended at 5.6 uA; its open-loop Iq was
  1.9 uA.
- Cause: at about 1.5 uA the main loop rang (the NMOS at 217 uA while the PMOS carried 4 nA, then the reverse),
  so cmp_n was high now and then; the detector took the first mixed decision as a landing and fell to the fine
  step, 0.5 mV per 2.5 us, which needs about 800 us to cover the rest.
- Fix: a mixed decision gives no pulse and leaves the gear; acquisition still ends at 130 us after reset, which
  also keeps a landing in the mixed band from firing a fast step later. The ringing at Iq/100 itself is the
  main loop's stability below Iq/10 (review R12), open for the corners milestone.

## Main loop unstable at a low preset
- Symptom: with the quiescent current held low, the main loop loses its margin. Half A held at 20 uA (Iq/10) by
  the pm_range bench's servo on HOLD crossed unity at 1.40 MHz with 21.15 deg of phase margin without the load
  and 43.27 deg with it at tt (24.30 and 43.22 deg at ss_hot); at 10 Iq the margins were 71.7 to 75.8 deg. An AC
  sweep of one half with VCORR from a source (stage1, both EAs, the core and the compensation, tt, no load) gave
  56 deg at 39 uA, 30 deg at 20 uA and none at all below 10 uA. In a run whose detector saw no clock, so that
  HOLD was never preset and Iq started near zero, both halves oscillated in common mode at 0.83 MHz with 0.4 V at
  the outputs, each output device cutting off in turn, and never stopped; one mismatch sample rang at 1.5 uA
  (the entry above). Over the 30 mismatch samples the open-loop Iq reached 0.09 uA.
- Cause: the output stage's gm falls with Iq (sixfold from 200 to 20 uA), while the outer loop's unity gain,
  set by stage1 and Cc1, stays near 1.3 MHz. Without the load, the inner Miller loop (output device and Cc2)
  leaves a poorly damped pole pair near 1.4 MHz whose damping goes as the square root of gm_o; with the 250 ohm
  half-load, gm_o x RL falls to 0.25 and Cc2 splits no poles. No nulling resistor keeps 55 deg at Iq/10 with a
  safe gain margin at 10 Iq: Rc2 at 34 kohm gave 51 deg at Iq/10 (tt) and cost the gain margin at 2 mA (a peak
  near 15 MHz at -6.7 dB at tt), and at ss_cold, with the clamps below in place, that peak reached +1.6 dB at 5 mA
  (gain margin -1.2 dB).
- Fix: each error amplifier now holds its output device at a minimum current. A replica of one output finger
  (1/20) senses the device's current; below 100 uA its deficit against 5 uA, mirrored twenty times, pulls the
  gate towards on. The clamp is off at the target (the replica carries 10 uA), so the quiescent loop and the
  settled point are untouched, and the output pole can no longer follow Iq to zero. Ratios of 10 and 20 were
  tried: in the AC sweep at tt without load, with VCORR 12 mV below VAG (both clamps fully engaged), they gave 40.7
  and 48.1 deg, so 20 was kept (44 to 53 deg there over the four corners, 14 dB of gain margin or more
  everywhere). `signoff sim signoff/gleq.toml pm_range --corner tt` (HOLD 0.3 V below its preset in half A, 10 Iq
  in half B) gives 75.88 to 86.02 deg, with half A held at 92.7 uA; at ss_hot 68.89 to 83.92 deg at 94.8 uA. Over
  the 30 mismatch samples at tt the open-loop Iq now lies between 90.7 uA and 3.70 mA. The cost: THD at tt rose
  from -79.75 to -78.17 dBc (the clamp takes over at each crossover of the 3 Vpp swing) and the supply power from
  2.13 to 2.33 mW (the replicas' 10 uA and the 5 uA references, four of each).

## The clock held every step to 35 ns
- Symptom: an idle run took 9,000 to 14,600 time points, about 4 to 5 CPU-minutes; once the loop had settled, the
  steps stayed near 35 ns (28 points per microsecond) with nothing moving.
- Cause: the 2 MHz sine that fed the detector's clock through the input bridge; the truncation error on the
  clock node set the step. With its 10 fF taken to 2 fF the steps grew little.
- Fix: the clock is a digital source (d_osc) that reaches the detector alone and no analog node. At tt the settled
  steps are 50 ns (the deck's step limit) and an idle run of 160 us took 95 s of wall time against 198 s.

## Phase margin in the time domain cost 18 minutes a run
- Symptom: the pm bench (double injection of ten tones up to 3 MHz, four 30 us windows) needed 36,953 time points at
  tt, 1,081 s on one core (other runs shared the machine); with its step limit at 20 ns it had used 9.7 CPU-minutes,
  unfinished, when it was stopped. Four corners of pm and two of pm_range would have taken about 100 of the 160
  CPU-minutes that CI has for its main phase.
- Cause: the tones' truncation error held the steps to 3 to 5 ns inside the windows, whatever the step limit.
- Fix: pm and pm_range measure one half's loop gain by AC (benches/half_ac.inc): the loop is broken between the
  output and its feedback resistor, the detector's outputs are held low, and HOLD is set by a secant search on
  ln(Iq) over a few operating points (200 uA for pm, 2 mA for pm_range's high end). A DC servo on HOLD in its place
  left Iq at 170 uA at ss_cold, where the operating point comes from ngspice's transient fallback. With the whole
  driver, no operating point converged (the entry "Operating point of the whole driver"); one half without the
  co-simulated detector converges. At tt without the load the two methods agree: 75.87 deg at 1.227 MHz by AC
  against 74.76 and 74.95 deg at 1.217 and 1.221 MHz in the time domain. With the load they differ as their loads
  do: the time-domain bench put 500 ohm from one half's output to the other half's, which moved with it, where the
  AC bench puts the differential-mode 250 ohm to the load's midpoint: 63.02 deg at 0.895 MHz against 68.91 to 69.67
  deg at 1.01 MHz. At the low end of pm_range (HOLD 0.3 V below its preset) the AC figure without the load is lower
  than the time-domain one: 66.36 deg at tt and 53.75 to 54.07 deg at ss_hot, against a worst of 75.88 deg (tt) and
  68.89 deg (ss_hot) over the time-domain bench's four figures. gleq/measure/pm.py and its tests went with the
  time-domain benches.

## Operating points of one half failed at ss_cold
- Symptom: the loop bench's operating point failed at ss_cold and ff_cold for some HOLD offsets: gmin stepping,
  source stepping and the transient operating point all ended with "timestep too small". Which offsets failed
  depended on the order in which the cases ran; the first case alone converged.
- Cause: not found. A guess, not shown: at -40 C the latches and comparators leak so little that some nodes
  have almost no conductance once their devices are off.
- Fix: a 1e12 ohm shunt from every node to ground (.options rshunt) in benches/half_ac.inc, which moves Iq by
  under 0.01%; with it every case converges at every corner, though at ss_cold still through ngspice's transient
  operating point, which signoff notes. A nodeset on the shifters' latches let the first operating point
  converge directly, but not the one that the AC analysis makes for itself.


## The peak bench gave no figure
- Symptom: `signoff sim signoff/gleq.toml peak` ended with "Too few parameters for subcircuit type gleq_ea_p"
  and printed nothing, so the row peak had no figure in the whole run.
- Cause: the minimum-current clamps gave gleq_ea_p and gleq_ea_n both nb and pb as ports; benches/peak.sp still
  wired the old port lists.
- Fix: peak.sp wires both bias rails into each amplifier; at ss_hot and ss_cold it gives 17.76 to 58.59 mA
  against 3.3 mA.

## A servo on HOLD found an operating point 486 V below ground
- Symptom: the AC pm bench with a DC servo on HOLD (gain 1e5 V per A of Iq's error) printed iq_op_ua 4,623 uA at tt
  and no unity-gain crossing; HOLD sat at -486 V.
- Cause: the unbounded, high-gain behavioural source let the operating point converge on a solution far outside the
  supplies; at gain 1e4 it converged at tt, but at ss_cold, through ngspice's transient fallback, Iq stayed at 170 uA.
- Fix: no servo; a secant search on ln(Iq) over a few operating points sets HOLD (benches/pm.sp, pm_range.sp):
  200.0 uA at every corner but ss_cold (199.8 uA).

## Planted fault 1 did not turn its row
- Symptom: in the faults check with xtrtol 3, idle at tt with UP and DN swapped stopped at 0.438 us ("timestep too
  small; cause unrecorded"), so iq_tt gave no figure and signoff counted the fault as not caught.
- Cause: not found; a stop during the supply ramp, at no detector event. Any change to a netlist moves the stops
  (the entry on them above).
- Fix: none to the fault; with xtrtol 7 the patched run completes at 7,744 uA and the faults check catches it.

## A coarse step 130.5 us after reset
- Symptom: the logic bench (benches/logic/run.sh) counted 111 failed checks, in its mixed_landing and random
  cases. With PRESET falling on edge 5, acquisition landed in the mixed band with the fast step, HOLD drooped to
  a gap, and the decision on edge 266 (130.5 us after PRESET fell) gave a FAST pulse; where the droop made an
  overlap, the reversal on that edge gave a pulse of 8 clocks, and one of 4 clocks from the gear of 8.
- Cause: gleq_pd's gear register takes the fine step on the clock after the acquisition timer runs out, and the
  decision on that clock still read the old gear.
- Fix: the decision reads the gear through the timer (step_gear in rtl/gleq_pd.sv). The bench then counts 0, and
  the Icarus reset test 0. The co-simulated driver benches were not rerun after the change: their runs differ only
  where a half is still acquiring 130 us after reset.

## Clock tree without parasitics in the flow's final timing
- Symptom: the final report of the OpenROAD flow warned that 76 SPEF entries named instances and nets that
  it could not find, all of them clock buffers.
- Cause: the tree builder names its buffers after the clock's net, in[4], and the SPEF writer escapes the
  brackets in instance names (clkbuf_3_2__f_in\[4\]), which its reader then does not match. The clock tree's
  nets were timed without their extracted parasitics.
- Fix: flow/post_cts.tcl renames those buffers without brackets once the tree is built. Renaming every
  instance with brackets was tried first: the SPEF writer then wrote the registers' new names in a form that
  its reader refused as a syntax error, and the flow stopped.

## The model's distortion 6 dB off at a wrong amplitude
- Symptom: a first model run at tt put THD about 6 dB above the transistors (near -72 dBc against -78.38 dBc).
- Cause: the local loop's block run was driven to 1.5 V peak a half, reading 3 Vpp differential as one half's
  peak; 3 Vpp differential is 0.75 V peak a half, and at 1.5 V each output came within 0.15 V of a rail.
- Fix: the block run is driven to 0.75 V peak (PEAK in gleq/model/bench.py); the model then gives -79.49 dBc
  against -78.38 dBc at tt.

## Idle runs cut to 100 us read an unsettled sample
- Symptom: with the idle bench cut from 120 to 100 us (window 80 to 100 us) for CI's time, mismatch sample 7
  read 362.5 uA (224.0 uA with 110 us, window 90 to 110 us), where 120 us gives a value inside 186.01 to
  212.51 uA.
- Cause: that sample is still acquiring 70 to 90 us after reset; the model's power-ups also reach 98 us to
  settle.
- Fix: the idle bench stays at 120 us (window 100 to 120 us), and CI's time stays over its aim (README).

## Error amplifiers' minimum-current loops close to oscillation
- Symptom: the AC loop gain of each error amplifier's minimum-current loop (minimum_loop, double injection at the
  replica's gate, the clamp carrying its output device) gave 4.21 deg at tt, 8.67 at ss_hot, 3.21 at ss_cold and
  1.46 at ff_cold. A kick in a transient run at ff_cold rang near 100 MHz for about 500 ns.
- Cause: above Cc2's zero (about 6 MHz) the nulling resistor Rc2 sets the impedance at GP and GN, where the
  clamp's loop still has a gain of about 28, and the poles at ry and at the output gate lie near 20 MHz.
- Fix: a lead-lag from ry to the clamp's rail in gleq_ea_p and gleq_ea_n (29 kohm rppd and 6.6 pF): with xmd3's
  resistance a pole near 100 kHz and a zero at 830 kHz. pm_ea_clamp is now 67.33 to 79.20 deg over the four
  corners, and the main loop gained margin where the clamps carry it (pm_range at ss_hot from 54.07 to 65.98 deg;
  the loop bench at the clamp edge from 45.18 to 60.90 deg or more), all from `signoff sim signoff/gleq.toml
  BENCH --corner C`.

## A resistor in series with the clamp's gate stopped operating points
- Symptom: the first form of that network put 830 kohm of rhigh in series with the clamp's gate. The loop bench at
  ss_cold then failed its operating point ("Transient op failed, timestep too small") with HOLD 0.3 V below its
  preset and no load, and pm at tt fell back to a transient operating point at 207 uA. The same values in rppd
  converged but lost 20 to 30 deg to the long resistor's distributed capacitance.
- Cause: not found. A gate behind a large resistor pulled by gmin stepping towards ground would turn ea_n's PMOS
  clamp fully on, but that was not confirmed.
- Fix: the network hangs on ry as a shunt and the gate stays on ry, so the DC circuit is the one before.

## The P comparator's clamp runs out of range above three times the target
- Symptom: the clamp_loop bench found no unity crossing with the output PMOS at 2 mA (tt) and 1 mA (ss corners):
  py sits near 0.1 V and px rises 0.25 to 0.5 V.
- Cause: xpmfp's n-well is at VDD, so its threshold rises with the body effect: at ss_hot it needs py at 0.4 V
  to sink 7 uA of excess.
- Fix: none, since the comparator still reads correctly there and the loop rests within 3% of the target. The
  clamp_loop bench runs up to three times the target current.

## Droop read from an operating point is round-off
- Symptom: the current of the source that held HOLD in .op jumped between -6 and -129 fA over a 10 mV sweep, and
  changed with abstol.
- Cause: the kit's cap_cmim puts 55 mohm (18 S) in series with a capacitor that is open at DC, and the round-off
  on that node is about 50 fA, as large as the leakage. With ideal capacitors the sweep was smooth at -63 fA.
- Fix: the droop bench takes HOLD's drift from a least-squares slope of a 10 ms transient and prints its ratio to
  the same run at a hundredth of reltol and a thousandth of vntol (row droop_solver). ngspice's sw switch stays
  open in AC whatever its control, so HOLD's start source is joined by a behavioural conductance that falls to
  zero at 10 us; a tight abstol broke the half's operating point, so the half is searched at the configuration's
  tolerances and switched off before they are tightened.

## make driver failed on a fresh clone
- Symptom: `make driver` in a new clone stopped with "layout of gleq_core: there is no file
  build/gds/gleq_core.gds" for idle and thd.
- Cause: every driver row runs the extracted core, but the target never drew it, and CI never ran the target.
- Fix: `driver` depends on `layout`, and .ci/run runs `make driver` on its clean clone before `make test`.

## .ci/run exited 1 after a passing sign-off
- Symptom: .ci/run on a clean clone of da0338b (pinned to two CPUs, and on CI's machine) printed SIGNOFF PASS
  for both configurations and its budget table, then exited 1.
- Cause: the CPU-time line read bash's `times` through `read ... < <(...)`; read returned non-zero at the end of
  its input, and under `set -e` that ended the script.
- Fix: the line prints the second line of `times` as it stands (712802a); .ci/run on a clean clone of 712802a
  exited 0.

## Reset released during a slow VDD ramp
- Symptom: with VDD ramped over 200 us at ss_cold and RST_N released at 12 us, Iq sat on the minimum-current
  clamps 250 us after the ramp, climbing by fine steps; the 200 us settling was missed.
- Cause: PRESET released HOLD while VDD was too low for the replica and the pump's sources, and the 130 us
  acquisition timer ended the fast steps before VDD was up. The datasheet allowed that order ("Release RST_N once
  VDDD and CLK are present"); the settle bench ramps VDD in 10 us, so it never released reset during a ramp.
- Fix: the datasheet asks for RST_N to be released once VDD is within its range and VDDD and CLK are present,
  and names the settling row's conditions (10 us ramp, reset released 2 us after it). No circuit change.

## Main loop short of 55 deg at 105 C with bcs passives
- Symptom: the pm bench at ff with bcs passives and 105 C gave 50.94 deg (VDD 3.135 V) and 51.12 deg (3.465 V)
  with the 250 ohm half-load, and tt at 105 C 55.28 deg. The sign-off corners take 105 C only with ss and wcs
  passives, so no row had run that crossing.
- Cause: when hot, the output stage and the error amplifiers lose gm and the main loop's non-dominant poles fall.
  The bcs cap_cmim and rppd make Cc1 and Rc1 small, which raises the outer loop's unity gain towards those poles
  and moves Rc1's zero above the band where its lead is needed.
- Fix: Cc1 from 8 to 10 pF and Rc1 from 11.7 to 14.6 kohm, and the row pm_hot (tt and ff_cold at 105 C, VDD
  3.135 and 3.465 V). Sizes tried, as the worst pm_hot case, the loop bench with the clamps fully on at ff_cold,
  and the least gain margin (`signoff sim signoff/gleq.toml pm|loop --corner C`):

  | Rc1, Cc1 | pm at ff, 105 C, 3.135 V | clamps fully on, ff_cold | gain margin |
  |---|---|---|---|
  | 11.7 kohm, 8 pF (before) | 50.94 | 53.98 | 16.90 |
  | 17.5 kohm, 8 pF | 58.62 | 54.70 | 13.48 |
  | 14.6 kohm, 9 pF | 58.12 | 59.62 | stopped at ss_cold (below) |
  | 13.5 kohm, 10 pF | 59.56 | 64.11 | 15.58 |
  | 14.6 kohm, 10 pF (kept) | 61.04 | 63.52 | 14.94 |
  | 13.0 kohm, 11 pF | 61.51 | 67.08 | 15.94, with the nodeset below |

  Rc1 alone costs gain margin, Cc1 alone loop gain at 10 kHz. The kept sizes cost about 1.9 dB of loop gain at
  10 kHz: THD at ss_hot -70.90 dBc against -72.83 before.

## Operating points of the AC benches at ss_cold
- Symptom: four of the nine Miller sizes that ran the loop bench (14.6 kohm with 9 and with 10 pF, 16.6 kohm
  with 9 pF, 13.0 kohm with 11 pF) stopped it at ss_cold ("Transient op failed, timestep too small"), with HOLD
  0.3 V below its preset and no load.
- Cause: from ngspice's zero start, Newton, gmin stepping and source stepping all failed at ss_cold, and the
  transient fallback, which starts from zero with the supplies on, stopped. Whether it did depended on the sizes.
  With a supply ramp in the fallback (`optran 1 1 1 10n 20u 10u`) it ran, but to a state with Iq near 9 uA.
- Fix: a nodeset of out, s and v1 at VAG in benches/half_ac.inc. With it no run of four sizes (before, 13.5
  kohm with 10 pF, the kept sizes, 13.0 kohm with 11 pF) stopped at any corner; at ss_cold the fallback still
  finds 3 of the loop bench's 8 points. The figures at ss_cold moved with the start (pm 87.21 to 88.04 deg with
  the kept sizes).
