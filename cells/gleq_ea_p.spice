.subckt gleq_ea_p inm inp out nb vdd vss
xm1 out inm tail vss sg13_hv_nmos w=160u l=2u ng=4 as=42.4p ad=30.4p ps=242.1u pd=161.5u $ pair, 12 uA, gm/id 21, gain 41 dB
xm2 dio inp tail vss sg13_hv_nmos w=160u l=2u ng=4 as=42.4p ad=30.4p ps=242.1u pd=161.5u $ pair, 12 uA, gm/id 21
xm3 dio dio vdd vdd sg13_hv_pmos w=40.3u l=0.4u ng=1 as=13.7p ad=13.7p ps=81.28u pd=81.28u $ mp's l, 12 uA, 40.3/600 of mp sets iq 200 uA
xm4 out dio vdd vdd sg13_hv_pmos w=40.3u l=0.4u ng=1 as=13.7p ad=13.7p ps=81.28u pd=81.28u $ mirror output
xm5 tail nb vss vss sg13_hv_nmos w=29u l=4u ng=1 as=9.86p ad=9.86p ps=58.68u pd=58.68u $ 24 uA tail, nb copy
* estimated wire load
cout out vss 30f
.ends
