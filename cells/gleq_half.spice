* one half of GLEQ: inverting amplifier of gain -27/19 about vag, with its quiescent-current loop
* fb is the far end of rf; gleq ties it to out, and the pm bench breaks the feedback loop there
* vddo and vsso feed the output stage and its sense devices alone
.subckt gleq_half in out fb vag nb pb cmpp cmpn up dn fast preset vddo vsso vdd vddd vss

* gain setting
xrin1 in ri1 vss rsil w=2u l=70u $ rin, 19 units of 247 ohm, 4.69 kohm
xrin2 ri1 ri2 vss rsil w=2u l=70u
xrin3 ri2 ri3 vss rsil w=2u l=70u
xrin4 ri3 ri4 vss rsil w=2u l=70u
xrin5 ri4 ri5 vss rsil w=2u l=70u
xrin6 ri5 ri6 vss rsil w=2u l=70u
xrin7 ri6 ri7 vss rsil w=2u l=70u
xrin8 ri7 ri8 vss rsil w=2u l=70u
xrin9 ri8 ri9 vss rsil w=2u l=70u
xrin10 ri9 ri10 vss rsil w=2u l=70u
xrin11 ri10 ri11 vss rsil w=2u l=70u
xrin12 ri11 ri12 vss rsil w=2u l=70u
xrin13 ri12 ri13 vss rsil w=2u l=70u
xrin14 ri13 ri14 vss rsil w=2u l=70u
xrin15 ri14 ri15 vss rsil w=2u l=70u
xrin16 ri15 ri16 vss rsil w=2u l=70u
xrin17 ri16 ri17 vss rsil w=2u l=70u
xrin18 ri17 ri18 vss rsil w=2u l=70u
xrin19 ri18 s vss rsil w=2u l=70u
xrf1 fb rf1 vss rsil w=2u l=70u $ rf, 27 units of the same rsil, 27/19 = 1.421
xrf2 rf1 rf2 vss rsil w=2u l=70u
xrf3 rf2 rf3 vss rsil w=2u l=70u
xrf4 rf3 rf4 vss rsil w=2u l=70u
xrf5 rf4 rf5 vss rsil w=2u l=70u
xrf6 rf5 rf6 vss rsil w=2u l=70u
xrf7 rf6 rf7 vss rsil w=2u l=70u
xrf8 rf7 rf8 vss rsil w=2u l=70u
xrf9 rf8 rf9 vss rsil w=2u l=70u
xrf10 rf9 rf10 vss rsil w=2u l=70u
xrf11 rf10 rf11 vss rsil w=2u l=70u
xrf12 rf11 rf12 vss rsil w=2u l=70u
xrf13 rf12 rf13 vss rsil w=2u l=70u
xrf14 rf13 rf14 vss rsil w=2u l=70u
xrf15 rf14 rf15 vss rsil w=2u l=70u
xrf16 rf15 rf16 vss rsil w=2u l=70u
xrf17 rf16 rf17 vss rsil w=2u l=70u
xrf18 rf17 rf18 vss rsil w=2u l=70u
xrf19 rf18 rf19 vss rsil w=2u l=70u
xrf20 rf19 rf20 vss rsil w=2u l=70u
xrf21 rf20 rf21 vss rsil w=2u l=70u
xrf22 rf21 rf22 vss rsil w=2u l=70u
xrf23 rf22 rf23 vss rsil w=2u l=70u
xrf24 rf23 rf24 vss rsil w=2u l=70u
xrf25 rf24 rf25 vss rsil w=2u l=70u
xrf26 rf25 rf26 vss rsil w=2u l=70u
xrf27 rf26 s vss rsil w=2u l=70u

* signal path
xstage1 s vag v1 n1 pb vdd vss gleq_stage1
xeap v1 vag gp nb vdd vss gleq_ea_p
xean v1 vcorr gn pb vdd vss gleq_ea_n
xcore gp gn out vag nb pb cmpp cmpn vddo vsso vdd vddd vss gleq_core $ output stage, sense devices and both comparators (the drawn core)

* nested Miller compensation, bottom plates on out
xrc1 n1 c1z vss rppd w=1u l=45u $ nulling resistor, 11.7 kohm
xcc1 c1z out cap_cmim w=73u l=73u $ outer Miller, 8.0 pF: unity-gain 1.26 MHz with 100 pF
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
