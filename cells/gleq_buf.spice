.subckt gleq_buf hold vag vcorr rep nb pb vdd vss
xm1 vs pb vdd vdd sg13_hv_pmos w=5.74u l=2u ng=1 as=1.952p ad=1.952p ps=12.16u pd=12.16u $ follower current source, 3 uA pb copy, 0.5 ua/um; 5.74u matches it to xm4 (sim, tt, corrected pb)
xm2 vss hold vs vs sg13_hv_pmos w=24u l=2u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u $ follower, 3 uA at gm/id 12 (0.125 ua/um), n-well at its source, vs = hold + abs(vgs)
xm3 rep rep vag vag sg13_hv_pmos w=24u l=2u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u $ replica of xm2 at the same 3 uA, source at vag: rep = vag - abs(vgs)
xm4 rep nb vss vss sg13_hv_nmos w=3.6u l=4u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u $ replica current, 3 uA nb copy, 0.83 ua/um
xrt1 vs ra1 vss rppd w=0.5u l=42.5u $ attenuator top: 29 units of 21.9 kohm = 0.64 Mohm, k = 1/30; rppd keeps the lead zero within 2% over temperature
xrt2 ra1 ra2 vss rppd w=0.5u l=42.5u $ top unit
xrt3 ra2 ra3 vss rppd w=0.5u l=42.5u $ top unit
xrt4 ra3 ra4 vss rppd w=0.5u l=42.5u $ top unit
xrt5 ra4 ra5 vss rppd w=0.5u l=42.5u $ top unit
xrt6 ra5 ra6 vss rppd w=0.5u l=42.5u $ top unit
xrt7 ra6 ra7 vss rppd w=0.5u l=42.5u $ top unit
xrt8 ra7 ra8 vss rppd w=0.5u l=42.5u $ top unit
xrt9 ra8 ra9 vss rppd w=0.5u l=42.5u $ top unit
xrt10 ra9 ra10 vss rppd w=0.5u l=42.5u $ top unit
xrt11 ra10 ra11 vss rppd w=0.5u l=42.5u $ top unit
xrt12 ra11 ra12 vss rppd w=0.5u l=42.5u $ top unit
xrt13 ra12 ra13 vss rppd w=0.5u l=42.5u $ top unit
xrt14 ra13 ra14 vss rppd w=0.5u l=42.5u $ top unit
xrt15 ra14 ra15 vss rppd w=0.5u l=42.5u $ top unit
xrt16 ra15 ra16 vss rppd w=0.5u l=42.5u $ top unit
xrt17 ra16 ra17 vss rppd w=0.5u l=42.5u $ top unit
xrt18 ra17 ra18 vss rppd w=0.5u l=42.5u $ top unit
xrt19 ra18 ra19 vss rppd w=0.5u l=42.5u $ top unit
xrt20 ra19 ra20 vss rppd w=0.5u l=42.5u $ top unit
xrt21 ra20 ra21 vss rppd w=0.5u l=42.5u $ top unit
xrt22 ra21 ra22 vss rppd w=0.5u l=42.5u $ top unit
xrt23 ra22 ra23 vss rppd w=0.5u l=42.5u $ top unit
xrt24 ra23 ra24 vss rppd w=0.5u l=42.5u $ top unit
xrt25 ra24 ra25 vss rppd w=0.5u l=42.5u $ top unit
xrt26 ra25 ra26 vss rppd w=0.5u l=42.5u $ top unit
xrt27 ra26 ra27 vss rppd w=0.5u l=42.5u $ top unit
xrt28 ra27 ra28 vss rppd w=0.5u l=42.5u $ top unit
xrt29 ra28 vcorr vss rppd w=0.5u l=42.5u $ top unit
xrb vcorr vag vss rppd w=0.5u l=42.5u $ attenuator bottom: one unit, matched to the top units
xcl vcorr vs cap_cmim w=43.4u l=43.4u $ lead zero: r_top x c_lead = 0.64 Mohm x 2.83 pF = 1.8 us, on the 1.8 us pole of ea_n's output that turns vcorr into iq
* estimated wire load
cwv vcorr vss 30f
.ends gleq_buf
