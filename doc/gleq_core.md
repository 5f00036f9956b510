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
| nb, pb | bias from gleq_bias: the comparators' 10 uA references, loads and hysteresis currents |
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

`signoff run signoff/gleq_core.toml -j 2` gives SIGNOFF PASS: the kit's KLayout deck (main and extra rules)
finds no violation, LVS matches 44 devices and 13 ports, and the extraction adds 624.0 fF of wiring. The cell
is 48.4 um by 204.5 um (9,890 um2).

iq_trip is the output-stage current at which each comparator turns over: 160 to 240 uA at every corner, on
the extracted netlist. benches/core.sp finds the gate voltage of 200 uA in each device with the other device
off, then sweeps the gate 40 mV either side of it at 2 mV/us, up and back, and takes the mean of the two
crossings of the comparator's output, so that the hysteresis and the comparator's delay cancel. The current is
read at the vddo or vsso pin, less the sense device's 1/21 share. Halving the sweep rate moves the result by
0.04 uA.

| corner | P comparator, extracted | P, schematic | N comparator, extracted | N, schematic |
|---|---|---|---|---|
| tt (3.3 V, 27 C) | 197.00 uA | 197.06 uA | 201.49 uA | 201.44 uA |
| ss_hot (3.135 V, 105 C) | 197.48 uA | 197.50 uA | 201.62 uA | 201.57 uA |
| ss_cold (3.135 V, -40 C) | 197.19 uA | 197.16 uA | 201.45 uA | 201.40 uA |
| ff_cold (3.465 V, -40 C) | 196.59 uA | 196.73 uA | 201.32 uA | 201.29 uA |

The two thresholds are 2.5% apart by design (9.875 uA and 10.125 uA references), which leaves the quiescent
loop a window to rest in. The two crossings lie 4.3 to 5.3 uA of output current apart at the sweep rate used.
At tt, extracted, half the rate brings that to 3.4 uA (P) and 4.0 uA (N), so about 2 uA is the comparator's
delay and the hysteresis itself is about 2.4 uA (P) and 2.9 uA (N).

Over 30 fixed-seed mismatch samples at tt on the extracted netlist (`signoff sim signoff/gleq_core.toml core
--corner tt --samples 30`, not a locked row), the P trip has a mean of 196.3 uA and a sigma of 3.5%, the N trip
201.5 uA and 2.6%. Each includes the sense mirror and the reference against the bias diode. Their 3 sigma
(10.4% and 7.8%) stands against the plan's 6% for the sense mirror and 6% for the threshold, 8.5% together,
so the P side is over its share; 30 samples estimate a sigma to about 13%.

A planted fault, tests/faults/sense_extra_finger.patch, draws MPS with two fingers; LVS reports its width as
60 um against 30 um in the schematic, and signoff counts the fault as caught.
