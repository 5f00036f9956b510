Design review
=============

The plan was reviewed by reading before and during the first design milestone (R1 to R12, then S1 to S3), the
first landing was reviewed by reading and rerunning it (D1 to D5), the plan for the corners, the core, the
model and the logic by reading (P1 to P5), the second landing by running it as CI does and rerunning its benches
(E1 to E8), and the plan beyond the specification by reading (Q1 to Q4). Each row gives the failing case, its severity, the fix (or the reason
for none), the test or run that covers it, and its status with the figures that run gave.

Unless a row names another command, figures of R1 to P5, N1 and N2 come from one whole run of ``signoff run
signoff/gleq.toml`` as .ci/run calls it on a clean clone of a91df86 (every bench at its rows' corners and samples,
with the extracted gleq_core in both halves and every other block from its schematic, and the faults check), and
from ``signoff run signoff/gleq_core.toml`` for the core. Figures of E1 to E8, Q1 to Q4 and N3, and those of rows
that this milestone's changes moved (R12), come from the same two runs in .ci/run on a clean clone of da0338b.
Figures of N5, and those of R12 and E5 that it moved, come from .ci/run on a clean clone of 95c40a0.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 22 18 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - VCORR on ea_p's (+) input made UP lower both devices' currents, so the Iq loop ran to a rail.
     - fatal
     - VCORR on ea_n's (+), VAG on ea_p's (+).
     - Idle row iq; planted fault 1 (UP and DN swapped) fails it.
     - Closed. iq at tt 200.16, ss_hot 202.53, ss_cold 202.87, ff_cold 200.92 uA. Fault 1
       (tests/faults/swap_up_dn.patch) is aimed at row iq_tt (idle at tt alone); in CI's faults check it turns
       that row from met to missed: idle at tt under the fault ends at 7,836 uA.
   * - R2
     - An NMOS follower put HOLD at VAG + Vgs with body effect, above the pump's compliance at ss_cold.
     - fatal
     - PMOS follower with its n-well at its source and a matched replica for the preset, so HOLD = VAG - abs(Vgs).
     - hold_v in idle; runs started at each end of HOLD's range.
     - Closed. hold_v 0.897, 0.854, 0.700 and 0.970 V (tt, ss_hot, ss_cold, ff_cold). Reach from HOLD 0.3 V above and below its preset:
       at tt 126.23 us, final Iq 199.15 and 202.89 uA; at ss_hot 167.46 us, final Iq 201.94 and 202.70 uA.
   * - R3
     - Two d_cosim instances of one library share the shim's output table, so half B lost its pulses.
     - fatal
     - One instance, gleq_pd_pair, serves both halves.
     - Idle run with the halves' offsets forced apart.
     - Closed. The reach bench starts the halves at opposite ends of HOLD's range in the one instance, then the
       other way round; each converges on its own (199.15 and 202.89 uA final at tt). Every mismatch sample's halves settle
       apart from each other (iq_mc below).
   * - R4
     - .op left the hold capacitor floating, so the pm bench measured at the wrong Iq.
     - major
     - HOLD set by the bench before the loop gain is taken; iq_op_ua printed beside it.
     - iq_op_ua within 5% of idle's iq_ua.
     - Closed. The pm bench is now an AC run of one half with the detector's outputs held, HOLD set by a secant
       search for 200 uA (doc/failures.md, "Phase margin in the time domain cost 18 minutes a run"): iq_op_ua
       199.76 to 200.00 uA over the four corners, against idle's 200.16 to 202.87 uA.
   * - R5
     - The offset-driven load current makes a dead band of +/-6% in which a mixed decision holds.
     - major
     - Stage1 offset halved (pair >= 200 um2); iq_ua is the mean of the PMOS and NMOS currents.
     - iq_mc and offset_mc rows.
     - Closed on transistors: iq_mc 187.19 to 213.38 uA, offset_mc -3.22 to 5.69 mV over the 30 samples at tt. The model
       gives a differential offset of 5.14 mV at 3 sigma at tt from the device areas (doc/model.md).
   * - R6
     - No working range for both phase margin and loop gain.
     - major
     - Unity-gain 1.2 to 1.5 MHz, V1 pole >= 10x, gm_o/C_L >= 5x, loop gain >= 42 dB at 10 kHz.
     - pm row with both loads; ugf_mhz.
     - Closed. pm 63.03 (tt), 59.33 (ss_hot), 75.63 (ss_cold) and 64.56 deg (ff_cold) (250 ohm, the differential-mode share of the load) and 75.87, 73.32, 86.97 and 75.81 deg (no load, the
       common mode); worst 59.33 deg at ss_hot with the load. ugf_mhz 0.61 to 1.75 MHz. Gain margin 16.96 dB or more everywhere (row
       gain_margin, bench loop).
   * - R7
     - A minimum-length 1/20 sense device mismatches by 6% sigma.
     - major
     - Sense >= 20 um2 (N), >= 8 um2 (P).
     - iq_mc row.
     - Closed: iq_mc above. The core's trips alone over 30 samples at tt (extracted): P sigma 3.0%, N sigma 2.1%
       (`signoff sim signoff/gleq_core.toml core --corner tt --samples 30`); the P side's 3 sigma (9.1%) is over
       the plan's 8.5% share, which iq_mc absorbs.
   * - R8
     - A 1 mV step and a sample 1 us after the pulse made a limit cycle wider than the 5% band.
     - major
     - Fine step 0.5 mV, decisions >= 1.5 us after a pulse, steps that halve at reversals, EA gain 40 to 46 dB.
     - settle row and iq_ripple_pct.
     - Closed on transistors: settle 17.22, 18.63, 26.31 and 16.73 us (tt, ss_hot, ss_cold, ff_cold), ripple 0.00% at every corner. The
       detector's 100 ns output delay in the benches shortens the time from a pulse's end to the next decision
       by 100 ns. The model's 1,000 power-ups at tt (`make model-records`): none failed, time to within 5% after reset 26.0 us median and 98.0 us at most, final Iq 185.8 to 216.8 uA.
   * - R9
     - The stated pair area gave 15 mV of offset at 3 sigma.
     - major
     - PMOS pair >= 200 um2 a device, NMOS load >= 200 um2 at gm/ID <= 8.
     - offset_mc row.
     - Closed: offset_mc -3.22 to 5.69 mV (30 samples).
   * - R10
     - Output devices sized at ss_cold flat-top near 1.1 V at ss_hot.
     - major
     - 3.3 mA peak at 0.8 V headroom, sized at ss_hot.
     - thd row at ss_hot; row peak (the core's peak current) at ss_hot and ss_cold.
     - Closed. peak 17.76 mA or more at ss_hot and ss_cold (eight figures, 17.76 to 58.59 mA) against 3.3 mA; thd at ss_hot -72.75 dBc and at ss_cold, the headroom corner, -81.84 dBc.
   * - R11
     - A VDDD apart from or later than VDD leaves a shifter latch in a random state, pumping HOLD before reset.
     - major
     - The shifters give PRESET = 1 and UP = DN = FAST = 0 while VDDD is absent.
     - Rows settle_late, settle_late_hold and settle_late_iq (VDDD 20 us late, ss_cold, VDD 3.465 V, VDDD 1.08 V);
       the idle crossing run at that point.
     - Closed. settle_late 8.11 us, HOLD within 0.011 mV of its preset until reset ends, final Iq
       201.40 uA. Idle at ss_cold with VDD 3.465 V (crossings below): met, iq 201.61 uA.
   * - R12
     - During acquisition Iq passes from Iq/10 to 10 Iq, where the main loop's output pole moves tenfold.
     - major
     - The main loop stays stable over that range; minimum-current clamps in the error amplifiers (N1 below).
     - Row pm_range at tt and ss_hot; reach rows from the ends of HOLD's range; bench loop (gain margin).
     - Closed at tt and ss_hot since the error amplifiers' minimum-current loops were mended (N3, E7) and the outer
       Miller loop resized (N5). pm_range at tt 105.06 deg with the load and 75.06 deg without it at the low end
       (92.58 and 92.74 uA), 84.78 and 89.72 deg at 2,002.7 uA; at ss_hot 142.44 and 79.22 deg (94.68 and 94.88 uA),
       80.34 and 85.74 deg at 2,000.2 uA. Before N3 it was 54.07 deg at ss_hot without the load, listed with three
       recorded attempts (doc/failures.md, "Main loop unstable at a low preset"). Gain margin 14.94 dB or more at
       every corner and offset (loop). The loop bench gives 68.58 deg or more where the clamps take over, 0.06 V
       below the preset, and 63.52 deg or more with them fully on (53.98 deg at ff_cold before N5). pm_range at all
       four corners is a row of the acquisition milestone (E5).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 22 18 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - VCORR reaches the output devices through ea_n's open-loop pole, tau = A_ea (Cc2 + Cg) / gm_ea, 10 to 20 us
       for any sizes that keep the Cc1 loop below the output pole, while the loop decides every 3 us. Fast steps
       overshoot, and settling from 0.3 V off runs past 200 us.
     - major
     - A lead zero in the attenuator (a capacitor across its upper resistor) placed near that pole, and a low-gain
       stage B, which shortens the pole itself.
     - Reach rows; settle row.
     - Closed: reach at tt 126.23 us, final Iq 199.15 and 202.89 uA; at ss_hot 167.46 us, final Iq 201.94 and
       202.70 uA. The attenuator is now rppd (D2) with a 2.83 pF lead capacitor (1.8 us).
   * - S2
     - Acquisition can land in the mixed band with the fast step still armed; a later droop then fires an 8 mV
       step and Iq jumps to about 275 uA.
     - major
     - The step falls to fine 130 us after reset, whether or not a reversal has occurred; a mixed decision gives
       no pulse.
     - Logic bench: a landing in the mixed band followed by droop.
     - Closed: the logic bench's mixed_landing case moves the clock on which HOLD's droop leaves the band over
       120 to 141.5 us after PRESET ends, one clock at a time, in both halves; no coarse step after 130 us, 0
       failed checks. It found a coarse step 130.5 us after reset, mended in gleq_pd (doc/failures.md).
   * - S3
     - The extracted core never returns to the driver's benches, so a layout that lowers the output pole or shifts
       Iq ships unseen.
     - major
     - The analog configuration runs every row on the whole driver with the extracted core in both halves.
     - signoff/gleq.toml gives gleq_core its layout.
     - Closed: every co-simulated and AC bench of gleq.toml runs the extracted core (signoff's netlists for the
       runs read "layout" for gleq_core); the other blocks are not drawn, and run from their schematics.

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 22 18 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - Co-simulated runs stopped with "timestep too small": 11 of about 50 in the whole run, so those rows had
       no figure.
     - fatal
     - Find the cause and mend it there; judge by the count of stops over all corners and samples.
     - The whole run with zero stops.
     - Closed: the whole run of a91df86 has no stop in its 45 co-simulated bench runs (idle at 4 corners and 30
       samples, thd and settle at 4 corners, reach at 2, settle_late), nor in the model's THD run or fault 1's idle
       run, against 3 of 45 on 45b07ef and 11 of about 50 on the first landing. The cause, found with an OSDI wrapper of the kit's PSP library
       (tools/osdi_probe.c) on the stopping decks: a step that spans a shifter's or a comparator's switching sends
       the Newton iterates to hundreds, then thousands of volts, since PSP through OSDI limits no iteration's
       voltage step; the first NaN comes from a MOS evaluated at about 1e4 V, and ngspice retries every shorter
       step from that NaN iterate, so the run stops. Fix: steps of 10 ns at most in the co-simulated benches and
       buffered shifter outputs in place of the cross-coupled NOR pair (break-before-make 0.73 ns or more, row
       bbm_gap). Counted with the probe on idle decks at tt: 182 attempts with iterates beyond 20 V (28 beyond 100
       V) in 7 runs before, 1 (380 V, recovered) in 4 runs after. The cost is CI's time (ci_time, listed). Runs
       and attempts in doc/failures.md ("Runs stopped with 'timestep too small' in co-simulation").
   * - D2
     - The attenuator of gleq_buf was rhigh; the specification names rppd.
     - major
     - rppd, the lead zero resized, and the noise at VCORR from .noise.
     - Rows vcorr_preset, attenuation and attenuator_noise (bench buf).
     - Closed. rppd meander (0.64 Mohm) over one segment, 2.83 pF across the upper one. k_inverse 31.06 to 31.47 over the four corners;
       vcorr_preset -0.026 to 0.008 mV; at tt 18.79 nV/rtHz at VCORR (10 kHz), of which the rppd resistors give 18.66 and
       the follower 1.33 (`signoff sim signoff/gleq.toml buf --corner tt`).
   * - D3
     - CI took 62 minutes against an aim of 30.
     - major
     - Measure each run's time, cut at the cause.
     - .ci/run prints its wall time; the README's budget table.
     - See P2.
   * - D4
     - THD never measured at the headroom corner (ss_cold).
     - major
     - D1's fix, then the thd row at ss_cold.
     - thd row at ss_cold.
     - Closed: thd at ss_cold -81.83 dBc, gain 1.42130.
   * - D5
     - The open-loop Iq spread over four decades across the mismatch samples; one sample rang at 1.5 uA.
     - major
     - R12's runs as project rows, every sample converging from its own preset.
     - pm_range at tt and ss_hot; iq_mc on all 30 samples.
     - Closed for the samples: with the minimum-current clamps the open-loop Iq spans 89.91 to 5,938.4 uA (taken at 8 to
       10 us, before the start-up has settled), and every sample converges (iq_mc 187.19 to 213.38 uA over the 30). pm_range: see R12.

Review of the plan for the corners, the core, the model and the logic
---------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 22 18 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - P1
     - Iq read from device probes fails on the flat, renumbered extracted netlist.
     - fatal
     - VDDO and VSSO pins for the output stage through gleq_core, gleq_half and gleq; Iq from their currents, the
       sense share taken out.
     - Every row of gleq.toml with figures on the extracted core.
     - Closed: every bench reads Iq as (i(vdo) + i(vso)) x 10/21 at those pins, and the rows above come from the
       extracted core.
   * - P2
     - The planned runs could not meet 30 minutes of CI.
     - major
     - Per-bench CPU-minutes measured and budgeted (main phase <= 160 CPU-minutes, tail <= 5 minutes); runs cut at
       their cause; faults aimed at rows held at tt alone.
     - .ci/run's printed wall time; the README's budget table.
     - Open: missed in the final run and out of reach as the simulator stands (the co-simulated runs alone take
       251.6 CPU-minutes, at least 31.5 minutes on 8 cores), listed as ci_time. The main phase took 275.9 CPU-minutes (39.0 minutes of
       wall time on 8 cores) and the tail 5.7 minutes; .ci/run printed 45 min 30 s on a clean clone of a91df86
       (gleq.toml SIGNOFF OPEN, gleq_core.toml SIGNOFF PASS beside it). The 10 ns steps that ended the stops (D1)
       cost it: with 50 ns steps (45b07ef) the main phase took 195.3 CPU-minutes and .ci/run 33 min 59 s. Faults
       aim at rows held at tt alone (iq_tt, pm_tt, logic) and run side by side. The reach run at tt starts late,
       since runs are dispatched in row order, and ends the main phase. The README's budget table has each bench.
   * - P3
     - The model's THD would miss the transistors by about 27 dB; the THD residue sat at reltol 1e-4.
     - major
     - The model takes the local loop's error from a block run; THD at tt rerun once at reltol 1e-5.
     - model_thd; the reltol 1e-5 run.
     - Closed at tt: thd_err_db -1.11 dB (model -79.49 dBc, transistors -78.38 dBc, bench model); the output stage's
       own harmonics over the main loop's |1 + T| alone give -52.15 dBc, 26 dB above, as the finding said
       (doc/model.md). The thd run at tt at reltol 1e-5, once (the thd bench's
       deck from the whole run with its reltol changed, run by ngspice with xtrtol 7 outside signoff): -78.381 dBc
       and gain 1.42123, against -78.382 dBc and 1.42123 at 1e-4, so the residue is not the simulator's
       tolerance. With xtrtol 3 the same run stopped at 11.35 us.
   * - P4
     - Planted fault 2 as first planned turns no item.
     - major
     - A slip in an undrawn part seen by the model and a tt transistor row; never aimed at model_thd.
     - The faults check in CI.
     - Closed: the [[fault]] cc1_quarter (tests/faults/cc1_quarter.patch, Cc1 at a quarter of its area) is aimed at
       the project row pm_tt (pm at tt alone). On a patched copy at tt the pm bench gives 29.71 deg with 250 ohm and
       31.05 deg without, and the model's margin 29.91 deg; model_thd stays inside its window (1.44 dB)
       (doc/model.md).
   * - P5
     - A layout fault by placement is invisible to every check.
     - major
     - Fault 3 is an LVS-visible slip with fails = "lvs" in gleq_core.toml.
     - The faults check in CI.
     - Closed: tests/faults/sense_extra_finger.patch draws MPS with two fingers; LVS sees 60 um against 30 um and
       the faults check counts it caught (`signoff run signoff/gleq_core.toml`).

Review of the second landing
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 22 18 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - E1
     - The THD bench analysed the first period after the tone started, where the specification asks for two
       periods from the preset and the second analysed.
     - minor
     - Two 10 kHz periods from the preset HOLD, the second analysed.
     - Row thd at every corner.
     - Closed: the tone runs from the reset release at 10 us to 210 us and gleq/measure/thd.py analyses 110 to
       210 us. thd -78.47 (tt), -72.83 (ss_hot), -81.89 (ss_cold) and -83.05 dBc (ff_cold); gain 1.42118 to
       1.42130. On the waveform of the same run at tt the old window (20 to 120 us) reads 0.01 dB apart.
   * - E2
     - The sign-off run may not land on a machine with 2 cores.
     - major
     - Cost per simulated microsecond measured and cut at its cause; run lengths from the slowest transistor run.
     - .ci/run prints each bench's minutes and its wall time; one whole run pinned to two CPUs.
     - Open, for the acquisition milestone, which cuts the cost. This milestone makes .ci/run print each bench's
       minutes (gleq/budget.py) and bash's count of its children's CPU time; the README's budget table has the
       pinned run's figures.
   * - E3
     - The frozen loop's droop was never measured, yet the datasheet offers EN low as a mode.
     - major
     - A block run of the hold path at the leakiest crossing.
     - Rows droop and droop_solver (bench droop, ff_cold at 105 C).
     - Closed: 0.0109 and 0.0110 %/ms with HOLD started 0.3 V above and below the replica's level (limit 2), from
       a drift of HOLD of about -5 mV/s on 9 pF (about -46 fA) and d ln(Iq)/d HOLD of 21.5 per volt; the drift at
       a hundredth of reltol and a thousandth of vntol is 0.987 and 0.999 times the first (droop_solver).
   * - E4
     - Power-up over mismatch and from far starts has thin or no margin against 200 us.
     - major
     - Faster acquisition, each sample's time to 5%, reach at four corners.
     - Rows settle_mc and reach at four corners.
     - Open, for the acquisition milestone. reach in this run: 127.23 us (tt) and 168.46 us (ss_hot).
   * - E5
     - The main loop's margin where the minimum-current clamps take over was below 55 deg.
     - major
     - Compensation that holds 55 deg from the clamp knee to 10 Iq at every corner.
     - pm_range at four corners; the loop bench at the clamp edge.
     - Partly closed by N3 and N5: pm_range 75.06 deg or more at tt and ss_hot; at the clamp edge 68.58 deg or more
       at every corner, and 63.52 deg or more with the clamps fully on. pm_range at the four corners stays for the
       acquisition milestone.
   * - E6
     - The phase-margin measurement was ngspice's meas inside the decks, not product code with tests.
     - major
     - gleq/measure/pm.py as the post of pm, pm_range and loop; the model calls it too.
     - tests/test_pm.py; the pm rows' figures from the post.
     - Closed: the post reads each case's loop gain, finds every unity crossing, the phase margin and the gain
       margin (interpolated at the -180 deg crossing), and prints the worst over halves, loads and HOLD points.
       Its phase margins equal the decks' old figures at tt to 0.001 deg; the gain margin at tt moves from 24.39 to
       24.11 dB, since the deck took the nearest sample beyond -180 deg. The model's margin (gleq/model/
       signal_loop.py) calls the same code: 63.51 deg at tt against the transistors' 63.02. Cases: known two-pole
       loops, a swapped sign and a factor of 2, worst picks in both orders, and truncated, garbled, missing and
       never-crossing sweeps, which fail.
   * - E7
     - The inner loops' stability was claimed in comments, not shown.
     - major
     - An AC loop-gain run of each loop, broken where its comment says, at the four corners; a step response of
       the extracted core beside the comparators' schematic run.
     - Rows pm_dump, pm_cmp_clamp and pm_ea_clamp (gleq.toml) and clamp_step (gleq_core.toml).
     - Closed. Each loop is opened at a gate in a copy of its cell's netlist (gleq/inner_loop.py) and measured by
       double injection. pm_dump 88.02 to 88.78 deg; pm_cmp_clamp 51.24 to 56.56 deg on the schematic core (claim
       50), with clamp_step on the extracted core 4.81 to 5.57% overshoot (limit 18%, a two-pole loop's at 50
       deg) and 135 to 172 ns to settle; pm_ea_clamp was 1.46 to 8.67 deg and is 67.33 to 79.20 deg after N3.
   * - E8
     - ``make driver`` failed on a fresh clone: it did not draw the core that every driver row runs.
     - major
     - The target draws the core first; .ci/run runs it on its clean clone.
     - .ci/run's log of ``make driver``.
     - Closed: ``make driver`` in .ci/run prints idle and THD at tt from the fresh clone (iq_ua 200.16 uA, thd
       -78.47 dBc).

