.subckt gleq_ea_p inm inp out nb pb vdd vss
xm1 out inm tail vss sg13_hv_nmos w=160u l=2u ng=4 as=42.4p ad=30.4p ps=242.1u pd=161.5u $ pair, 12 uA, gm/id 21, gain 41 dB
xm2 dio inp tail vss sg13_hv_nmos w=160u l=2u ng=4 as=42.4p ad=30.4p ps=242.1u pd=161.5u $ pair, 12 uA, gm/id 21
xm3 dio dio vdd vdd sg13_hv_pmos w=40.3u l=0.4u ng=1 as=13.7p ad=13.7p ps=81.28u pd=81.28u $ mp's l, 12 uA, 40.3/600 of mp sets iq 200 uA
xm4 out dio vdd vdd sg13_hv_pmos w=40.3u l=0.4u ng=1 as=13.7p ad=13.7p ps=81.28u pd=81.28u $ mirror output
xm5 tail nb vss vss sg13_hv_nmos w=29u l=4u ng=1 as=9.86p ad=9.86p ps=58.68u pd=58.68u $ 24 uA tail, nb copy

* minimum current of mp: below 100 uA the replica's deficit against 5 uA, times 20, pulls out down, so that
* the output pole never collapses (without it the main loop has no phase margin under 10 uA)
xmr rd out vdd vdd sg13_hv_pmos w=30u l=0.4u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u $ replica of one mp finger, 1/20: 10 uA at iq
xmd1 rd rd vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ replica current mirror, 1:1
xmd2 ry rd vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmref ry pb vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 5 uA pb copy: the clamp starts at 100 uA in mp, half the iq target
xmd3 ry ry vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ takes the deficit; off while mp carries more than 100 uA
xmcl out ry vss vss sg13_hv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ 20x the deficit, 100 uA at most against the pair's 24 uA

* lead-lag at the clamp's gate: the clamp's own loop has a gain of about 28 where rc2 sets the output's impedance,
* and poles near 20 MHz at ry and the output, so without the network it keeps only 1 to 34 degrees of phase margin
* where it carries the output device. With xmd3's resistance (about 200 kohm at the knee) it makes a pole near
* 100 kHz and a zero at 830 kHz. It hangs on ry rather than in series with the gate, since a gate behind a
* resistor stops the operating point at some corners.
xrl ry ryc vss rppd w=0.5u l=57u $ 29 kohm: the zero, and above it the loop's gain cut by 29k / (29k + 1/gm3), 1/8 at the knee
xcl ryc vss cap_cmim w=66.3u l=66.3u $ 6.6 pF

* estimated wire load
cout out vss 30f
.ends
