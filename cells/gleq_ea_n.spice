.subckt gleq_ea_n inm inp out pb vdd vss
xm1 out inm tail tail sg13_hv_pmos w=240u l=0.8u ng=8 as=54.6p ad=45.6p ps=303.6u pd=243u $ pair, 12 uA, gm/id 20, gain 42 dB
xm2 dio inp tail tail sg13_hv_pmos w=240u l=0.8u ng=8 as=54.6p ad=45.6p ps=303.6u pd=243u $ pair, 12 uA, gm/id 20
xm3 dio dio vss vss sg13_hv_nmos w=27.6u l=1u ng=1 as=9.384p ad=9.384p ps=55.88u pd=55.88u $ mn's l, 12 uA, 27.6/400 of mn sets iq 200 uA
xm4 out dio vss vss sg13_hv_nmos w=27.6u l=1u ng=1 as=9.384p ad=9.384p ps=55.88u pd=55.88u $ mirror output
xm5 tail pb vdd vdd sg13_hv_pmos w=48u l=2u ng=2 as=16.32p ad=9.12p ps=97.36u pd=48.76u $ 24 uA tail, pb copy
* estimated wire load
cout out vss 30f
.ends