Review of the plan beyond the specification
-------------------------------------------

The acquisition milestone closes Q1 to Q3.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 22 18 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - Q1
     - A large first fast step lands ordinary power-ups at the clamp edge.
     - major
     - A growing fast step (8 mV, doubled up to 32 mV, halved at each reversal); the model gets the measured clamp
       knee, ea_n's pole and the lead zero.
     - Each half's lowest Iq after reset in idle; pm at the clamp edge; the model's power-ups.
     - Open, for the acquisition milestone. The margin at the clamp edge is now 68.58 deg or more (E5, N5).
   * - Q2
     - The CPU budget does not close with the planned rows.
     - major
     - A per-bench table from measured CPU time, settled and pumping; the cost cut at its cause.
     - .ci/run pinned to two CPUs, each bench's minutes printed.
     - Open, for the acquisition milestone. .ci/run prints each bench's minutes from this milestone on (E2).
   * - Q3
     - Run lengths set from the model end before the transistors settle.
     - major
     - Run lengths from the slowest transistor run with 25% margin; the acquisition timer shortened with the gear.
     - The logic bench's mixed-band landing; each bench's last fast pulse before its window.
     - Open, for the acquisition milestone.
   * - Q4
     - EN low was not a freeze: EN reached the state unsynchronised, and a fall near a decision edge could leave
       a pump on for the whole freeze.
     - fatal
     - EN and ACQ through two flops; UP, DN and FAST only while a pulse runs; EN low at a pulse boundary.
     - Logic-bench cases dropping EN in every gear; en_flops in the flow; row droop.
     - Closed: one two-flop synchroniser for EN and one for ACQ serve both halves (rtl/gleq_pd_pair.sv); a pulse
       runs exactly while UP or DN is high, so no flop of its own can hold the pump on. The logic bench's cases
       enable_drops (EN dropped at every edge around pulses of the fast, 8, 4, 2 and 1-clock gears) and acq_sync
       (ACQ changed on each edge around the reset release) pass with the rest: 0 failed checks; fault 4 gives
       67,091. en_flops 1 in the synthesised netlist (26 with the unsynchronised RTL). Droop: E3.

