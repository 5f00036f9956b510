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
`signoff run signoff/gleq.toml` as .ci/run calls it on a clean clone (its items in build/signoff/gleq/), and
`signoff run signoff/gleq_core.toml` for the core. signoff's own tables (spec/table.md, values.csv) label the
rows of gleq.toml "on the schematic", since every block but the core is simulated from its schematic; the core in
those runs is its extracted netlist.

RESULTS

### CI's budget

BUDGET

## Known problems

KNOWN

## Set-up and use

On a fresh machine with ngspice, Verilator, Icarus Verilog, OpenROAD-flow-scripts at $FLOW_HOME (default
/opt/orfs/flow) with OpenROAD, Yosys and KLayout, the IHP SG13G2 kit under $PDK_ROOT and `signoff` installed, two
commands do all the set-up:

    make driver     # the main job: the whole driver at typical; idle and THD figures, spectrum to build/
    make test       # what CI runs: pytest, then `signoff run` on each configuration in signoff/

and, while designing or outside CI:

    make layout         # the drawn core, build/gds/gleq_core.gds
    make logic          # the phase detector's Verilator bench and Icarus reset test, into build/logic/
    make flow           # the phase detectors through the OpenROAD flow and the kit's DRC, into build/flow/
    make model-records  # model THD over frequency and amplitude at each corner, 1,000 power-ups, into doc/
    make plots          # the datasheet's transistor curves, from the folders of the last `make signoff`
    make crossings      # idle with transistors and passives at opposite corners, into build/crossings/

`.ci/run` checks that those tools are installed, installs the Python packages (requirements.txt, pinned),
builds the tables and the co-simulation library, runs `make test`, prints signoff/pending and its own wall time.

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
| benches/ | ngspice decks: idle, settle, thd, reach, settle_late (co-simulated, through driver.inc); pm, pm_range, loop (AC on one half, through half_ac.inc); buf, peak, core (blocks); logic/ (the phase detector's Verilator bench with its reference model and rule checker, its Icarus reset test, and run.sh) |
| rtl/ | gleq_pd.sv (one half's phase detector) and gleq_pd_pair.sv (both halves, one vector, for d_cosim and the flow) |
| flow/ | the OpenROAD flow of gleq_pd_pair: config.mk, constraint.sdc, its Tcl hooks, and run.sh, which runs it and the kit's DRC |
| layout/ | gleq_core.py draws the core from the kit's PCells (`make layout`); plot.py renders a GDS to PNG |
| gleq/model/ | the model (doc/model.md): block decks, output stage, loops, offset, noise; the model bench and its records |
| gleq/sizing/ | gm/ID and inverter-delay sweeps through ngspice (`make tables`), and the look-up used when sizing |
| gleq/measure/ | THD and settling from what the decks write |
| gleq/plots/ | the THD spectrum and the datasheet's transistor curves |
| signoff/ | gleq.toml and gleq_core.toml (configurations), their .limits.toml (locked rows), pending (what is open) |
| doc/ | datasheet.md, model.md, gleq_core.md (the drawn core), design_review.rst (the review's findings, each with its run and status), failures.md (each design failure: symptom, cause, fix), the plots and the model's records |
| tests/ | pytest of the measurements and the model; cases/ (inputs the project wrote), faults/ (planted faults, patches that `signoff run` applies to a copy) |

### Choices worth knowing

- The benches' 2 MHz clock is a digital source (d_osc) that feeds the co-simulated detector alone: a clock on an
  analog node held every time step to about 35 ns, and the detector's output delay (100 ns) must exceed the
  largest time step, or d_cosim cuts steps back until ngspice stops (doc/failures.md).
- Phase margins come from AC runs of one half (benches/half_ac.inc) with the detector's outputs held and HOLD set
  by a search for the wanted Iq. The whole driver's operating point does not converge in .op, since Iq depends
  exponentially on HOLD through the co-simulated loop; one half without the detector converges (at ss_cold
  through ngspice's transient fallback).
- The model's distortion takes the local loop's error from a transient block run of the half at 0.75 V peak
  (3 Vpp differential) and divides it by the main loop's |1 + T| at each harmonic; the output stage's own
  harmonics over |1 + T| alone miss the transistors by 26 dB (doc/model.md).
- EN and ACQ reach the detector's state registers without a synchroniser; the flow times them as static inputs
  launched by the clock, so they must stay still while the detector runs (doc/datasheet.md).
- The sizing look-up is a short numpy interpolation over the swept tables (gleq/sizing/lookup.py), not pygmid:
  the tables come from the kit's own PSP models through the same ngspice as the benches, and a 2-D interpolation
  in gm/ID and L is all the sizing needs.
