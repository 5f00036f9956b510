.subckt gleq_out gp gn out sp sn vdd vss
xmp out gp vdd vdd sg13_hv_pmos w=600u l=0.4u ng=20 as=123p ad=114p ps=668.2u pd=607.6u $ 20 x 30u, gm/id 15 at 200 uA, 18 mA at 1.6 V vsg ss_hot
xmps sp gp vdd vdd sg13_hv_pmos w=30u l=0.4u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u $ sense, one more finger, 12 um2
xmn out gn vss vss sg13_hv_nmos w=400u l=1u ng=20 as=82p ad=76p ps=448.2u pd=407.6u $ 20 x 20u, gm/id 15 at 200 uA, 19 mA at 1.8 V vgs ss_hot
xmns sn gn vss vss sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ sense, one more finger, 20 um2
* estimated wire load
cgp gp vss 50f
cgn gn vss 50f
cout out vss 200f
.ends