Changes the milestones brought to the plan
------------------------------------------

No reviewer has read these yet; each is written up in doc/failures.md.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 22 18 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - N1
     - With Iq low the main loop lost its margin: 21 deg at 20 uA without the load, a common-mode oscillation
       at 0.83 MHz with Iq near zero.
     - major
     - Minimum-current clamps in gleq_ea_p and gleq_ea_n: a replica of one output finger, a 1:1 mirror against
       5 uA and a 20x pull on the gate below 100 uA. Costs: THD at tt from -79.75 to about -78 dBc, power from
       2.13 to 2.34 mW.
     - pm_range; iq_mc; iq_tt.
     - See R12; every mismatch sample now starts at 77.8 uA or more.
   * - N3
     - The error amplifiers' minimum-current loops kept 1.46 to 8.67 deg of phase margin where a clamp carries its
       output device (E7), and rang near 100 MHz after a kick at ff_cold.
     - major
     - A lead-lag from ry to the clamp's rail in gleq_ea_p and gleq_ea_n, 29 kohm rppd and 6.6 pF, hung on ry so
       that the gate and the DC circuit stay as they were.
     - pm_ea_clamp; pm_range; the loop bench; every row of the driver.
     - Closed: pm_ea_clamp 67.33 to 79.20 deg; pm_range at ss_hot from 54.07 to 65.98 deg; thd at tt -78.47 dBc
       (-78.38 before); iq, settle and power unchanged to the digits printed.
   * - N4
     - Reset released during a 200 us VDD ramp left Iq on the clamps at ss_cold.
     - minor
     - Datasheet: release RST_N once VDD, VDDD and CLK are up.
     - Row settle.
     - Closed; documents only.
   * - N5
     - pm 50.94 deg at ff, bcs passives, 105 C, with 250 ohm.
     - major
     - Cc1 10 pF, Rc1 14.6 kohm.
     - Row pm_hot; pm; loop.
     - Closed: pm_hot 61.04 deg or more.
   * - N2
     - The comparators' switched hysteresis stopped runs at comparator edges (D1).
     - major
     - No hysteresis; the 2.5% window between the two thresholds keeps the loop from resting at a trip.
     - Core bench; iq_trip; D1's count.
     - Closed: iq_trip 197.61 to 202.61 uA over the four corners, extracted; the window between the trips is 4.0 to 4.5
       uA at every corner.

