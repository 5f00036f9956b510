.subckt gleq_cmp_p in vag nb pb vdd vddd vss out
xmr x nb vss vss sg13_hv_nmos w=11.85u l=4u ng=1 as=4.029p ad=4.029p ps=24.38u pd=24.38u $ 9.875 uA reference, 1.25% under the nb diode, so that p and n leave a 2.5% window for the loop to rest in; one finger like the nb diode; x sits 0.2 V above the nb level, threshold 0.999 of the rail; 48 um2, 0.7% sigma
xmc x vcas in vdd sg13_hv_pmos w=5.5u l=0.5u ng=1 as=1.87p ad=1.87p ps=11.68u pd=11.68u $ input cascode, gm/id 7.5 at 10 uA, holds in at vag; narrow for little capacitance at x and in
xmbn vcas nb vss vss sg13_hv_nmos w=2.4u l=4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ 2 uA out of the replica, nb copy
xmbd vcas vcas vag vdd sg13_hv_pmos w=1.1u l=0.5u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u $ replica of xmc at 1/5 width and current, so in = vag at 10 uA; 2 uA out of vag
xcv vcas vss cap_cmim w=10u l=10u $ 150 fF: vcas stays put at the clamp loop's crossover, 2 to 5 degrees of phase
xma y x vss vss sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gain stage, 4 uA at gm/id 4.2: 17 uS, and 4 uA to slew y; trips with x 0.2 V above the nb level; gain about 60
xml y pb vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ its 4 uA load, pb copy
xrz y yz vss rppd w=0.5u l=36u $ 18 kohm (rppd, flat over temperature) with xcz: y turns resistive above 50 MHz, so the clamp loop (x and y both integrate) keeps 50 degrees of phase margin
xcz yz vss cap_cmim w=11u l=11u $ 180 fF
xmfp vss y in vdd sg13_hv_pmos w=10u l=0.4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ clamp: sinks the sense current's excess out of in, 115 uA at y = 0; off inside the window
xmfn vdd y in vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clamp: sources the reference's excess, up to 10 uA; the two clamps keep x within 0.2 V and in at vag
xi2n z y vss vss sg13_hv_nmos w=0.3u l=1.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ inverter, trips at 1.4 to 1.5 V inside the clamps' 0.4 to 2.7 V window; l = 1.5u keeps its leak at the window's edges under 0.2 uA
xi2p z y vdd vdd sg13_hv_pmos w=0.6u l=1.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xi4n z2 z vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inverter for the polarity, and z2 for the hysteresis switch
xi4p z2 z vdd vdd sg13_hv_pmos w=1.25u l=0.4u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
xi3n out z2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output inverter on vddd, 0.8 ns into 20 fF at ss 1.08 V; its 0 to vdd input leaves no static current
xi3p out z2 vddd vddd sg13_hv_pmos w=2.5u l=0.4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmh1 h pb vdd vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ hysteresis current, 0.1 uA, steered so that h hardly moves
xmh2 x z2 h vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ into x while out = 1
xmh3 vss z h vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ to vss while out = 0
cin in vss 10f $ estimated wire load
cout out vss 10f $ estimated wire and gate load
.ends
