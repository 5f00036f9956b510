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

* break-before-make outputs
xmn1 out qb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cross-coupled nor, wn 1u: break-before-make at both edges (an overlap ties hold to the dump node: 0.1 fC a pulse per mV of its offset); 20 fF of cp gates and wire
xmn1f out outb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp1s n1 qb vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ nor series pmos, 4u each (2u equivalent); the other output's gate is next to the output
xmp1 out outb n1 vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn2 outb q vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn2f outb out vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp2s n2 q vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp2 outb out n2 vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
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
