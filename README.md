# GLEQ

GLEQ is a pseudo-differential class-AB excitation driver for an AC-excited resistive sensor bridge, on IHP SG13G2
sg13_hv MOS: 3 Vpp differential into 500 ohm with 100 pF on each output at -60 dBc THD (10 kHz), from 3.135 to
3.465 V and -40 to 105 C. Each half is an inverting amplifier of gain -1.42 about an analog ground, with rsil
feedback resistors, a two-stage Miller first stage, two error amplifiers with minimum-current clamps and a
common-source output stage. The output stage's quiescent current is held at 200 uA by cross-over detection: sense
mirrors at 1/20, two current comparators against 10 uA, a phase detector in logic sampled at 2 MHz, a charge pump
onto a 10 pF hold capacitor, and a PMOS follower with an rppd attenuator that turns the hold voltage into the
offset of the NMOS-side error amplifier.

The datasheet is doc/datasheet.md. The whole driver runs in ngspice at the four sign-off corners and over 30
mismatch samples, with the phase detector co-simulated through d_cosim and Verilator, and with one half's core
(output stage, sense devices, both comparators) drawn by layout/gleq_core.py and extracted into both halves of
every driver bench. A Python model (gleq/model/, doc/model.md) takes its parameters from block runs at each
corner and is compared with the transistors' THD. The phase detector (rtl/) has a self-checking Verilator bench
around a reference model, an Icarus reset test, and goes through the stock OpenROAD flow with sg13g2_stdcell.
signoff/pending lists what is open.

## Block diagram (one half; the other is the same, driven by the opposite input)

```
            Rf (rsil, 27 units)
        +-------/\/\/------------------------------------------------+
        |                                                             |
 INP -/\/\/--+ S    +--------- stage1 ---------+  V1   +-(-) ea_p (+)= VAG   --> GP --+-- MP (+ sense) --+
 Rin (19 u.)  |     | A: pair -> n1   B: CS    |-------+                               |                  +--> OUTP
 VAG ---------|-----| (+ at VAG)   Cc1 OUT->n1 |       +-(-) ea_n (+)= VCORR --> GN --+-- MN (+ sense) --+
              +-----+--------------------------+            Cc2p OUT->GP, Cc2n OUT->GN
                                                       VCORR <- buf (PMOS follower, rppd 1/31) <- HOLD (10 pF cmim) <- cp
   sense P -> cmp_p --+                                                                              ^
   sense N -> cmp_n --+--> [ gleq_pd_pair: both halves' phase detectors, one co-simulation ] --> lsu --+
   IREF (10 uA, bench) -> bias -> every tail, the comparators' references, cp, buf (both halves)
```

The comparators end on VDDD, so there is no down-shifter (gleq_lsd).

## Results

