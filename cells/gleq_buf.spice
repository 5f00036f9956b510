.subckt gleq_buf hold vag vcorr rep nb pb vdd vss
xm1 vs pb vdd vdd sg13_hv_pmos w=5.74u l=2u ng=1 as=1.952p ad=1.952p ps=12.16u pd=12.16u $ follower current source, 3 uA pb copy, 0.5 ua/um; 5.74u matches it to xm4 (sim, tt, corrected pb)
xm2 vss hold vs vs sg13_hv_pmos w=24u l=2u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u $ follower, 3 uA at gm/id 12 (0.125 ua/um), n-well at its source, vs = hold + abs(vgs)
xm3 rep rep vag vag sg13_hv_pmos w=24u l=2u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u $ replica of xm2 at the same 3 uA, source at vag: rep = vag - abs(vgs)
xm4 rep nb vss vss sg13_hv_nmos w=3.6u l=4u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u $ replica current, 3 uA nb copy, 0.83 ua/um
xrt vs vcorr vss rppd w=0.5u l=42.5u b=28 $ attenuator top: 29 segments of the bottom unit, 0.64 Mohm, k = 1/30; rppd keeps the lead zero within 2% over temperature
xrb vcorr vag vss rppd w=0.5u l=42.5u $ attenuator bottom: one segment of the same width and length
xcl vcorr vs cap_cmim w=43.4u l=43.4u $ lead zero: r_top x c_lead = 0.64 Mohm x 2.83 pF = 1.8 us, on the 1.8 us pole of ea_n's output that turns vcorr into iq
* estimated wire load
cwv vcorr vss 30f
.ends gleq_buf
