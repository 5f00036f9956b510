.subckt gleq_cmp_n in vag nb pb vdd vddd vss out
xmr x pb vdd vdd sg13_hv_pmos w=20.25u l=2u ng=1 as=6.885p ad=6.885p ps=41.18u pd=41.18u $ 10.125 uA reference, 1.25% over the pb diode, the other edge of the 2.5% window; one finger like the pb diode; x sits 0.2 V below the pb level, threshold 0.997 of the rail; 40 um2, 0.5% sigma
xmc x vcas in vss sg13_hv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ input cascode, gm/id 14 at 10 uA, holds in at vag
xmbp vcas pb vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA into the replica, pb copy
xmbd vcas vcas vag vss sg13_hv_nmos w=1.2u l=0.5u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ replica of xmc at 1/5 width and current, so in = vag at 10 uA; 2 uA into vag
xcv vcas vss cap_cmim w=10u l=10u $ 150 fF: vcas stays put at the clamp loop's crossover
xma y x vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gain stage, 4 uA at gm/id 4: 15 uS, and 4 uA to slew y; trips with x 0.2 V below the pb level; gain about 90
xml y nb vss vss sg13_hv_nmos w=4.8u l=4u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u $ its 4 uA load, nb copy
xrz y yz vss rppd w=0.5u l=36u $ 18 kohm (rppd, flat over temperature) with xcz: y turns resistive above 58 MHz, so the clamp loop (x and y both integrate) keeps 50 degrees of phase margin
xcz yz vss cap_cmim w=10u l=10u $ 150 fF
xmfn vdd y in vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ clamp: sources the sense current's excess into in, 140 uA at y = vdd; off inside the window
xmfp vss y in vdd sg13_hv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ clamp: sinks the reference's excess, 10 uA at ss -40 C; the two clamps keep x within 0.1 V and in at vag
xi2n z y vss vss sg13_hv_nmos w=0.3u l=2.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ inverter, trips at 1.5 to 1.65 V inside the clamps' 0.3 to 2.5 V window; leaks 0.6 uA at the upper edge at ff -40 C
xi2p z y vdd vdd sg13_hv_pmos w=0.6u l=1.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xi4n z2 z vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ complement of z for the hysteresis switches
xi4p z2 z vdd vdd sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xi3n out z vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output inverter on vddd, 0.8 ns into 20 fF at ss 1.08 V; its 0 to vdd input leaves no static current
xi3p out z vddd vddd sg13_hv_pmos w=2.5u l=0.4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmh1 h nb vss vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hysteresis current, 0.09 uA, steered so that h hardly moves
xmh2 x z2 h vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ out of x while out = 1
xmh3 vdd z h vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ from vdd while out = 0
cin in vss 10f $ estimated wire load
cout out vss 10f $ estimated wire and gate load
.ends