Every transistor figure comes from a bench in benches/ through `signoff`, with the extracted gleq_core in both
halves and the other blocks from their schematics (cells/*.spice), on IHP SG13G2 models: one whole run of
`signoff run signoff/gleq.toml` as .ci/run calls it on a clean clone of 95c40a0 (its items in build/signoff/gleq/), and
`signoff run signoff/gleq_core.toml` for the core. signoff's own tables (spec/table.md, values.csv) label the
rows of gleq.toml "on the schematic", since every block but the core is simulated from its schematic; the core in
those runs is its extracted netlist.

| figure (limit) | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|
| iq, Iq of each output stage (160 to 240 uA) | 200.15 | 202.53 | 202.87 | 200.96 | idle |
| open-loop Iq at the preset, 8 to 10 us (printed only) | 250.4 | 305.5 | 245.8 | 225.4 | idle |
| hold_v, each half's settled HOLD (V) | 0.897 | 0.854 | 0.700 | 0.970 | idle |
| power (at most 6 mW, at tt) | 2.339 | 2.235 | 2.238 | 2.471 | idle |
| thd, 10 kHz, 3 Vpp differential, second period (at most -60 dBc; stretch -70 at tt) | -76.59 | -70.90 | -79.94 | -81.19 | thd |
| gain (1.3916 to 1.4484; gain_tt 1.4058 to 1.4342) | 1.42118 | 1.42119 | 1.42124 | 1.42115 | thd |
| settle, Iq within 5% after the supply ramp (at most 200 us); ripple | 17.22; 0.00% | 18.64; 0.00% | 26.31; 0.00% | 16.73; 0.00% | settle |
| pm with 250 ohm, the differential-mode share of the load (at least 55 deg) | 74.74 | 70.25 | 88.04 | 76.81 | pm |
| pm_hot, pm at 105 C with the corner's transistors and passives, VDD 3.135; 3.465 V (at least 55 deg) | 65.82; 66.04 | not asked | not asked | 61.04; 61.25 | pm |
| pm without load, the common mode (deg) | 88.53 | 85.75 | 99.58 | 88.23 | pm |
| ugf_mhz with the load; without | 0.83; 1.20 | 0.56; 0.80 | 1.11; 1.70 | 1.22; 1.77 | pm |
| gain_margin over HOLD's range and both loads (at least 10 dB) | 22.08 | 24.26 | 14.94 | 21.07 | loop |
| reach from HOLD 0.3 V off (at most 200 us); final Iq (uA) | 127.23; 199.38, 202.54 | 168.46; 202.03, 202.62 | not asked | not asked | reach |
| bbm_gap, a shifter's break-before-make, the smaller edge (at least 0.3 ns) | 1.10 | 1.75 | 1.21 | 0.73 | lsu |
| pm_range, low end and 10 Iq, with and without load (at least 55 deg) | 75.06 to 105.06 | 79.22 to 142.44 | not asked | not asked | pm_range |
| pm_dump, the pump's dump buffer (at least 45 deg) | 88.48 | 88.78 | 88.53 | 88.02 | dump_loop |
| pm_cmp_clamp, the comparators' clamp loops, schematic core (at least 50 deg) | 54.43 | 56.56 | 51.37 | 51.24 | clamp_loop |
| pm_ea_clamp, the error amplifiers' minimum-current loops (at least 45 deg) | 72.36 | 67.25 | 79.23 | 76.30 | minimum_loop |
| peak current at 0.8 V headroom (at least 3.3 mA) | not asked | 17.76 to 28.77 mA | 19.31 to 58.59 mA | not asked | peak |
| VCORR less VAG at the preset (+/-2 mV) | -0.013 | -0.026 | 0.008 | -0.006 | buf |
| attenuation k_inverse (20 to 40) | 31.41 | 31.47 | 31.06 | 31.35 | buf |
| model_thd, the model's THD less the transistors' at 10 kHz, 3 Vpp (-3 to 3 dB, at tt) | -1.08 (model -77.67, transistors -76.59 dBc) | -1.40 | -1.28 | -1.14 | model |

The model_thd figures at ss_hot, ss_cold and ff_cold come from `signoff sim signoff/gleq.toml model --corner C`
on 95c40a0 (the runs of `make model-records`), not from the whole run, which holds that row at tt alone.

Mismatch, 30 fixed-seed samples at tt (idle), every one run through: Iq 191.25 to 212.75 uA (iq_mc, 160 to 240),
offset -3.71 to 5.01 mV (offset_mc, +/-20 mV) and an open-loop Iq from 77.8 uA to 4.06 mA, which the
minimum-current clamps keep from falling further. Noise of the rppd attenuator at VCORR, 10 kHz, tt: 18.79
nV/rtHz, of which the resistors give 18.66 and the follower 1.33 (buf). settle_late (VDDD ramped 20 us after VDD,
ss_cold, VDD 3.465 V, VDDD 1.08 V): 7.95 us, HOLD within 0.011 mV of its preset until reset ends, final Iq 201.40
uA. droop (EN low, the hold path floating from 0.3 V above and below the replica's level, ff at 105 C): 0.0109
and 0.0110 % of Iq a millisecond against 2, from about -46 fA of leakage on 9 pF and d ln(Iq)/d HOLD of 21.5 per
volt; the same drift to within 1.3% at a hundredth of reltol and a thousandth of vntol (droop_solver). The
comparators' step response on the extracted core (core_step, gleq_core.toml): 4.81 to 5.57% overshoot at the gain
nodes (clamp_step, at most 18%), 135 to 172 ns to settle.

The phase detector's benches count 0 failed checks (logic): a Verilator bench compares both halves, clock by
clock, with a reference model written apart from the RTL (benches/logic/detector_model.h) and checks the
detector's rules on its outputs, over reset, acquisition from Iq/10 and 10 Iq, the 130 us limit, a landing in the
mixed band followed by droop, EN and ACQ low, EN dropped at every edge around pulses of each gear, ACQ changed
around the reset release, the 1.5 us wait, a directed sequence and seeded random sequences and plants; the Icarus
reset test starts with every input at X and finds no unknown output once reset is asserted (35,746 checks). EN
and ACQ pass one
two-flop synchroniser for both halves, and the synthesised netlist has EN on exactly one flop (en_flops = 1).
The OpenROAD flow of gleq_pd_pair (flow/run.sh) gives a worst setup slack of 98.54 ns and a worst hold slack of
0.093 ns over the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a
derate of 0.95 early and 1.05 late, on the routed block's parasitics, and 0 violations from the detailed router
and the kit's KLayout deck (its main rules; the density rules, which belong to the whole chip after fill, and
the extra rules, which the kit marks as unverified, are left out). Synthesis gives 274 cells, 4,928 um2, in a
160 um square die.

Planted faults, each a patch applied to a copy by the faults check: fault 1 (UP and DN swapped at the charge
pump) takes iq_tt to 7,835 uA; fault 2 (Cc1 drawn at a quarter of its area) takes pm_tt to 37.68 deg; fault 4 (the
decision decode inverted in gleq_pd) takes logic to 67,091 failed checks; fault 3 (a sense device drawn with two
fingers) fails LVS in gleq_core.toml.

The drawn core (doc/gleq_core.md): `signoff run signoff/gleq_core.toml` gives SIGNOFF PASS, DRC clean, LVS
matched, 8,503 um2, iq_trip 197.61 to 202.61 uA over the four corners on the extracted netlist.

The datasheet's transistor curves (doc/iq_startup.png, loop_gain.png, mismatch_histograms.png,
thd_spectrum_tt.png) are drawn by `make plots` from the folders of the whole run; the model's records
(doc/model_thd_*.png and .csv, model_powerup.png and .csv) by `make model-records`.

### CI's budget

CPU-minutes of each bench in the final whole run, .ci/run on a clean clone of 78a4239 pinned to two CPUs
(`env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=<empty> taskset -c 0,1 bash .ci/run`): the sum over its corners
and samples of each run's time from its folder's files. .ci/run prints this table from the folders of its own
run (gleq/budget.py). signoff records no CPU time, so each run's time is taken from the first tool log that
signoff writes in the run's folder to the folder's newest file; with two runs on two CPUs that is close to
CPU time. The aims are 100 minutes of wall time for .ci/run pinned to two CPUs, and a main phase of at most
60% of 5b74669's CPU-minutes, both trees run side by side on one machine.

| bench | runs | CPU-minutes | longest run (min) |
|---|---|---|---|
| idle (4 corners and 30 samples) | 34 | 70.55 | 4.17 |
| thd | 4 | 13.10 | 3.54 |
| settle | 4 | 9.05 | 2.51 |
| reach | 2 | 8.57 | 4.46 |
| pm (4 corners and the 4 pm_hot crossings) | 8 | 4.28 | 0.87 |
| loop | 4 | 3.64 | 1.59 |
| model (block runs beside one transistor THD run) | 1 | 3.53 | 3.53 |
| flow (OpenROAD, then the kit's DRC) | 1 | 2.25 | 2.25 |
| settle_late | 1 | 2.24 | 2.24 |
| core_step (gleq_core.toml) | 4 | 1.37 | 0.36 |
| pm_range | 2 | 1.10 | 0.58 |
| minimum_loop | 4 | 1.02 | 0.32 |
| core (gleq_core.toml) | 4 | 0.99 | 0.26 |
| droop | 1 | 0.61 | 0.61 |
| drc (gleq_core.toml) | 1 | 0.28 | 0.28 |
| dump_loop, clamp_loop, logic, lsu, peak, buf, cells | 21 | 0.80 | 0.18 |
| main phase | 96 | 123.38 | 60.4 minutes of wall time |
| tail: the faults check (swap_up_dn 2.40, cc1_quarter 0.53, decode_inverted 0.17, sense_extra_finger 0.02) | 6 | 3.11 | |

That run took 66 min 49 s of wall time (bash's count: 128.9 CPU-minutes of user time), `make driver` 3 min 46
s of it, with SIGNOFF PASS on both configurations, no run stopped and exit 0, so the aim of 100 minutes is met.
The same tree unpinned on 8 cores took 21 min 56 s, with a main phase of 118.86 CPU-minutes in 15.7 minutes of
wall time. The tree before the outer Miller loop was resized (da0338b) took 140 min 35 s pinned, with a main phase
of 251.6 CPU-minutes (idle 160.82, thd 24.24, reach 15.62, settle 14.05); the drop came with Cc1 at 10 pF and Rc1
at 14.6 kohm, and its cause within the runs was not isolated. The aim against 5b74669 is not measured: 5b74669
was not run beside this tree. The co-simulated benches take steps of 10 ns at most, which ended the runs that
stopped (doc/failures.md): the run of 45b07ef with 50 ns steps stopped 3 of its 45 co-simulated runs. signoff
dispatches runs in the order of the rows, locked rows first. The cuts made before: a digital clock in place of a
sine on an analog node, phase margins by AC instead of tones, 120 us idle runs, a 60 us idle part in thd, one
reach run at each corner, xtrtol 7, faults aimed at rows held at tt alone and run side by side, the
configurations run side by side, and the sizing tables built beside the tests. Shorter idle runs do not serve
yet: with 100 us runs (window 80 to 100 us) mismatch sample 7 was still acquiring and read 362.5 uA.

## Known problems

- The P comparator's clamp loop leaves its range above three times the target current (py near 0.1 V); the
  comparator still reads correctly there, and clamp_loop measures it up to three times the target.
- At ss_cold a few of the AC benches' operating points still come from ngspice's transient fallback (signoff
  notes it): in the run of 95c40a0, 3 of the loop bench's 8 points and one of the pm bench's, although
  benches/half_ac.inc starts out, s and v1 at VAG.
- The model puts THD above -60 dBc from about 51 kHz at tt and 30 kHz at ss_hot (doc/model.md); the
  specification's limit is at 10 kHz.
- CI's CPU budget against 5b74669 is not measured (listed as ci_time): .ci/run pinned to two CPUs took 66 min 49 s
  on a clean clone of 78a4239, with a main phase of 123.38 CPU-minutes (the budget above), but 5b74669 was not
  run beside it.
- A comparator's turnover can still send the solver's iterates away inside one 10 ns step: the probe saw one such
  attempt (380 V, cut back and recovered) in the idle runs of mismatch samples 15 to 18, and none at a
  comparator in samples 1 to 7 with 10 ns steps and the earlier shifters (doc/failures.md). The whole run has no stop; the margin is not proven.

## Set-up and use

On a fresh machine with ngspice, Verilator, Icarus Verilog, OpenROAD-flow-scripts at $FLOW_HOME (default
/opt/orfs/flow) with OpenROAD, Yosys and KLayout, the IHP SG13G2 kit under $PDK_ROOT and `signoff` installed, two
commands do all the set-up:

    make driver     # the main job: draws the core, then idle and THD of the whole driver at typical, spectrum to build/
    make test       # what CI runs: pytest, then `signoff run` on each configuration in signoff/

and, while designing or outside CI:

    make layout         # the drawn core, build/gds/gleq_core.gds
    make logic          # the phase detector's Verilator bench and Icarus reset test, into build/logic/
    make flow           # the phase detectors through the OpenROAD flow and the kit's DRC, into build/flow/
    make model-records  # model THD over frequency and amplitude at each corner, 1,000 power-ups, into doc/
    make plots          # the datasheet's transistor curves, from the folders of the last `make signoff`
    make crossings      # idle with transistors and passives at opposite corners, into build/crossings/

`.ci/run` checks that those tools are installed, installs the Python packages (requirements.txt, pinned),
builds the tables and the co-simulation library, runs `make driver` as a new user would and then `make test`, and
prints the minutes of each bench and fault from the folders that signoff leaves (`python -m gleq.budget`),
signoff/pending and its own wall time.

### signoff

The project needs the `signoff` command (`signoff help`). It runs the benches in benches/ at the corners and
mismatch samples of signoff/gleq.limits.toml and signoff/gleq_core.limits.toml (the project's copies of the
locked rows), the command benches of the model, the logic and the flow, checks the drawn core (DRC, LVS,
extraction), plants each fault of tests/faults/ in a copy and judges each figure. Only SIGNOFF PASS on its last
line is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending, with its reason.

## Layout of the project

| path | what |
|---|---|
| cells/ | one block a file (gleq_bias, gleq_stage1, gleq_ea_p, gleq_ea_n, gleq_core, gleq_cp, gleq_buf, gleq_lsu) and the levels gleq_half, gleq |
| benches/ | ngspice decks: idle, settle, thd, reach, settle_late (co-simulated, through driver.inc); pm, pm_range, loop (AC on one half, through half_ac.inc); dump_loop, clamp_loop, minimum_loop (the inner loops, through gleq/inner_loop.py); buf, peak, lsu, droop, core, core_step (blocks); logic/ (the phase detector's Verilator bench with its reference model and rule checker, its Icarus reset test, and run.sh) |
| rtl/ | gleq_pd.sv (one half's phase detector) and gleq_pd_pair.sv (both halves, one vector, for d_cosim and the flow) |
| flow/ | the OpenROAD flow of gleq_pd_pair: config.mk, constraint.sdc, its Tcl hooks, and run.sh, which runs it and the kit's DRC |
| layout/ | gleq_core.py draws the core from the kit's PCells (`make layout`); plot.py renders a GDS to PNG |
| gleq/model/ | the model (doc/model.md): block decks, output stage, loops, offset, noise; the model bench and its records |
| gleq/sizing/ | gm/ID and inverter-delay sweeps through ngspice (`make tables`), and the look-up used when sizing |
| gleq/measure/ | THD, settling, phase and gain margins (pm.py) and step responses from what the decks write; fanout.py, the flops that a port reaches in the synthesised netlist |
| gleq/plots/ | the THD spectrum and the datasheet's transistor curves |
| gleq/inner_loop.py, gleq/budget.py | the inner loops' command bench; each bench's minutes of a sign-off run, which .ci/run prints |
| tools/ | osdi_probe.c, a wrapper of the kit's PSP library that logs runaway solver iterates (`make probe`), and probe_report.py, which sums its logs by block; a diagnostic, used for doc/failures.md, that no check depends on |
| signoff/ | gleq.toml and gleq_core.toml (configurations), their .limits.toml (locked rows), pending (what is open) |
| doc/ | datasheet.md, model.md, gleq_core.md (the drawn core), design_review.rst (the review's findings, each with its run and status), failures.md (each design failure: symptom, cause, fix), the plots and the model's records |
| tests/ | pytest of the measurements and the model; cases/ (inputs the project wrote), faults/ (planted faults, patches that `signoff run` applies to a copy) |

### Choices worth knowing

- The benches' 2 MHz clock is a digital source (d_osc) that feeds the co-simulated detector alone: a clock on an
  analog node held every time step to about 35 ns, and the detector's output delay (100 ns) must exceed the
  largest time step, or d_cosim cuts steps back until ngspice stops (doc/failures.md).
- The co-simulated benches take steps of 10 ns at most. The kit's PSP devices reach ngspice through OSDI without
  limiting a Newton iteration's voltage steps, and ngspice retries a failed step from the last iterate: a step
  that spanned a comparator's or a shifter's switching sent the iterates to thousands of volts and then NaN, and
  the run stopped (doc/failures.md). The cap costs CPU time (the budget above).
- Phase margins come from AC runs of one half (benches/half_ac.inc) with the detector's outputs held and HOLD set
  by a search for the wanted Iq. The whole driver's operating point does not converge in .op, since Iq depends
  exponentially on HOLD through the co-simulated loop; one half without the detector converges (at ss_cold
  through ngspice's transient fallback).
- The model's distortion takes the local loop's error from a transient block run of the half at 0.75 V peak
  (3 Vpp differential) and divides it by the main loop's |1 + T| at each harmonic; the output stage's own
  harmonics over |1 + T| alone miss the transistors by 26 dB (doc/model.md).
- The inner loops (the pump's dump buffer, the comparators' clamp loops, the error amplifiers' minimum-current
  loops) are opened at a gate in a copy of their cell's netlist by gleq/inner_loop.py, which leaves the cells as
  drawn and listed, and measured by double injection (a voltage and a current injection at the break), since
  the two sides of each break load each other. The drawn core's loops are opened in its schematic, and a step
  response of its extracted netlist stands beside them (core_step).
- The sizing look-up is a short numpy interpolation over the swept tables (gleq/sizing/lookup.py), not pygmid:
  the tables come from the kit's own PSP models through the same ngspice as the benches, and a 2-D interpolation
  in gm/ID and L is all the sizing needs.
