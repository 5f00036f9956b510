* GLEQ peak: the output stage's peak current with its gates at full drive and the output 0.8 V from its rail

* At the positive peak of 3 Vpp differential a half's output sits 0.75 V above VAG, 0.82 V under vdd at 3.135 V,
* and MP sources 3 mA into the bridge and 0.11 mA into rf; the negative peak is the mirror image for MN.
* drive = 1: MP sources with the output at vdd - 0.8 V; drive = 0: MN sinks with the output at 0.8 V

xbias iref nb pb vdd 0 gleq_bias

* the core alone, its gates at the ends of the error amplifiers' budgeted swing
* (ea_p 1.5 V to vdd - 0.2 V, ea_n 0.2 V to 1.8 V), the other device at its off level
xcore gp gn out vag nb pb cmpp cmpn vddo vsso vdd vddd 0 gleq_core
vgp gp_s 0 {drive > 0.5 ? 1.5 : vdd - 0.2}
vgn gn_s 0 {drive > 0.5 ? 0.2 : 1.8}
rgp gp_s gp 10k
rgn gn_s gn 10k
vout out 0 {drive > 0.5 ? vdd - 0.8 : 0.8}
vdo vdd vddo 0
vso vsso 0 0

* the same with the gates driven by ea_p and ea_n themselves, from stage1 with its input 50 mV off VAG:
* what the amplifiers reach into the core's gates
xstage1 s vag v1 n1 pb vdd 0 gleq_stage1
xeap v1 vag gpe nb pb vdd 0 gleq_ea_p
xean v1 vag gne nb pb vdd 0 gleq_ea_n
xcoree gpe gne oute vag nb pb cmppe cmpne vddoe vssoe vdd vddd 0 gleq_core
vs s_s 0 {drive > 0.5 ? vdd/2 - 0.05 : vdd/2 + 0.05}
rs s_s s 1k
voute oute 0 {drive > 0.5 ? vdd - 0.8 : 0.8}
vdoe vdd vddoe 0
vsoe vssoe 0 0

.param vdd=3.3 vddd=1.2 drive=1
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.5
vsupd vddd 0 {vddd}
vag vag_s 0 {vdd/2}
rag vag_s vag 10
iref vdd iref 10u

.control
op
let peak_ma = i(vout) * 1e3
print peak_ma
let peak_ma = i(voute) * 1e3
print peak_ma
let ea_p_low_v = v(gpe)
print ea_p_low_v
let vddo_ma = i(vdo) * 1e3
print vddo_ma
alterparam drive = 0
reset
op
let peak_ma = -i(vout) * 1e3
print peak_ma
let peak_ma = -i(voute) * 1e3
print peak_ma
let ea_n_high_v = v(gne)
print ea_n_high_v
let vsso_ma = i(vso) * 1e3
print vsso_ma
.endc
.end
