.subckt gleq_stage1 inm inp v1 comp pb vdd vss
xm1 tail pb vdd vdd sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u $ 20 uA tail, pb copy
xm2 dio inm tail tail sg13_hv_pmos w=160u l=1.5u ng=4 as=42.4p ad=30.4p ps=242.1u pd=161.5u $ pair, 10 uA, gm/id 16, 240 um2 for 0.5 mV sigma
xm3 comp inp tail tail sg13_hv_pmos w=160u l=1.5u ng=4 as=42.4p ad=30.4p ps=242.1u pd=161.5u $ pair, 10 uA, gm/id 16, 240 um2
xm4 dio dio vss vss sg13_hv_nmos w=36u l=8u ng=2 as=12.24p ad=6.84p ps=73.36u pd=36.76u $ load, gm/id 8, 288 um2, mirror pole 8 mhz
xm5 comp dio vss vss sg13_hv_nmos w=36u l=8u ng=2 as=12.24p ad=6.84p ps=73.36u pd=36.76u $ load, gm/id 8, 288 um2
xm6 v1 comp vss vss sg13_hv_nmos w=7.5u l=2u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u $ b, 7.5 uA at the load's vgs, gm/id 8.5
xm7 v1 pb vdd vdd sg13_hv_pmos w=15u l=2u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u $ 7.5 uA, pb copy
xr1 v1 inp vss rppd w=2u l=11u $ 1.46 kohm to vag: b's gain 0.1 keeps the iq correction fast, v1 pole 120 mhz
* estimated wire load
cv1 v1 vss 50f
ccomp comp vss 30f
.ends
