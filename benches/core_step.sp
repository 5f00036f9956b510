* GLEQ core_step: response of each comparator's gain node to a step of its sense current through the clamp region
* The output devices' gates step together from the current of half the target (100 uA, the reference's clamp
* holds the comparator) to twice it (400 uA, the sense current's clamp) and back, with 10 ns edges through the
* error amplifiers' output impedance, and py and nx's gain node ny are written for gleq.measure.step.

.include ../cells/gleq_core.spice
.include ../cells/gleq_bias.spice

xdut gp gn out vag nb pb cmpp cmpn vddo vsso vdd vddd 0 gleq_core
xbias iref nb pb vdd 0 gleq_bias

* half of the bridge, and the phase detector's inputs
rload out vag_s 250
cload out 0 100p
ccmpp cmpp 0 5f
ccmpn cmpn 0 5f

.param vdd=3.3 vddd=1.2
vsup vdd 0 {vdd}
vsupd vddd 0 {vddd}
vag_s vag_s 0 {vdd/2}
rag vag_s vag 10
iref vdd iref 10u
vdo vdd vddo 0
vso vsso 0 0

* gate drives from the error amplifiers' output impedance
vgp gp_s 0 pwl(0 {vdd})
vgn gn_s 0 pwl(0 0)
rgp gp_s gp 10k
rgn gn_s gn 10k

.save v(xdut.py) v(xdut.ny) v(vdd) v(gp_s) v(gn_s) i(vdo) i(vso)

.control
* gate voltages of 100 and 400 uA in each output device, the other device off
op
let top = v(vdd)
set top = "$&top"
dc vgp $top 1.2 -5m
let ip = i(vdo) * 20 / 21
meas dc gp_half find v(gp_s) when ip=100u cross=1
meas dc gp_double find v(gp_s) when ip=400u cross=1
set gp_half = "$&gp_half"
set gp_double = "$&gp_double"
alter vgp dc = $top
dc vgn 0 2.1 5m
let in = i(vso) * 20 / 21
meas dc gn_half find v(gn_s) when in=100u cross=1
meas dc gn_double find v(gn_s) when in=400u cross=1
set gn_half = "$&gn_half"
set gn_double = "$&gn_double"

* up at 200 ns, down at 1.2 us; steps of 0.25 ns at most resolve the clamp loops' 100 to 200 MHz
alter @vgp[pwl] = [ 0 $gp_half 200n $gp_half 210n $gp_double 1.2u $gp_double 1.21u $gp_half ]
alter @vgn[pwl] = [ 0 $gn_half 200n $gn_half 210n $gn_double 1.2u $gn_double 1.21u $gn_half ]
tran 0.1n 2.2u 0 0.25n
set wr_vecnames
set wr_singlescale
wrdata step.txt v(xdut.py) v(xdut.ny) i(vdo) i(vso)
.endc

.end
