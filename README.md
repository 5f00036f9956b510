# GLEQ

GLEQ is a pseudo-differential class-AB excitation driver for an AC-excited resistive sensor bridge, on IHP
SG13G2 sg13_hv MOS: 3 Vpp differential into 500 ohm with 100 pF on each output at -60 dBc THD (10 kHz),
from 3.135 to 3.465 V and -40 to 105 C. Each half is an inverting amplifier of gain -1.42 about an analog
ground, with rsil feedback resistors, a two-stage Miller first stage, two five-transistor error amplifiers and a
common-source output stage. The output stage's quiescent current is held at 200 uA by cross-over detection:
sense mirrors at 1/20, two current comparators against 10 uA, a phase detector in logic sampled at 2 MHz, a
charge pump onto a 10 pF hold capacitor, and a PMOS follower with an rppd attenuator that turns the hold
voltage into the offset of the NMOS-side error amplifier.

This milestone is the whole driver at the typical corner on the schematic: every analog block as first-cut
transistors, the phase detector co-simulated in ngspice through d_cosim. Corners, the drawn core, the model and
the logic's own benches and flow come later; signoff/pending lists what is open.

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

Schematic netlists (cells/*.spice, levels cells/gleq_half.spice and cells/gleq.spice), IHP SG13G2 models,
ngspice with the phase detector co-simulated. Each figure is printed by the bench named, with the command shown.

Typical corner (tt: 3.3 V, 27 C, VDDD 1.2 V), made by
`signoff sim signoff/gleq.toml idle thd settle pm reach --corner tt --samples 0`:

| row (limit) | figure at tt | bench |
|---|---|---|
| iq, Iq of each output stage (160 to 240 uA) | 199.32 uA, both halves | idle |
| iq_open_mc, open-loop Iq beside it (printed only) | 269.5 uA, both halves | idle |
| power (at most 6 mW) | 2.125 mW | idle |
| hold_v, each half's settled HOLD | 0.897 V | idle |
| thd, 10 kHz, 3 Vpp differential (at most -60 dBc; stretch -70) | -79.75 dBc | thd |
| gain_tt (1.4058 to 1.4342) and gain (1.3916 to 1.4484) | 1.42091 | thd |
| pm, each half with its load (at least 55 deg) | 64.6 to 71.5 deg (500 ohm load: 67.2, 64.6; without: 71.0, 71.5) | pm |
| ugf_mhz, unity-gain frequency of the loop | 1.00 to 1.22 MHz | pm |
| iq_op_ua, Iq where the loop gain is measured | 200.03 uA (idle part of the same run: 200.03 uA) | pm |
| settle, Iq within 5% after the supply ramp (at most 200 us) | 16.99 us; ripple 0.00% | settle |
| reach, from HOLD 0.3 V above and below its preset (project row, at most 200 us) | 134.95 us; final Iq 199.28 to 201.48 uA | reach |

Every corner and the 30-sample mismatch run, made by `signoff run signoff/gleq.toml` (what CI runs):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| iq (uA), both halves | 199.32 | 203.31 | 202.03 | run stops at 30.3 us |
| open-loop Iq at the preset (uA) | 269.5 | 336.2 | 319.5 | 229.9 |
| hold_v (V) | 0.897 | 0.854 | 0.700 | run stops |
| thd (dBc) | -79.75 | -74.07 | run stops at 72.3 us | -84.43 |
| gain | 1.42091 | 1.42090 | run stops | 1.42093 |
| pm, worst of the four (deg) | 64.60 | 64.54 | 75.66 | 66.10 |
| ugf_mhz | 1.22 | 0.86 | 1.53 | 1.75 |
| iq_op_ua (uA) | 200.03 | 202.85 | 202.25 | 200.46 |
| settle (us) | 16.99 | 19.16 | run stops at 63.3 us | run stops at 9.4 us |
| reach (us); final Iq (uA) | 134.95; 199.3 to 201.5 | 176.39; 199.5 to 201.9 | not asked | not asked |

Mismatch, 30 fixed-seed samples at tt (idle): 7 runs stop (samples 9, 12, 18, 25, 26, 27, 30); the 23 that ran
give Iq 188.2 to 220.3 uA (rows iq_mc, 160 to 240), offset -3.79 to 4.65 mV (offset_mc, +/-20 mV) and an
open-loop Iq of 0.095 uA to 2.87 mA. "Run stops" is ngspice ending the run with "timestep too small" (see Known
problems); such a row has no figure and stands in signoff/pending.

### Peak current, the loop's range and the logic supply

These project rows come from the design review's R10 to R12, each from one command:

| row (limit) | figure | command |
|---|---|---|
| peak, current that MP sources and MN sinks with the output 0.8 V from its rail (at least 3.3 mA; 3.11 mA is needed) | ss_hot 17.77 mA (MP) and 19.79 mA (MN) with the gates at the error amplifiers' budgeted limits, 28.59 and 28.86 mA driven by the amplifiers; ss_cold 19.33, 30.88, 38.11 and 58.67 mA | `signoff sim signoff/gleq.toml peak --corner ss_hot,ss_cold --samples 0` |
| pm_range, phase margin at Iq/10 (half A) and 10 Iq (half B), with the load and without it (at least 55 deg) | tt: 43.27 and 21.15 deg at 20.0 uA, 75.78 and 74.24 deg at 1978.5 uA; ss_hot: 43.22 and 24.30 deg at 20.0 uA, 73.27 and 71.66 deg at 1934.3 uA: missed at Iq/10 | `signoff sim signoff/gleq.toml pm_range --corner tt --samples 0` (and `--corner ss_hot`) |
| settle_late, VDDD ramped 20 us after VDD at ss_cold with VDD 3.465 V and VDDD 1.08 V (at most 200 us; HOLD within 5 mV of its preset until reset ends; final Iq 160 to 240 uA) | 5.31 us; 0.03 mV; 201.34 uA | `signoff sim signoff/gleq.toml settle_late --corner ss_cold --at vdd=3.465 --samples 0` |

In pm_range a bench servo draws each HOLD to its target Iq until 80 us and then lets go, with the detectors
stopped (EN = 0) throughout; the pm bench's injection windows follow, 60 us earlier. settle_late feeds the level
shifters from the kit's sg13g2_buf_1 on VDDD behind the 2 kohm drivers, so that the detector's outputs fall
with VDDD as standard cells' would.

### Crossings

Each crossing was run once on the idle bench, outside CI. The mixed process and passive corners, which the
sign-off corners can't combine, run as an own deck on the kit's corner libraries (`make crossings`, figures in
build/crossings/).

| crossing | command | iq (uA) | hold_v (V) | vos (mV) | p_mw | result |
|---|---|---|---|---|---|---|
| ff, 105 C, 3.135 V, bcs passives | `signoff sim signoff/gleq.toml idle --corner ff_cold --at temp=105 --at vdd=3.135 --samples 0` | 202.15 | 0.956 | 0.00 | 2.044 | met |
| ss, 105 C, 3.135 V, bcs passives | `make crossings` (ss_bcs_105_3.135_1.08) | 199.01 | 0.853 | 0.00 | 2.016 | met |
| ff, -40 C, 3.465 V, wcs passives | `make crossings` (ff_wcs_-40_3.465_1.32) | run stops at 47.35 us | | | | failed |
| ss, -40 C, VDD 3.465 V, VDDD 1.08 V | `signoff sim signoff/gleq.toml idle --corner ss_cold --at vdd=3.465 --samples 0` | run stops at 41.78 us | | | | failed; settle_late converges there |

The spectrum of the THD run is plotted by `make driver` to build/thd_spectrum_tt.png. docs/thd_spectrum_tt.png
was made by gleq/plots/spectrum.py from the tt run above:
`python -m gleq.plots.spectrum build/signoff/gleq.sim.idle+thd+settle+pm+reach --out docs/thd_spectrum_tt.png`.

![THD spectrum at tt](docs/thd_spectrum_tt.png)

## Known problems

- Co-simulated runs stop now and then with "timestep too small" at a digital event (a detector output edge or
  a comparator edge at the bridges). A run that stops does so again at the same time, and a change anywhere
  in the deck moves or removes its stop. The runs that stop give no figure; their rows stand in
  signoff/pending, and docs/failures.md lists what was tried.
- The open-loop Iq (the preset) spreads from 0.1 uA to 3 mA over mismatch; the loop brings every sample that
  ran to 188 to 221 uA, but at about 1.5 uA the main loop rings, and at Iq/10 its phase margin is 21 deg without
  the load (review R12, row pm_range, open; docs/failures.md has the cause and the proposed mend).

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
