.subckt gleq_ea_n inm inp out nb pb vdd vss
xm1 out inm tail tail sg13_hv_pmos w=240u l=0.8u ng=8 as=54.6p ad=45.6p ps=303.6u pd=243u $ pair, 12 uA, gm/id 20, gain 42 dB
xm2 dio inp tail tail sg13_hv_pmos w=240u l=0.8u ng=8 as=54.6p ad=45.6p ps=303.6u pd=243u $ pair, 12 uA, gm/id 20
xm3 dio dio vss vss sg13_hv_nmos w=27.6u l=1u ng=1 as=9.384p ad=9.384p ps=55.88u pd=55.88u $ mn's l, 12 uA, 27.6/400 of mn sets iq 200 uA
xm4 out dio vss vss sg13_hv_nmos w=27.6u l=1u ng=1 as=9.384p ad=9.384p ps=55.88u pd=55.88u $ mirror output
xm5 tail pb vdd vdd sg13_hv_pmos w=48u l=2u ng=2 as=16.32p ad=9.12p ps=97.36u pd=48.76u $ 24 uA tail, pb copy

* minimum current of mn, as in gleq_ea_p: below 100 uA twenty times the replica's deficit pulls out up
xmr rd out vss vss sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ replica of one mn finger, 1/20: 10 uA at iq
xmd1 rd rd vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ replica current mirror, 1:1
xmd2 ry rd vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmref ry nb vss vss sg13_hv_nmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 5 uA nb copy: the clamp starts at 100 uA in mn
xmd3 ry ry vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ takes the deficit; off while mn carries more than 100 uA
xmcl out ry vdd vdd sg13_hv_pmos w=40u l=0.5u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ 20x the deficit, 100 uA at most

* lead-lag at the clamp's gate: the clamp's own loop has a gain of about 28 where rc2 sets the output's impedance,
* and poles near 20 MHz at ry and the output, so without the network it keeps only 1 to 34 degrees of phase margin
* where it carries the output device. With xmd3's resistance (about 200 kohm at the knee) it makes a pole near
* 100 kHz and a zero at 830 kHz. It hangs on ry rather than in series with the gate, since a gate behind a
* resistor stops the operating point at some corners.
xrl ry ryc vss rppd w=0.5u l=57u $ 29 kohm: the zero, and above it the loop's gain cut by 29k / (29k + 1/gm3), 1/8 at the knee
xcl ryc vdd cap_cmim w=66.3u l=66.3u $ 6.6 pF

* estimated wire load
cout out vss 30f
.ends
