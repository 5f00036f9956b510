.subckt gleq_bias iref nb pb vdd vss
xm0 iref iref nd vss sg13_hv_nmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ cascode diode on the nb diode, 10 uA at gm/id 12; iref = nb + 0.94 V, the gate of xm4
xm1 nd nd vss vss sg13_hv_nmos w=12u l=4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ nb reference diode, 10 uA iref, gm/id 7, 0.83 ua/um
xr1 nd nb vss rppd w=0.5u l=96u $ 50 kohm, with xc1 a 1.3 MHz low-pass on nb outside the diode loop
xm2 pdc nb vss vss sg13_hv_nmos w=12u l=4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 10 uA copy of xm1 into the pb diode, drain held at xm1's by xm4
xm4 pdi iref pdc vss sg13_hv_nmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ cascode, a copy of xm0: holds xm2's drain at nd (0.85 V), not at pdi (2.39 V)
xm3 pdi pdi vdd vdd sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ pb reference diode, 10 uA, gm/id 7, 0.5 ua/um
xr2 pdi pb vss rppd w=0.5u l=96u $ 50 kohm, with xc2 a 1.3 MHz low-pass on pb
xc1 nb vss cap_cmim w=36.5u l=36.5u $ 2 pF decoupling of nb to vss
xc2 vdd pb cap_cmim w=36.5u l=36.5u $ 2 pF decoupling of pb to vdd, pb follows vdd
* estimated wire load
cwnb nb vss 200f
* estimated wire load
cwpb pb vss 200f
.ends gleq_bias
