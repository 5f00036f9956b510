* one half of GLEQ: inverting amplifier of gain -27/19 about vag, with its quiescent-current loop
* fb is the far end of rf; gleq ties it to out, and the pm bench breaks the feedback loop there
* vddo and vsso feed the output stage and its sense devices alone
.subckt gleq_half in out fb vag nb pb cmpp cmpn up dn fast preset vddo vsso vdd vddd vss

* gain setting
xrin in s vss rsil w=2u l=70u b=18 $ rin: 19 segments of the unit (2u x 70u, 248 ohm), one meander, 4.78 kohm
xrf fb s vss rsil w=2u l=70u b=26 $ rf: 27 segments of the same unit, 6.80 kohm; 27/19 with the bends is 1.4214

* signal path
xstage1 s vag v1 n1 pb vdd vss gleq_stage1
xeap v1 vag gp nb pb vdd vss gleq_ea_p
xean v1 vcorr gn nb pb vdd vss gleq_ea_n
xcore gp gn out vag nb pb cmpp cmpn vddo vsso vdd vddd vss gleq_core $ output stage, sense devices and both comparators (the drawn core)

* nested Miller compensation, bottom plates on out
xrc1 n1 c1z vss rppd w=1u l=56u $ nulling resistor, 14.6 kohm: its zero holds 55 deg at ff and 105 c with bcs parts
xcc1 c1z out cap_cmim w=81.6u l=81.6u $ outer Miller, 10.0 pF: unity gain 1.2 MHz at tt with 100 pF alone
xrc2p gp c2pz vss rppd w=1u l=38u $ nulling resistor, 9.9 kohm, a compromise between Iq/10 and 10 Iq
xcc2p c2pz out cap_cmim w=42u l=42u $ inner Miller, 2.65 pF
xrc2n gn c2nz vss rppd w=1u l=38u $ nulling resistor, 9.9 kohm
xcc2n c2nz out cap_cmim w=42u l=42u $ inner Miller, 2.65 pF

* quiescent-current loop
xlsu up dn fast preset up_h upb_h dn_h dnb_h fast_h fastb_h preset_h presetb_h vddd vdd vss gleq_lsu
xcp up_h upb_h dn_h dnb_h fast_h fastb_h preset_h presetb_h hold rep nb pb vdd vss gleq_cp
xbuf hold vag vcorr rep nb pb vdd vss gleq_buf

* estimated wire loads between the blocks
cs s vss 50f
cgp gp vss 50f
cgn gn vss 50f
cout out vss 200f
ccmpp cmpp vss 10f
ccmpn cmpn vss 10f
.ends gleq_half
