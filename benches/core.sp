* GLEQ core: output-stage current at which each comparator turns over

.include ../cells/gleq_core.spice
.include ../cells/gleq_bias.spice

xdut gp gn out vag nb pb cmpp cmpn vddo vsso vdd vddd 0 gleq_core
xbias iref nb pb vdd 0 gleq_bias

* Half of the bridge, returned at the bench's analog ground, and the output capacitance to ground.
* Returned at the vag pin (behind its 10 ohm), runs stopped with "timestep too small" at node out on
* comparator edges, 6 in 96 perturbed runs; returned here, 2 did, and none with the coarse step limit below.
rload out vag_s 250
cload out 0 100p

* phase detector inputs, about one standard-cell input each
ccmpp cmpp 0 5f
ccmpn cmpn 0 5f

* supplies ramp from zero in 2 us, so that no operating point is needed
.param vdd=3.3 vddd=1.2
vsup vdd_s 0 pwl(0 0 2u {vdd})
vsupd vddd_s 0 pwl(0 0 2u {vddd})
vag vag_s 0 pwl(0 0 2u {vdd/2})
rsup vdd_s vdd 0.5
rsupd vddd_s vddd 1
rag vag_s vag 10
iref vdd iref pwl(0 0 2u 10u)
riref vdd iref 100meg

* output-stage supply pins, each read through a 0 V source
vdo vdd vddo 0
vso vsso 0 0

* Gate drives, each a centre (dc) plus a sweep about it (pwl), from the error amplifiers' output impedance.
* The first run sweeps wide to find the gate voltage of 200 uA; the second sweeps 40 mV either side of it.
vgpc gpc 0 dc {vdd}
vgpr gp_s gpc pwl(0 0 4u 0 24u -1.6 25u 0)
vgnc gnc 0 dc 0
vgnr gn_s gnc pwl(0 0 25u 0 45u 1.6 46u 0)
rgp gp_s gp 10k
rgn gn_s gn 10k

.save v(gp_s) v(gn_s) v(gpc) v(vddd_s) v(cmpp) v(cmpn) i(vdo) i(vso)

.control
* coarse: gate voltage of 200 uA in each device, the other device off; steps of 20 ns at most, since the
* comparators switch within this fast sweep too
tran 100n 46u 0 20n uic
let ip = i(vdo) * 20 / 21
let in = i(vso) * 20 / 21
meas tran vgp_200 find v(gp_s) when ip=200u rise=1 td=4u
meas tran vgn_200 find v(gn_s) when in=200u rise=1 td=25u
meas tran vgp_off find v(gpc) at=20u
meas tran vddd_on find v(vddd_s) at=20u

* fine: 2 mV/us through each comparator's threshold and back, about 6 uA/us near 200 uA
let vp0 = vgp_200 - vgp_off + 0.04
let vp1 = vgp_200 - vgp_off - 0.04
let vn0 = vgn_200 - 0.04
let vn1 = vgn_200 + 0.04
let vh = vddd_on / 2
set vhalf = $&vh
alter @vgpr[pwl] = [ 0 0 4u 0 6u $&vp0 10u $&vp0 50u $&vp1 90u $&vp0 92u 0 ]
alter @vgnr[pwl] = [ 0 0 94u 0 96u $&vn0 100u $&vn0 140u $&vn1 180u $&vn0 182u 0 ]
tran 100n 184u uic
let ip = i(vdo) * 20 / 21
let in = i(vso) * 20 / 21
meas tran tp_up when v(cmpp)=$vhalf rise=1 td=10u
meas tran tp_dn when v(cmpp)=$vhalf fall=1 td=50u
meas tran tn_up when v(cmpn)=$vhalf rise=1 td=100u
meas tran tn_dn when v(cmpn)=$vhalf fall=1 td=140u
meas tran ip_up find ip at=$&tp_up
meas tran ip_dn find ip at=$&tp_dn
meas tran in_up find in at=$&tn_up
meas tran in_dn find in at=$&tn_dn

* the trip is the mean of the two crossings, so that the comparator's delay falls out; their gap is that delay
* at the sweep rate
let iq_trip_ua = (ip_up + ip_dn) / 2 * 1e6
print iq_trip_ua
let iq_trip_ua = (in_up + in_dn) / 2 * 1e6
print iq_trip_ua
let iq_gap_ua = (ip_up - ip_dn) * 1e6
print iq_gap_ua
let iq_gap_ua = (in_up - in_dn) * 1e6
print iq_gap_ua
.endc

.end
