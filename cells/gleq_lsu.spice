.subckt gleq_lsu up dn fast preset up_h upb_h dn_h dnb_h fast_h fastb_h preset_h presetb_h vddd vdd vss
xmnu1 uxb up vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ vddd inverter, wn 1u wp 2.5u: the latch's complement input
xmpu1 uxb up vddd vddd sg13_hv_pmos w=2.5u l=0.4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmnu3 ua up vss vss sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ latch input, 6u: pulls its node under 0.3 V against the 0.9u/1.2u pmos at vgs 1.08 V, vdd 3.465 V, ss, -40 C
xmnu4 ub uxb vss vss sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmpu3 ua ub vdd vdd sg13_hv_pmos w=0.9u l=1.2u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u $ cross-coupled pmos, weak; the side that powers up high is 1.5x wider
xmpu4 ub ua vdd vdd sg13_hv_pmos w=0.6u l=1.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmnu3k ua ub vss vss sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keepers, weak (0.3u/4u): hold the rails against leakage with both inputs low, lose to the input nmos
xmnu4k ub ua vss vss sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcu1 vdd ua cap_cmim w=3.65u l=3.65u $ 20 fF: drags the default-high node up with a vdd ramp while vddd is absent
xcu2 ub vss cap_cmim w=3.65u l=3.65u $ 20 fF: holds the default-low node at vss during the ramp
xmnu5 up_h ua vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cross-coupled output nor, wn 1u: break-before-make at both edges (an overlap ties hold to the dump node: 0.1 fC a pulse per mV of its offset); 20 fF of cp gates and wire
xmnu5f up_h upb_h vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpu5s u5n ua vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ nor series pmos, 4u each (2u equivalent); the other output's gate is next to the output
xmpu5 up_h upb_h u5n vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnu6 upb_h ub vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnu6f upb_h up_h vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpu6s u6n ub vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpu6 upb_h up_h u6n vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnd1 dxb dn vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpd1 dxb dn vddd vddd sg13_hv_pmos w=2.5u l=0.4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmnd3 da dn vss vss sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmnd4 db dxb vss vss sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmpd3 da db vdd vdd sg13_hv_pmos w=0.9u l=1.2u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmpd4 db da vdd vdd sg13_hv_pmos w=0.6u l=1.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmnd3k da db vss vss sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnd4k db da vss vss sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcd1 vdd da cap_cmim w=3.65u l=3.65u $ 20 fF: drags the default-high node up with a vdd ramp while vddd is absent
xcd2 db vss cap_cmim w=3.65u l=3.65u $ 20 fF: holds the default-low node at vss during the ramp
xmnd5 dn_h da vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnd5f dn_h dnb_h vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpd5s d5n da vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpd5 dn_h dnb_h d5n vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnd6 dnb_h db vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnd6f dnb_h dn_h vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpd6s d6n db vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpd6 dnb_h dn_h d6n vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnf1 fxb fast vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpf1 fxb fast vddd vddd sg13_hv_pmos w=2.5u l=0.4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmnf3 fa fast vss vss sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmnf4 fb fxb vss vss sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmpf3 fa fb vdd vdd sg13_hv_pmos w=0.9u l=1.2u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmpf4 fb fa vdd vdd sg13_hv_pmos w=0.6u l=1.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmnf3k fa fb vss vss sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnf4k fb fa vss vss sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcf1 vdd fa cap_cmim w=3.65u l=3.65u $ 20 fF: drags the default-high node up with a vdd ramp while vddd is absent
xcf2 fb vss cap_cmim w=3.65u l=3.65u $ 20 fF: holds the default-low node at vss during the ramp
xmnf5 fast_h fa vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnf5f fast_h fastb_h vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpf5s f5n fa vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpf5 fast_h fastb_h f5n vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnf6 fastb_h fb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnf6f fastb_h fast_h vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpf6s f6n fb vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpf6 fastb_h fast_h f6n vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnp1 pxb preset vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpp1 pxb preset vddd vddd sg13_hv_pmos w=2.5u l=0.4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmnp3 pa preset vss vss sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmnp4 pb pxb vss vss sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmpp3 pa pb vdd vdd sg13_hv_pmos w=0.6u l=1.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmpp4 pb pa vdd vdd sg13_hv_pmos w=0.9u l=1.2u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmnp3k pa pb vss vss sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnp4k pb pa vss vss sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcp1 vdd pb cap_cmim w=3.65u l=3.65u $ 20 fF: drags the default-high node up with a vdd ramp while vddd is absent
xcp2 pa vss cap_cmim w=3.65u l=3.65u $ 20 fF: holds the default-low node at vss during the ramp
xmnp5 preset_h pa vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output inverter, wn 1u wp 2.5u; the pair overlaps about 2 ns (make-before-break), harmless here: the preset switch and its dummy both sit on hold
xmpp5 preset_h pa vdd vdd sg13_hv_pmos w=2.5u l=0.4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmnp6 presetb_h pb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpp6 presetb_h pb vdd vdd sg13_hv_pmos w=2.5u l=0.4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
.ends gleq_lsu
