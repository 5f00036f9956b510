.subckt gleq_core gp gn out vag nb pb cmpp cmpn vddo vsso vdd vddd vss

* output stage and sense devices, on their own supply pins so that benches read Iq there
xmp out gp vddo vddo sg13_hv_pmos w=600u l=0.4u ng=20 as=123p ad=114p ps=668.2u pd=607.6u $ 20 x 30u, gm/id 15 at 200 uA, 18 mA at 1.6 V vsg ss_hot
xmps sp gp vddo vddo sg13_hv_pmos w=30u l=0.4u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u $ sense, one more finger at the array's centre, 1/20, 12 um2
xmn out gn vsso vss sg13_hv_nmos w=400u l=1u ng=20 as=82p ad=76p ps=448.2u pd=407.6u $ 20 x 20u, gm/id 15 at 200 uA, 19 mA at 1.8 V vgs ss_hot
xmns sn gn vsso vss sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ sense, one more finger at the array's centre, 1/20, 20 um2

* pmos-side current comparator
xpmr px nb vss vss sg13_hv_nmos w=11.85u l=4u ng=1 as=4.029p ad=4.029p ps=24.38u pd=24.38u $ 9.875 uA reference, 1.25% under the nb diode, so that p and n leave a 2.5% window for the loop to rest in; one finger like the nb diode; px sits 0.2 V above the nb level, threshold 0.999 of the rail; 48 um2, 0.7% sigma
xpmc px pvcas sp vdd sg13_hv_pmos w=5.5u l=0.5u ng=5 as=1.87p ad=1.87p ps=14.4u pd=14.4u $ input cascode, gm/id 7.5 at 10 uA, holds sp at vag; five fingers of the replica's width, drawn around it; narrow for little capacitance at px and sp
xpmbn pvcas nb vss vss sg13_hv_nmos w=2.4u l=4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ 2 uA out of the replica, nb copy
xpmbd pvcas pvcas vag vdd sg13_hv_pmos w=1.1u l=0.5u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u $ replica of xpmc at 1/5 width and current, so sp = vag at 10 uA; 2 uA out of vag
xpcv pvcas vss cap_cmim w=10u l=10u $ 150 fF: pvcas stays put at the clamp loop's crossover, 2 to 5 degrees of phase
xpma py px vss vss sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gain stage, 4 uA at gm/id 4.2: 17 uS, and 4 uA to slew its output; trips with px 0.2 V above the nb level; gain about 60
xpml py pb vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ its 4 uA load, pb copy
xprz py pyz vss rppd w=0.5u l=36u $ 18 kohm (rppd, flat over temperature) with xpcz: py turns resistive above 50 MHz, so the clamp loop (two integrating nodes) keeps 50 degrees of phase margin
xpcz pyz vss cap_cmim w=11u l=11u $ 180 fF
xpmfp vss py sp vdd sg13_hv_pmos w=10u l=0.4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ clamp: sinks the sense current's excess out of sp, 115 uA at py = 0; off inside the window
xpmfn vdd py sp vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clamp: sources the reference's excess, up to 10 uA; the two clamps keep px within 0.2 V and sp at vag
xpi2n pz py vss vss sg13_hv_nmos w=0.3u l=1.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ inverter, trips at 1.4 to 1.5 V inside the clamps' 0.4 to 2.7 V window; l = 1.5u keeps its leak at the window's edges under 0.2 uA
xpi2p pz py vdd vdd sg13_hv_pmos w=0.6u l=1.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpi4n pz2 pz vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inverter for the polarity
xpi4p pz2 pz vdd vdd sg13_hv_pmos w=1.25u l=0.4u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
xpi3n cmpp pz2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output inverter on vddd, 0.8 ns into 20 fF at ss 1.08 V; its 0 to vdd input leaves no static current
xpi3p cmpp pz2 vddd vddd sg13_hv_pmos w=2.5u l=0.4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* nmos-side current comparator
xnmr nx pb vdd vdd sg13_hv_pmos w=20.25u l=2u ng=1 as=6.885p ad=6.885p ps=41.18u pd=41.18u $ 10.125 uA reference, 1.25% over the pb diode, the other edge of the 2.5% window; one finger like the pb diode; nx sits 0.2 V below the pb level, threshold 0.997 of the rail; 40 um2, 0.5% sigma
xnmc nx nvcas sn vss sg13_hv_nmos w=6u l=0.5u ng=5 as=2.04p ad=2.04p ps=15.4u pd=15.4u $ input cascode, gm/id 14 at 10 uA, holds sn at vag; five fingers of the replica's width, drawn around it
xnmbp nvcas pb vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA into the replica, pb copy
xnmbd nvcas nvcas vag vss sg13_hv_nmos w=1.2u l=0.5u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ replica of xnmc at 1/5 width and current, so sn = vag at 10 uA; 2 uA into vag
xncv nvcas vss cap_cmim w=10u l=10u $ 150 fF: nvcas stays put at the clamp loop's crossover
xnma ny nx vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gain stage, 4 uA at gm/id 4: 15 uS, and 4 uA to slew its output; trips with nx 0.2 V below the pb level; gain about 90
xnml ny nb vss vss sg13_hv_nmos w=4.8u l=4u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u $ its 4 uA load, nb copy
xnrz ny nyz vss rppd w=0.5u l=36u $ 18 kohm (rppd, flat over temperature) with xncz: ny turns resistive above 58 MHz, so the clamp loop (two integrating nodes) keeps 50 degrees of phase margin
xncz nyz vss cap_cmim w=10u l=10u $ 150 fF
xnmfn vdd ny sn vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ clamp: sources the sense current's excess into sn, 140 uA at ny = vdd; off inside the window
xnmfp vss ny sn vdd sg13_hv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ clamp: sinks the reference's excess, 10 uA at ss -40 C; the two clamps keep nx within 0.1 V and sn at vag
xni2n nz ny vss vss sg13_hv_nmos w=0.3u l=2.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ inverter, trips at 1.5 to 1.65 V inside the clamps' 0.3 to 2.5 V window; leaks 0.6 uA at the upper edge at ff -40 C
xni2p nz ny vdd vdd sg13_hv_pmos w=0.6u l=1.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xni3n cmpn nz vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output inverter on vddd, 0.8 ns into 20 fF at ss 1.08 V; its 0 to vdd input leaves no static current
xni3p cmpn nz vddd vddd sg13_hv_pmos w=2.5u l=0.4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
.ends gleq_core
