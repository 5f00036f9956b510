# gleq_core, the drawn core

gleq_core is the part of one GLEQ half that is drawn: the common-source output stage MP and MN, their sense
devices MPS and MNS at 1/20, and both current comparators. The layout is made by layout/gleq_core.py from the
kit's device PCells (KLayout's SG13_dev library), placed and wired with gdstk; `make layout` writes
build/gds/gleq_core.gds. The schematic it is checked against is cells/gleq_core.spice, and its sign-off
configuration is signoff/gleq_core.toml (kind analog), which includes the locked row iq_trip.

![layout of gleq_core](gleq_core_layout.png)

## Ports

| port | what |
|---|---|
| gp, gn | gates of MP and MPS, of MN and MNS (metal 2 at the left edge) |
| out | the output, the drains of MP and MN (metal-3 bus between the arrays) |
| vag | analog ground: sources of the two cascode replicas |
| nb, pb | bias from gleq_bias: the comparators' 10 uA references and loads |
| cmpp, cmpn | comparator outputs at VDDD levels, high while the sensed current exceeds its threshold |
| vddo, vsso | sources of MP and MPS (and MP's n-well), of MN and MNS; the benches read Iq here |
| vdd, vddd, vss | comparator supply, output-inverter supply, and the substrate, tapped by vss alone |

## Floorplan

The output stage sits at the bottom: the MN array, the out bus, the MP array, with the vsso and vddo buses
outside them. Each array is a row of single-orientation fingers: a dummy, ten fingers, the sense finger, ten
fingers and a dummy, so that the sense finger lies on the centroid of its output device. MP's fingers are
30 um by 0.4 um, MN's 20 um by 1 um, at a uniform strip pitch across the row. Every strip carries a metal-2
strap over its whole length. MP's sources meet vddo above the array and its drains meet out below, while MN's
drains meet out above and its sources vsso below, each array in its own half of the out bus. The dummies
have gate, source and drain on vddo or vsso. MN lies in a vss ptap ring and MP in an n-well with a vddo ntap
ring. The sense drains leave through metal 4.

The P comparator lies above the output stage and the N comparator above it. Each has a row of NMOS in a vss
ptap ring and a row of PMOS in an n-well with a vdd ntap ring, and its output inverter's PMOS in a separate
vddd well. The input cascode is drawn as five fingers of its replica's width, with the replica between them
(cascode, cascode, replica, cascode, cascode, cascode) and a dummy at each end. The zero resistor (rppd,
36 um) and the two MIM capacitors (cap_cmim) of each comparator lie above its rows, at their left end. Gates leave their rows
on one side and sources and drains on the other, by metal-2 stubs to metal-3 tracks, one track per net in
each channel; metal-4 columns join a net's tracks in different channels.

## Sign-off

`signoff run signoff/gleq_core.toml` gives SIGNOFF PASS: the kit's KLayout deck (main and extra rules) finds
no violation, LVS (netgen) matches the circuits uniquely with 49 devices and 26 nets on each side, and the
extraction adds 207 capacitors, 572.6 fF of wiring in all (summed from the extracted netlist). The cell is
42.2 um by 201.5 um (8,503 um2).

iq_trip is the output-stage current at which each comparator turns over: 160 to 240 uA at every corner, on
the extracted netlist. benches/core.sp finds the gate voltage of 200 uA in each device with the other device
off, then sweeps the gate 40 mV either side of it at 2 mV/us, up and back, and takes the mean of the two
crossings of the comparator's output, so that the comparator's delay cancels. The current is
read at the vddo or vsso pin, less the sense device's 1/21 share. Halving the sweep rate moves the result by
0.04 uA.

| corner | P comparator, extracted | P, schematic | N comparator, extracted | N, schematic |
|---|---|---|---|---|
| tt (3.3 V, 27 C) | 197.98 uA | 198.05 uA | 202.37 uA | 202.34 uA |
| ss_hot (3.135 V, 105 C) | 198.46 uA | 198.49 uA | 202.61 uA | 202.58 uA |
| ss_cold (3.135 V, -40 C) | 198.18 uA | 198.17 uA | 202.23 uA | 202.20 uA |
| ff_cold (3.465 V, -40 C) | 197.61 uA | 197.72 uA | 202.09 uA | 202.08 uA |

Extracted: `signoff run signoff/gleq_core.toml`; schematic: `signoff sim signoff/gleq_core.toml core
--schematic`, each at the four corners.

The two thresholds are 2.5% apart by design (9.875 uA and 10.125 uA references), which leaves the quiescent
loop a window to rest in. The comparators have no hysteresis: the switched hysteresis current that the first
drawing had was taken out, since its sub-nanosecond steering edges stopped co-simulated runs (doc/failures.md).
The two crossings lie 2.1 to 2.6 uA of output current apart on the schematic at the sweep rate used
(iq_gap_ua), which is the comparator's delay at 2 mV/us.

Over 30 fixed-seed mismatch samples at tt on the extracted netlist (`signoff sim signoff/gleq_core.toml core
--corner tt --samples 30`, not a locked row), the P trip has a mean of 198.4 uA and a sigma of 3.0% (184.2 to
208.2 uA), the N trip 203.4 uA and 2.1% (192.3 to 209.9 uA). Each includes the sense mirror and the reference
against the bias diode. Their 3 sigma (9.1% and 6.3%) stands against the plan's 6% for the sense mirror and 6%
for the threshold, 8.5% together, so the P side is over its share; 30 samples estimate a sigma to about 13%.

The comparators' clamp loops (the gain stage's output py or ny back to the sense node through the clamp devices)
are measured twice. Their loop gain by AC needs a break, which only the schematic allows, since the extracted
netlist is flat: the clamp_loop bench of gleq.toml opens the schematic at the clamps' gates and gives 51.24 to
56.56 deg over the four corners with each output device at none, half, twice and three times the target current
(row pm_cmp_clamp, at least the 50 deg that the cell's comments claim). On the extracted netlist, benches/core_step.sp
steps the output devices' current from half the target to twice it and back through the error amplifiers'
output impedance: py and ny overshoot by 4.81 to 5.57% and settle to 1% in 135 to 172 ns (row clamp_step, at
most the 18% of a two-pole loop with 50 deg; `signoff sim signoff/gleq_core.toml core_step` at the four
corners). Above three times the target, the P comparator's clamp leaves its range (py near 0.1 V) and the loop
gain falls below one; the comparator still reads correctly there.

A planted fault, tests/faults/sense_extra_finger.patch, draws MPS with two fingers; LVS reports its width as
60 um against 30 um in the schematic, and signoff counts the fault as caught.