Crossings
---------

Each crossing was run once, outside CI, on the tree of this milestone (xtrtol 7); the two of ``make crossings`` were
run again on a91df86. signoff's ``--at`` sets temperature and
supply at a corner; the mixed process and passive corners, which the sign-off corners can't combine, run as the
project's own deck on the kit's corner libraries (``make crossings``; schematic core, figures in
build/crossings/).

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Crossing
     - Command
     - Result
   * - ff, 105 C, 3.135 V, bcs passives
     - ``signoff sim signoff/gleq.toml idle --corner ff_cold --at temp=105 --at vdd=3.135 --samples 0``
     - met: iq 200.16 uA in both halves
   * - ss, -40 C, VDD 3.465 V, VDDD 1.08 V
     - ``signoff sim signoff/gleq.toml idle --corner ss_cold --at vdd=3.465 --samples 0``
     - met: iq 201.61 uA
   * - ss, 105 C, 3.135 V, bcs passives
     - ``make crossings`` (ss_bcs_105_3.135_1.08)
     - met: iq 199.57 uA, hold_v 0.853 V (rerun on a91df86, 10 ns steps and buffered shifter outputs; 199.35 uA
       before)
   * - ff, -40 C, 3.465 V, wcs passives
     - ``make crossings`` (ff_wcs_-40_3.465_1.32)
     - met: iq 201.91 uA, hold_v 0.970 V, power 2.478 mW (rerun on a91df86). On the tree before, with 50 ns
       steps and the cross-coupled NOR outputs, the run stopped at 29.36 us ("timestep too small; cause
       unrecorded"); with xtrtol 3 and 1 ns detector edges it had run through (201.43 uA)
   * - settle_late at ff_cold (VDD 3.465 V, VDDD 1.32 V, 20 us late)
     - ``signoff sim signoff/gleq.toml settle_late --corner ff_cold --samples 0``
     - met: 36.69 us, HOLD within 0.00002 mV of its preset until reset ends, final Iq 200.36 uA. With xtrtol 3
       instead of 7 the run stopped at 1.91 us, during the VDD ramp
