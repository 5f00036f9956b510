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

RESULTS_TABLE

The spectrum of the THD run is plotted by `make driver` to build/thd_spectrum_tt.png; docs/thd_spectrum_tt.png
is a copy of that plot from the run named in the table.

## Set-up and use

On a fresh machine with ngspice, Verilator, the IHP SG13G2 kit under $PDK_ROOT and `signoff` installed:

    make driver     # the main job: the whole driver at typical; idle and THD figures, spectrum to build/
    make test       # what CI runs: pytest, then `signoff run` on each configuration in signoff/, whole

`.ci/run` installs the Python packages (requirements.txt, pinned), builds the tables and the co-simulation
library, runs `make test` and prints signoff/pending.

### signoff

The project needs the `signoff` command (`signoff help`). It runs the benches in benches/ at the corners and
mismatch samples of signoff/gleq.limits.toml (the project's copy of the locked rows) and judges each figure.
Only SIGNOFF PASS on its last line is signed off; SIGNOFF OPEN means that everything that failed stands in
signoff/pending, with its reason.

## Layout of the project

| path | what |
|---|---|
| cells/ | one block a file (gleq_bias, gleq_stage1, gleq_ea_p, gleq_ea_n, gleq_out, gleq_cmp_p, gleq_cmp_n, gleq_cp, gleq_buf, gleq_lsu) and the levels gleq_half, gleq |
| benches/ | ngspice decks: idle, settle, thd, pm, reach; driver.inc holds the sources' impedances and the co-simulated phase detectors |
| rtl/ | gleq_pd.sv (one half's phase detector) and gleq_pd_pair.sv (both halves, one vector, for d_cosim) |
| gleq/sizing/ | gm/ID and inverter-delay sweeps through ngspice (`make tables`), and the look-up used when sizing |
| gleq/measure/ | THD, settling and phase margin from what the decks write; tests in tests/ |
| signoff/ | gleq.toml (configuration), gleq.limits.toml (locked rows), pending (what is open) |
| doc/design_review.rst | the design review's findings; docs/review.md: the test or run that covers each |
| docs/failures.md | each design failure met: symptom, cause, fix |
| tests/faults/ | planted faults, patches applied to a copy by `signoff run` |

### Choices worth knowing

- The bench's 2 MHz clock is a sine through 50 ohm, thresholded by the digital bridge at 30% and 70% of VDDD:
  a trapezoid sets two simulator breakpoints every 125 ns and slows every run.
- The phase margin is measured in the time domain (pm bench, gleq/measure/pm.py): the whole driver's operating
  point does not converge in .op, since Iq depends exponentially on the hold voltage. The pm bench lets the
  loop settle, freezes it (EN = 0), then injects a voltage and a current between each output and its feedback
  resistor (the double injection of Middlebrook), with and without the 500 ohm load.
- The sizing look-up is a short numpy interpolation over the swept tables (gleq/sizing/lookup.py), not pygmid:
  the tables come from the kit's own PSP models through the same ngspice as the benches, and a 2-D interpolation
  in gm/ID and L is all the sizing needs.
