.subckt gleq_cp up upb dn dnb fast fastb preset presetb hold rep nb pb vdd vss
xmb1 pbc nb vss vss sg13_hv_nmos w=1.25u l=4u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u $ 1 uA nb copy, 0.83 ua/um; 1.25u, not 1.2u, makes up narrow-width loss (sim, tt)
xmb2 pbc pbc vdd vdd sg13_hv_pmos w=10u l=4u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u $ up-source diode, 10 units of 1u/4u at 0.1 uA, gm/id about 12
xmb3 nbc pb vdd vdd sg13_hv_pmos w=1.9u l=2u ng=1 as=0.646p ad=0.646p ps=4.48u pd=4.48u $ 1 uA pb copy, 0.5 ua/um; 1.9u, not 2u, takes out its 2.7 V drain (sim, tt, corrected pb)
xmb4 nbc nbc vss vss sg13_hv_nmos w=10u l=4u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u $ dn-source diode, 10 units of 1u/4u at 0.1 uA, gm/id about 16
xmpf1 pf1 pbc vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fine up source: 10 units of the diode in series, 1/100 of it, 10 nA
xmpf2 pf2 pbc pf1 vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fine up stack unit
xmpf3 pf3 pbc pf2 vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fine up stack unit
xmpf4 pf4 pbc pf3 vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fine up stack unit
xmpf5 pf5 pbc pf4 vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fine up stack unit
xmpf6 pf6 pbc pf5 vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fine up stack unit
xmpf7 pf7 pbc pf6 vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fine up stack unit
xmpf8 pf8 pbc pf7 vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fine up stack unit
xmpf9 pf9 pbc pf8 vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fine up stack unit
xmpf10 cu pbc pf9 vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fine up stack unit
xmpq1 pq1 pbc vdd vdd sg13_hv_pmos w=3u l=4u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u $ fast up source: 3 units wide, 2 in series, 150 nA
xmpq2 fu pbc pq1 vdd sg13_hv_pmos w=3u l=4u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u $ fast up stack unit
xmnf1 nf1 nbc vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fine dn source: 10 units of the diode in series, 1/100 of it, 10 nA
xmnf2 nf2 nbc nf1 vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fine dn stack unit
xmnf3 nf3 nbc nf2 vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fine dn stack unit
xmnf4 nf4 nbc nf3 vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fine dn stack unit
xmnf5 nf5 nbc nf4 vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fine dn stack unit
xmnf6 nf6 nbc nf5 vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fine dn stack unit
xmnf7 nf7 nbc nf6 vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fine dn stack unit
xmnf8 nf8 nbc nf7 vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fine dn stack unit
xmnf9 nf9 nbc nf8 vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fine dn stack unit
xmnf10 cd nbc nf9 vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fine dn stack unit
xmnq1 nq1 nbc vss vss sg13_hv_nmos w=3u l=4u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u $ fast dn source: 3 units wide, 2 in series, 150 nA
xmnq2 fd nbc nq1 vss sg13_hv_nmos w=3u l=4u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u $ fast dn stack unit
xsu hold up cu vss sg13_hv_nmos w=0.3u l=0.9u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ up steering switch, minimum junction on hold
xsud dmp upb cu vss sg13_hv_nmos w=0.3u l=0.9u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ up dump switch: idle current into dmp, which tracks hold
xsuy hold upb hold vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ dummy: half the channel of xsu, the same overlap on hold
xsf cu fast fu vss sg13_hv_nmos w=0.3u l=0.9u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ adds the fast up current
xsfd dmp fastb fu vss sg13_hv_nmos w=0.3u l=0.9u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ fast up dump
xsd hold dn cd vss sg13_hv_nmos w=0.3u l=0.9u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ dn steering switch
xsdd dmp dnb cd vss sg13_hv_nmos w=0.3u l=0.9u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ dn dump switch
xsdy hold dnb hold vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ dummy of xsd
xsg cd fast fd vss sg13_hv_nmos w=0.3u l=0.9u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ adds the fast dn current
xsgd dmp fastb fd vss sg13_hv_nmos w=0.3u l=0.9u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ fast dn dump
xma ta pb vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ dump buffer tail, 1 uA pb copy
xmi1 ga hold ta ta sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ dump buffer (+) input, 0.5 uA at gm/id 15, sigma(vos) 2.3 mV, works from hold = 0.2 V
xmi2 dmp dmp ta ta sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ dump buffer (-) input, unity feedback
xml1 ga ga vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ dump buffer mirror diode, gm/id 16
xml2 dmp ga vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ dump buffer mirror output
xcd dmp vss cap_cmim w=18.3u l=18.3u $ 0.5 pF: dump buffer's dominant pole, unity gain near 2.4 MHz
xsp hold preset rep vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ preset switch, 10 pF to rep in well under 10 us
xspy hold presetb hold vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dummy of xsp
xch1 hold vss cap_cmim w=40.82u l=40.82u $ hold capacitor, 4 x 2.5 pF = 10 pF, bottom plate to vss
xch2 hold vss cap_cmim w=40.82u l=40.82u $ hold capacitor, 4 x 2.5 pF = 10 pF, bottom plate to vss
xch3 hold vss cap_cmim w=40.82u l=40.82u $ hold capacitor, 4 x 2.5 pF = 10 pF, bottom plate to vss
xch4 hold vss cap_cmim w=40.82u l=40.82u $ hold capacitor, 4 x 2.5 pF = 10 pF, bottom plate to vss
.ends gleq_cp
