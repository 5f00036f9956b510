* gleq_half with the buffer left out: the model must refuse it
.subckt gleq_half in out fb vag nb pb cmpp cmpn up dn fast preset vddo vsso vdd vddd vss
xrin in s vss rsil w=2u l=70u b=18
xrf fb s vss rsil w=2u l=70u b=26
xstage1 s vag v1 n1 pb vdd vss gleq_stage1
xean v1 vcorr gn nb pb vdd vss gleq_ea_n
xlsu up dn fast preset up_h upb_h dn_h dnb_h fast_h fastb_h preset_h presetb_h vddd vdd vss gleq_lsu
xcp up_h upb_h dn_h dnb_h fast_h fastb_h preset_h presetb_h hold rep nb pb vdd vss gleq_cp
.ends gleq_half
