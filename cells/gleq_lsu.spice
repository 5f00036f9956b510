* level-shifting latch, vdd side: set pulls qb low, reset pulls q low; powers up with q low
.subckt gleq_lsu_latch set reset q qb vdd vss
xmns qb set vss vss sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ input, 6u: pulls its node under 0.3 V against the 0.9u/1.2u pmos at vgs 1.08 V, vdd 3.465 V, ss, -40 C
xmnr q reset vss vss sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmpb qb q vdd vdd sg13_hv_pmos w=0.9u l=1.2u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u $ cross-coupled pmos, weak; the side that powers up high is 1.5x wider
xmpq q qb vdd vdd sg13_hv_pmos w=0.6u l=1.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmkb qb q vss vss sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keepers, weak (0.3u/4u): hold the rails against leakage with both inputs low, lose to the input nmos
xmkq q qb vss vss sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcb vdd qb cap_cmim w=3.65u l=3.65u $ 20 fF: drags qb up with a vdd ramp while vddd is absent
xcq q vss cap_cmim w=3.65u l=3.65u $ 20 fF: holds q at vss during the ramp
.ends gleq_lsu_latch

* pulse channel (up, dn, fast): out follows in on vdd levels, 0 while vddd is absent
.subckt gleq_lsu_pulse in out outb vddd vdd vss
xmni inb in vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ vddd inverter, wn 1u wp 2.5u: the latch's complement input
xmpi inb in vddd vddd sg13_hv_pmos w=2.5u l=0.4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xlatch in inb q qb vdd vss gleq_lsu_latch

* break-before-make outputs, from the latch's own edges: its input nmos pull q or qb down at once, and its weak
* pmos pull the other node up over a nanosecond or two, so a buffer of q (out) and one of qb (outb) each turn off
* on the fast fall and on on the slow rise. No feedback between the outputs: cross-coupled nor gates here switched
* regeneratively within one time step, and the solver's iterates ran away there (doc/failures.md)
xmq1n qd q vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ first inverter, wn 0.5u wp 1u: about 2 fF on q, which carries 20 fF already
xmq1p qd q vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo1n out qd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output inverter, wn 1u wp 2u: the nor's drive (1u, 4u in series); 20 fF of cp gates and wire
xmo1p out qd vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq2n qbd qb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ the same buffer on qb
xmq2p qbd qb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo2n outb qbd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo2p outb qbd vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends gleq_lsu_pulse

* up-shifters vddd -> vdd; while vddd is absent, preset = 1 and up = dn = fast = 0
.subckt gleq_lsu up dn fast preset up_h upb_h dn_h dnb_h fast_h fastb_h preset_h presetb_h vddd vdd vss
xup up up_h upb_h vddd vdd vss gleq_lsu_pulse
xdn dn dn_h dnb_h vddd vdd vss gleq_lsu_pulse
xfast fast fast_h fastb_h vddd vdd vss gleq_lsu_pulse

* preset: the latch holds its complement, so it powers up asserted
xmni presetb preset vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpi presetb preset vddd vddd sg13_hv_pmos w=2.5u l=0.4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xlatch presetb preset pa pb vdd vss gleq_lsu_latch
xmno preset_h pa vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output inverter, wn 1u wp 2.5u; the pair overlaps about 2 ns (make-before-break), harmless here: the preset switch and its dummy both sit on hold
xmpo preset_h pa vdd vdd sg13_hv_pmos w=2.5u l=0.4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmnob presetb_h pb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpob presetb_h pb vdd vdd sg13_hv_pmos w=2.5u l=0.4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
.ends gleq_lsu
