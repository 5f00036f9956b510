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
signoff/gleq.toml` (benches named in the last column); the model's from its bench in the same run.

| parameter | conditions | min | typ (tt) | max | unit | level | bench |
|---|---|---|---|---|---|---|---|
FIGURES

## Power-up, reset, EN and ACQ

At power-up RST_N is held low. While it is low, each phase detector holds PRESET high, and the charge pump
holds the hold capacitor at the level of a replica of the follower, where VCORR equals VAG within 2 mV. The
output stage then runs open-loop at the Iq that the error amplifiers' offsets leave; over the mismatch samples
that is 0.09 to 6 mA at tt, and each error amplifier's minimum-current clamp keeps its output device at 50 uA or
more. RST_N is released synchronously: PRESET falls on the third rising clock edge after RST_N rises.

With ACQ high, acquisition starts with fast steps (8 mV at HOLD, about 20% of Iq each), one decision every
1.5 us plus the pulse. At each reversal the step halves, by pulse length, to 4, 2 and 1 mV and then the fine
step of 0.5 mV. The detector takes the fine step at the latest 130 us after reset, whatever the state. A
decision is made only on comparator states sampled at least 1.5 us after the last pulse ended. Once settled,
the loop rests between the two comparators' thresholds, a window of about 2.5% of Iq, and steps by one fine
step when Iq leaves it. With ACQ low the detector starts with the fine step; this suits a restart from a
known state.

EN low freezes the charge pumps: no new pulse starts, and HOLD droops by its leakage. EN is meant for tests.

## Application notes

- Gain. The gain of each half is set by the ratio of two rsil resistors from one unit, 27 to 19 units
  (Rf 27 x 70 um, Rin 19 x 70 um, 2 um wide), for -1.42. The gain tracks that ratio over process and temperature.
- Load. The bridge goes between OUTP and OUTN; each output may see up to 100 pF to VSS. The phase margin is
  lowest without a resistive load (common mode) and with 250 ohm from each output to the bridge's midpoint
  (differential mode); both are listed below. The output stage gives 17 mA or more with 0.8 V of headroom.
- Supply power. The supply power in the table excludes the load current. IREF is counted in it.
- Supply sequencing. VDDD may come up after VDD: while VDDD is absent, the level shifters hold PRESET asserted
  and UP, DN and FAST off, so HOLD stays at its preset. Release RST_N once VDDD and CLK are present. A VDDD that
  rises 20 us after VDD, with reset released once it is up, settles Iq in 8.1 us at ss_cold and 3.465 V.
- VAG. VAG feeds stage 1's positive input and the error amplifiers; drive it from 10 ohm or less. The load
  returns to OUTN, not to VAG.
- Noise. ngspice has no periodic noise analysis and its devices are silent in transient, so the output noise
  given here is an estimate from .noise runs of the signal path's blocks, without the clocked loop's
  contribution. The loop's own limit cycle of one fine step modulates Iq, not the signal.

## Curves

CURVES

## Limits not met

PENDING
