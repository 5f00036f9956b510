# GLEQ

GLEQ is a pseudo-differential class-AB excitation driver for an AC-excited resistive sensor bridge, on IHP SG13G2
sg13_hv MOS: 3 Vpp differential into 500 ohm with 100 pF on each output at -60 dBc THD (10 kHz), from 3.135 to
3.465 V and -40 to 105 C. Each half is an inverting amplifier of gain -1.42 about an analog ground, with rsil
feedback resistors, a two-stage Miller first stage, two error amplifiers with minimum-current clamps and a
common-source output stage. The output stage's quiescent current is held at 200 uA by cross-over detection: sense
mirrors at 1/20, two current comparators against 10 uA, a phase detector in logic sampled at 2 MHz, a charge pump
onto a 10 pF hold capacitor, and a PMOS follower with an rppd attenuator that turns the hold voltage into the
offset of the NMOS-side error amplifier.

This milestone holds the whole driver at the four sign-off corners and over 30 mismatch samples, with the
phase detector co-simulated in ngspice through d_cosim, and draws one half's core (output stage, sense devices,
both comparators: layout/gleq_core.py), whose extracted netlist runs in both halves of every driver bench. The
other blocks run from their schematics. The model, the logic's own benches and its flow come later;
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
                                                       VCORR <- buf (PMOS follower, rppd 1/30) <- HOLD (10 pF cmim) <- cp
   sense P -> cmp_p --+                                                                              ^
   sense N -> cmp_n --+--> [ gleq_pd_pair: both halves' phase detectors, one co-simulation ] --> lsu --+
   IREF (10 uA, bench) -> bias -> every tail, the comparators' references, cp, buf (both halves)
```

The comparators end on VDDD, so there is no down-shifter (gleq_lsd).

## Results

Every figure comes from a bench in benches/ through `signoff`, with the extracted gleq_core in both halves and
the other blocks from their schematics (cells/*.spice), on IHP SG13G2 models: one whole run of
`signoff run signoff/gleq.toml` as .ci/run calls it on a clean clone (its items in build/signoff/gleq/), and
`signoff run signoff/gleq_core.toml` for the core.

| figure (limit) | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|
| iq, Iq of each output stage (160 to 240 uA) | 199.93 | 202.49 | 202.77 | 200.39 | idle |
| open-loop Iq at the preset, 8 to 10 us (printed only) | 250.5 | 305.2 | 245.5 | 225.3 | idle |
| hold_v, each half's settled HOLD (V) | 0.897 | 0.854 | 0.700 | 0.970 | idle |
| power (at most 6 mW, at tt) | 2.338 | 2.235 | 2.237 | 2.467 | idle |
| thd, 10 kHz, 3 Vpp differential (at most -60 dBc; stretch -70 at tt) | -78.38 | -72.75 | -81.84 | -83.11 | thd |
| gain (1.3916 to 1.4484; gain_tt 1.4058 to 1.4342) | 1.42123 | 1.42127 | 1.42130 | 1.42118 | thd |
| settle, Iq within 5% after the supply ramp (at most 200 us); ripple | 17.19; 0.00% | 18.61; 0.00% | 26.29; 0.00% | 16.68; 0.00% | settle |
| pm with 250 ohm, the differential-mode share of the load (at least 55 deg) | 63.03 | 59.33 | 75.63 | 64.56 | pm |
| pm without load, the common mode (deg) | 75.87 | 73.32 | 88.50 | 75.81 | pm |
| ugf_mhz with the load; without | 0.90; 1.23 | 0.61; 0.85 | 1.12; 1.55 | 1.28; 1.75 | pm |
| iq_op_ua, Iq where pm is taken | 200.0 | 200.0 | 199.8 to 200.0 | 200.0 | pm |
| gain_margin over HOLD's range and both loads (at least 10 dB) | 24.39 | 26.62 | 17.39 | 16.96 | loop |
| reach from HOLD 0.3 V off (at most 200 us); final Iq (uA) | 132.18; 199.36, 202.22 | run stops at 93.35 us (listed) | not asked | not asked | reach |
| pm_range, low end and 10 Iq, with and without load (at least 55 deg) | 67.38 to 96.77 | 54.07 to 98.48 (missed, listed) | not asked | not asked | pm_range |
| peak current at 0.8 V headroom (at least 3.3 mA) | not asked | 17.76 to 28.77 mA | 19.31 to 58.59 mA | not asked | peak |
| VCORR less VAG at the preset (+/-2 mV) | -0.013 | -0.026 | 0.008 | -0.006 | buf |
| attenuation k_inverse (20 to 40) | 31.41 | 31.47 | 31.06 | 31.35 | buf |

Mismatch, 30 fixed-seed samples at tt (idle): samples 12 and 13 stop ("timestep too small", listed); the 28 that
ran give Iq 186.01 to 212.51 uA (iq_mc, 160 to 240), offset -3.22 to 5.69 mV (offset_mc, +/-20 mV) and an
open-loop Iq from 89.9 uA to 5.94 mA, which the minimum-current clamps keep from falling further. Noise of the
rppd attenuator at VCORR, 10 kHz, tt: 18.79 nV/rtHz, of which the resistors give 18.66 and the follower 1.33
(buf). settle_late (VDDD ramped 20 us after VDD, ss_cold, VDD 3.465 V, VDDD 1.08 V): 8.11 us, HOLD within
0.011 mV of its preset until reset ends, final Iq 201.40 uA. Planted fault 1 (UP and DN swapped at the charge
pump) takes idle at tt to 7,744 uA, and the faults check counts it caught.

The drawn core (doc/gleq_core.md): `signoff run signoff/gleq_core.toml` gives SIGNOFF PASS, DRC clean, LVS
matched, 8,503 um2, iq_trip 197.61 to 202.61 uA over the four corners on the extracted netlist; planted fault 3
(a sense device drawn with two fingers) fails LVS.

The spectrum of the THD run is plotted by `make driver` to build/thd_spectrum_tt.png; doc/thd_spectrum_tt.png
was made from the thd run at tt of that whole run by `python -m gleq.plots.spectrum build/signoff/gleq --out
doc/thd_spectrum_tt.png`.

![THD spectrum at tt](doc/thd_spectrum_tt.png)

### CI's budget

CPU-minutes of each bench in that whole run (the sum over its corners and samples of each run's time on one of 8
cores, from the run folders' times), against a budget of 160 CPU-minutes for the main phase and 5 minutes of wall
time for the tail after it:

| bench | runs | CPU-minutes | longest run (min) |
|---|---|---|---|
| idle (4 corners and 30 samples) | 34 | 99.6 | 7.1 |
| thd | 4 | 15.0 | 4.1 |
| reach (the ss_hot run stops at 93 us) | 2 | 9.8 | 6.4 |
| loop | 4 | 7.8 | 3.2 |
| settle | 4 | 7.1 | 2.2 |
| pm | 4 | 5.8 | 2.1 |
| pm_range | 2 | 2.7 | 1.4 |
| settle_late | 1 | 1.3 | 1.3 |
| peak, buf | 6 | 0.2 | 0.1 |
| main phase | 61 | 149.3 | 21.5 minutes of wall time |
| tail: the faults check (idle at tt under fault 1, 227 s) and signoff/gleq_core.toml (39 s of checks) | | | 4.4 minutes of wall time |

.ci/run printed its wall time: 27 min 4 s on a clean clone, with gleq.toml SIGNOFF OPEN and gleq_core.toml SIGNOFF
PASS. The cuts behind it (doc/failures.md): a digital clock in place of a sine on an analog node (steps of 50 ns
instead of 35 ns), phase margins by AC instead of 18 minutes of tones a run, 120 us idle runs, a 60 us idle part
in thd, one reach run at each corner, xtrtol 7, and each fault aimed at a row held at tt alone.

## Known problems

- Three co-simulated runs of the whole set stop with "timestep too small": mismatch samples 12 and 13 at tt
  and reach at ss_hot, so iq_mc, offset_mc, reach and reach_iq lack those figures (signoff/pending). The
  benches' clock, the detector's output delay and its output edges make such stops rare, not impossible: any
  change moves them. doc/failures.md has the runs and the attempts.
- The main loop's phase margin falls under 55 deg where the error amplifiers' minimum-current clamps carry the
  output stage: 54.07 deg at ss_hot without the load at HOLD 0.3 V below its preset (pm_range, listed), and
  45.18 to 65.75 deg where the clamps take over (loop bench, listed as pm_clamp_edge); the gain margin is
  16.96 dB or more everywhere.
- At ss_cold the AC benches' operating points come from ngspice's transient fallback (signoff notes it).
- The crossing of ff transistors with wcs passives (-40 C, 3.465 V), an own deck outside CI, stops at 29.36 us.

## Set-up and use

On a fresh machine with ngspice, Verilator, the IHP SG13G2 kit under $PDK_ROOT and `signoff` installed, two
commands do all the set-up:

    make driver     # the main job: the whole driver at typical; idle and THD figures, spectrum to build/
    make test       # what CI runs: pytest, then `signoff run` on each configuration in signoff/

and, while designing or outside CI:

    make layout     # the drawn core, build/gds/gleq_core.gds
    make crossings  # idle with transistors and passives at opposite corners, to build/crossings/

`.ci/run` installs the Python packages (requirements.txt, pinned), builds the tables and the co-simulation
library, runs `make test`, prints signoff/pending and its own wall time.

### signoff

The project needs the `signoff` command (`signoff help`). It runs the benches in benches/ at the corners and
mismatch samples of signoff/gleq.limits.toml and signoff/gleq_core.limits.toml (the project's copies of the
locked rows), checks the drawn core (DRC, LVS, extraction) and judges each figure. Only SIGNOFF PASS on its last
line is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending, with its reason.

## Layout of the project

| path | what |
|---|---|
| cells/ | one block a file (gleq_bias, gleq_stage1, gleq_ea_p, gleq_ea_n, gleq_core, gleq_cp, gleq_buf, gleq_lsu) and the levels gleq_half, gleq |
| benches/ | ngspice decks: idle, settle, thd, reach, settle_late (co-simulated, through driver.inc); pm, pm_range, loop (AC on one half, through half_ac.inc); buf, peak, core (blocks) |
| rtl/ | gleq_pd.sv (one half's phase detector) and gleq_pd_pair.sv (both halves, one vector, for d_cosim) |
| layout/ | gleq_core.py draws the core from the kit's PCells (`make layout`); plot.py renders a GDS to PNG |
| gleq/sizing/ | gm/ID and inverter-delay sweeps through ngspice (`make tables`), and the look-up used when sizing |
| gleq/measure/ | THD and settling from what the decks write; tests in tests/ |
| gleq/plots/ | the THD spectrum plot |
| signoff/ | gleq.toml and gleq_core.toml (configurations), their .limits.toml (locked rows), pending (what is open) |
| doc/ | design_review.rst (the review's findings, each with its run and status), failures.md (each design failure: symptom, cause, fix), gleq_core.md (the drawn core), plots |
| tests/ | pytest of the measurements; cases/ (inputs the project wrote), faults/ (planted faults, patches that `signoff run` applies to a copy) |

### Choices worth knowing

- The benches' 2 MHz clock is a digital source (d_osc) that feeds the co-simulated detector alone: a clock on an
  analog node held every time step to about 35 ns, and the detector's output delay (100 ns) must exceed the
  largest time step, or d_cosim cuts steps back until ngspice stops (doc/failures.md).
- Phase margins come from AC runs of one half (benches/half_ac.inc) with the detector's outputs held and HOLD set
  by a search for the wanted Iq. The whole driver's operating point does not converge in .op, since Iq depends
  exponentially on HOLD through the co-simulated loop; one half without the detector converges (at ss_cold
  through ngspice's transient fallback).
- The sizing look-up is a short numpy interpolation over the swept tables (gleq/sizing/lookup.py), not pygmid:
  the tables come from the kit's own PSP models through the same ngspice as the benches, and a 2-D interpolation
  in gm/ID and L is all the sizing needs.
