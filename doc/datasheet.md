# GLEQ class-AB bridge driver

GLEQ drives an AC-excited resistive sensor bridge with 3 Vpp differential into 500 ohm and 100 pF on each
output, at 10 kHz and better than -60 dBc THD. It is built on IHP SG13G2 sg13_hv MOS for a 3.135 to 3.465 V
analog supply, a 1.08 to 1.32 V logic supply and -40 to 105 C. Two identical halves drive the bridge in
opposite phase. Each half is an inverting amplifier of gain -1.42 about the analog ground VAG, with a
two-stage Miller first stage, two five-transistor error amplifiers and a common-source class-AB output stage.

The output stage's quiescent current is held at 200 uA by cross-over detection. Sense devices carry 1/20 of
each output device's current into two current comparators with 10 uA references. A phase detector in logic
samples both comparators at 2 MHz and steps a charge pump onto a 10 pF hold capacitor: UP when both currents are
below their references (a gap), DN when both are above (an overlap), nothing when they straddle. A PMOS
follower and an rppd attenuator of 1/31 turn the hold voltage into the offset of the NMOS-side error amplifier,
which moves both output devices' gates together. The error amplifiers therefore run at full gain without
quiescent drift.

## Block diagram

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
   sense N -> cmp_n --+--> [ gleq_pd_pair: both halves' phase detectors, 2 MHz, VDDD ] --> lsu ----------+
   IREF (10 uA) -> bias -> every tail, the comparators' references, cp, buf (both halves)
```

The half shown drives OUTP from INP; the other drives OUTN from INN. The output stage with its sense devices
and both comparators is the drawn block gleq_core (doc/gleq_core.md); the phase detector gleq_pd_pair is
synthesised and routed with sg13g2_stdcell.

## Pins

| pin | direction | domain | levels | function |
|---|---|---|---|---|
| VDD | supply | analog | 3.135 to 3.465 V | supply of every analog block |
| VSS | supply | analog | 0 V | ground and substrate |
| VDDO_A, VDDO_B | supply | analog | VDD | sources of each half's PMOS output device and its sense device; joined to VDD |
| VSSO_A, VSSO_B | supply | analog | VSS | sources of each half's NMOS output device and its sense device; joined to VSS |
| VDDD | supply | logic | 1.08 to 1.32 V | phase detectors, comparator output inverters, level shifters' low side |
| VAG | input | analog | VDD/2 | analog ground, from a source of 10 ohm or less |
| IREF | input | analog | 10 uA into the pin | reference current, sunk by a diode-connected NMOS |
| INP, INN | input | analog | VAG +/- 0.75 V peak | signal inputs, 2.113 Vpp differential for 3 Vpp at the outputs |
| OUTP, OUTN | output | analog | VAG +/- 0.75 V peak | bridge drive, 500 ohm between them, up to 100 pF each to VSS |
| CLK | input | logic | VDDD CMOS | 2 MHz sampling clock of the phase detectors |
| RST_N | input | logic | VDDD CMOS | asynchronous reset, low active; holds the hold capacitors at their preset |
| EN | input | logic | VDDD CMOS | high: the quiescent-current loop runs; low: the charge pumps are frozen |
| ACQ | input | logic | VDDD CMOS | high: acquisition with fast steps after reset; low: fine steps only |

The comparator outputs (CMPP_A/B, CMPN_A/B) and the detector outputs (UP, DN, FAST, PRESET, each half) are
internal nets between the analog part and gleq_pd_pair. They are brought out on the analog top cell `gleq`
because the detector is a separate digital block.

## Electrical characteristics

VDD 3.135 to 3.465 V, VDDD 1.08 to 1.32 V, -40 to 105 C, 500 ohm between OUTP and OUTN and 100 pF from each to
VSS, IREF 10 uA, CLK 2 MHz, ACQ and EN high unless stated. Min and max are taken over the four sign-off
corners (tt: 3.3 V, 27 C; ss_hot: ss, 3.135 V, 105 C; ss_cold: ss, 3.135 V, -40 C; ff_cold: ff, 3.465 V,
-40 C; passives wcs at ss and bcs at ff) or, where stated, over 30 mismatch samples at tt. The level says whether
a figure comes from the model, the schematic or the extracted core (gleq_core drawn and extracted in both
halves, every other block from its schematic). Transistor figures come from one run of `signoff run
signoff/gleq.toml` (.ci/run on a clean clone of 95c40a0; benches named in the last column); the model's at tt
from its bench in the same run.

| parameter | conditions | min | typ (tt) | max | unit | level | bench |
|---|---|---|---|---|---|---|---|
| Iq, quiescent current of each output stage | loop settled, 90 to 110 us after reset | 200.1 | 200.1 | 202.9 | uA | extracted | idle |
| Iq over mismatch | 30 samples at tt | 191.3 | | 212.8 | uA | extracted | idle |
| Iq, open loop at the preset | reset held, 8 to 10 us | 225.4 | 250.4 | 305.5 | uA | extracted | idle |
| Iq, open loop over mismatch | 30 samples at tt | 77.8 | | 4,064 | uA | extracted | idle |
| THD | 10 kHz, 3 Vpp differential, the second period after the preset | -81.2 | -76.6 | -70.9 | dBc | extracted | thd |
| THD | 10 kHz, 3 Vpp differential | -82.3 | -77.7 | -72.3 | dBc | model | model |
| THD | 60 kHz, 3 Vpp differential | -62.6 | -57.5 | -51.4 | dBc | model | model records |
| Gain, OUTP - OUTN over INP - INN | 10 kHz, 3 Vpp | 1.4212 | 1.4212 | 1.4212 | V/V | extracted | thd |
| Phase margin, each half | 250 ohm to the bridge's midpoint (differential mode); the four corners, and tt and ff at 105 C, 3.135 and 3.465 V | 61.0 | 74.7 | 88.0 | deg | extracted | pm |
| Phase margin, each half | no resistive load (common mode); the same corners | 74.6 | 88.5 | 99.6 | deg | extracted | pm |
| Unity-gain frequency of the main loop | 250 ohm; no load; the same corners | 0.56; 0.80 | 0.83; 1.20 | 1.22; 1.77 | MHz | extracted | pm |
| Loop gain at 10 kHz | 250 ohm | 37.3 | 40.2 | 43.0 | dB | model | model |
| Gain margin | HOLD at its preset, 0.06 V below and 0.3 V either side; both loads | 14.9 | 22.1 | | dB | extracted | loop |
| Phase margin, Iq held low and at 10 Iq | HOLD 0.3 V below its preset (Iq 92.6 to 94.9 uA), and 2 mA; both loads; tt and ss_hot | 75.1 | 75.1 | 142.4 | deg | extracted | pm_range |
| Settling of Iq to within 5% | after a 10 us supply ramp, reset released 2 us after it | 16.7 | 17.2 | 26.3 | us | extracted | settle |
| Settling of Iq to within 5% | HOLD started 0.3 V above or below its preset, tt and ss_hot | | 127.2 | 168.5 | us | extracted | reach |
| Settling of Iq to within 5% | VDDD 20 us after VDD, ss_cold, 3.465 V | | 8.0 | | us | extracted | settle_late |
| Iq drift with EN low | HOLD floating 0.3 V above or below the replica's level, ff, 105 C | | | 0.011 | %/ms | schematic | droop |
| Differential output offset | 30 samples at tt, untrimmed | -3.7 | | 5.0 | mV | extracted | idle |
| Differential output offset, 3 sigma | from device areas | 5.0 | 5.1 | 5.2 | mV | model | model |
| Supply power, quiescent | load current excluded, IREF included | 2.24 | 2.34 | 2.47 | mW | extracted | idle |
| Output current | output 0.8 V from its rail, gates at the amplifiers' ends; ss_hot and ss_cold | 17.8 | | 58.6 | mA | extracted | peak |
| Comparator trip, P and N | output-stage current at which each comparator turns over | 197.6 | | 202.6 | uA | extracted | core (gleq_core.toml) |
| VCORR less VAG | HOLD at its preset | -0.026 | -0.013 | 0.008 | mV | schematic | buf |
| Attenuation HOLD to VCORR, 1/k | 10 kHz | 31.06 | 31.41 | 31.47 | | schematic | buf |
| Noise at VCORR | 10 kHz, .noise | | 18.8 | | nV/rtHz | schematic | buf |
| Output noise, differential | 10 kHz, .noise of the signal path and buffer (estimate) | 59.9 | 76.3 | 96.3 | nV/rtHz | model | model |
| Output noise, differential | 100 Hz to 100 kHz (estimate) | 18.3 | 23.6 | 30.3 | uV rms | model | model |
| Phase margin, dump buffer of the charge pump | unity feedback on 0.5 pF, HOLD 0.2 V to VAG | 88.0 | 88.5 | 88.8 | deg | schematic | dump_loop |
| Phase margin, comparators' clamp loops | each output device at 0 to 3 times the target | 51.2 | 54.4 | 56.6 | deg | schematic | clamp_loop |
| Overshoot of the comparators' gain nodes | output current stepped from half to twice the target and back | 4.8 | 5.5 | 5.6 | % | extracted | core_step (gleq_core.toml) |
| Phase margin, error amplifiers' minimum-current loops | clamp carrying its output device | 67.2 | 72.4 | 79.2 | deg | schematic | minimum_loop |
| Phase detector setup slack | slow and fast Liberty corners, 5% derate, 2 MHz | | 98.5 | | ns | routed | flow |
| Phase detector hold slack | slow and fast Liberty corners, 5% derate | | 0.093 | | ns | routed | flow |
| Area, gleq_core | one half's output stage and comparators, drawn | | 8,503 | | um2 | layout | gleq_core.toml |
| Area, gleq_pd_pair | both phase detectors, 274 cells, in a 160 um square die | | 4,928 | | um2 | routed | flow |

Min and max of the model rows are over the four corners from `make model-records` on 95c40a0, whose model runs
are `signoff sim signoff/gleq.toml model --corner C`; the typical figure at tt is also the model bench's in the
whole run. pm_range is asked at tt and ss_hot only.

## Power-up, reset, EN and ACQ

At power-up RST_N is held low until VDD is within its range and VDDD and CLK are present. While it is low, each
phase detector holds PRESET high, and the charge pump holds the hold capacitor at the level of a replica of the
follower, where VCORR equals VAG within 2 mV. The output stage then runs open-loop at the Iq that the error
amplifiers' offsets leave: 89.9 uA to 5.94 mA over the mismatch samples at tt, where the error amplifiers'
minimum-current clamps keep it from falling further. RST_N is asserted asynchronously and released
synchronously: PRESET falls on the third rising clock edge after RST_N rises.

With ACQ high, acquisition starts with fast steps of 8 mV at HOLD, one decision every 1.5 us plus the pulse. At each reversal the step halves, by pulse length, to 4, 2 and 1 mV and then the fine
step of 0.5 mV. The detector takes the fine step at the latest 130 us after reset, whatever the state. A
decision is made only on comparator states sampled at least 1.5 us after the last pulse ended. Once settled,
the loop rests between the two comparators' thresholds, a window of about 2.5% of Iq, and steps by one fine
step when Iq leaves it. With ACQ low the detector starts with the fine step; this suits a restart from a
known state.

EN and ACQ may change at any time. Both pass one two-flop synchroniser, shared by the two detectors and cleared
while RST_N is low, and only the synchronised copies reach the detectors' state, so EN and ACQ act two clocks
(1 us) after they change. UP, DN and FAST are registered outputs that can be high only while a pulse runs. EN low
takes effect at a pulse boundary: a pulse already running finishes (at most 8 clocks, 4 us), and no new pulse
starts while the synchronised EN is low. ACQ is read once, as PRESET falls after reset.

With EN low HOLD droops by the leakage of the pump's and the preset's switches. The droop bench floats the hold
path of gleq_cp and gleq_buf from 0.3 V above and below the replica's level at ff and 105 C, the leakiest
crossing, and converts HOLD's drift into Iq with that corner's sensitivity d ln(Iq)/d HOLD. EN is meant for
tests and for short freezes.

## Application notes

- Gain. The gain of each half is set by the ratio of two rsil resistors from one unit, 27 to 19 units
  (Rf 27 x 70 um, Rin 19 x 70 um, 2 um wide), for -1.42. The gain tracks that ratio over process and temperature.
- Load. The bridge goes between OUTP and OUTN; each output may see up to 100 pF to VSS. The phase margin is
  lowest without a resistive load (common mode) and with 250 ohm from each output to the bridge's midpoint
  (differential mode); both are listed below. The output stage gives 17 mA or more with 0.8 V of headroom.
- Supply power. The supply power in the table excludes the load current. IREF is counted in it.
- Supply sequencing. VDDD may come up after VDD: while VDDD is absent, the level shifters hold PRESET asserted
  and UP, DN and FAST off, so HOLD stays at its preset. Release RST_N once VDD is within its range and VDDD and
  CLK are present. A release while VDD is still rising fails the 200 us settling: with a 200 us VDD ramp at
  ss_cold, Iq is left on the minimum-current clamps. A VDDD that rises 20 us after VDD, with reset released once
  it is up, settles Iq in 8.1 us at ss_cold and 3.465 V.
- VAG. VAG feeds stage 1's positive input and the error amplifiers; drive it from 10 ohm or less. The load
  returns to OUTN, not to VAG.
- Noise. ngspice has no periodic noise analysis and its devices are silent in transient, so the output noise
  given here is an estimate from .noise runs of the signal path's blocks, without the clocked loop's
  contribution. The loop's own limit cycle of one fine step modulates Iq, not the signal.

## Curves

Each curve names the run that made it. The transistor curves are drawn by `make plots` (gleq/plots/) from the
folders of one whole run of `signoff run signoff/gleq.toml` (.ci/run on a clean clone of 95c40a0), the extracted
core in both halves.

THD against frequency and amplitude, model, tt (`make model-records`; ss_hot, ss_cold and ff_cold in
doc/model_thd_ss_hot.png, model_thd_ss_cold.png and model_thd_ff_cold.png, with their CSV). THD rises by about
25 dB a decade above 10 kHz as the main loop's gain falls, and crosses -60 dBc near 51 kHz at tt and 30 kHz at
ss_hot (interpolated between the records' points); at ss_cold and ff_cold it stays below -60 dBc up to 60 kHz. The black square is the transistors' figure of the same model run.

![model THD at tt](model_thd_tt.png)

THD spectrum at tt, transistors (thd bench).

![THD spectrum](thd_spectrum_tt.png)

Iq of half A after power-up at each corner, transistors (settle bench). The supplies ramp in 10 us and reset is
released at 12 us; before that the output stage runs open-loop at its preset.

![Iq after power-up](iq_startup.png)

Loop gain and phase of one half's main loop with the 250 ohm half-load at each corner and at ff with bcs passives,
105 C and 3.135 V, where the margin is least, transistors (pm bench, AC at the target Iq).

![loop gain](loop_gain.png)

Iq of each half and the differential offset over the 30 mismatch samples at tt, transistors (idle bench).

![mismatch](mismatch_histograms.png)

Time to within 5% and final Iq over 1,000 power-ups of the quiescent-current loop with seeded offsets and
thresholds, model at tt (`make model-records`): none failed to converge.

![power-ups](model_powerup.png)

Layout of gleq_core (doc/gleq_core.md) and the routed gleq_pd_pair (flow/run.sh).

![gleq_core](gleq_core_layout.png)

![gleq_pd_pair](gleq_pd_pair_routed.png)

## Limits not met

None of the specification's limits. signoff/pending lists only CI's CPU budget against an earlier tree, a
figure of the project's own, which has not been measured side by side.
