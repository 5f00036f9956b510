* GLEQ idle: the quiescent-current loop from preset, both halves, gleq_pd_pair co-simulated

.include ../cells/gleq.spice
.include driver.inc

xdut vdd 0 vddd vag iref inp inn outp outn cmpp_a cmpn_a cmpp_b cmpn_b
+ up_a dn_a fast_a preset_a up_b dn_b fast_b preset_b vddo_a vsso_a vddo_b vsso_b gleq

* bridge sensor
rload outp outn 500
cloadp outp 0 100p
cloadn outn 0 100p

.param vdd=3.3 vddd=1.2
* supplies ramp from zero in 2 us, so that no operating point is needed
vsup vdd_s 0 pwl(0 0 2u {vdd})
vsupd vddd_s 0 pwl(0 0 2u {vddd})
vag vag_s 0 pwl(0 0 2u {vdd/2})
vinp inp_s 0 pwl(0 0 2u {vdd/2})
vinn inn_s 0 pwl(0 0 2u {vdd/2})
iref vdd iref pwl(0 0 2u 10u)
riref vdd iref 100meg
vrst rst_s 0 pwl(0 0 10u 0 10.001u {vddd})
ven en_s 0 {vddd}
vacq acq_s 0 {vddd}

.save v(outp) v(outn) v(vdd_s) v(vddd_s) v(xdut.xa.hold) v(xdut.xb.hold) i(vsup) i(vsupd)
+ i(vdo_a) i(vso_a) i(vdo_b) i(vso_b)

.control
* steps of 10 ns at most: a comparator or shifter that switched inside a longer step sent the solver's iterates
* away and stopped the run (doc/failures.md)
tran 50n 120u 0 10n uic
let iq_a = (i(vdo_a) + i(vso_a)) * 10 / 21
let iq_b = (i(vdo_b) + i(vso_b)) * 10 / 21
let vos = v(outp) - v(outn)
let p_supply = -i(vsup) * v(vdd_s) - i(vsupd) * v(vddd_s)
meas tran iq_a_avg avg iq_a from=100u to=120u
meas tran iq_b_avg avg iq_b from=100u to=120u
meas tran iq_a_open avg iq_a from=8u to=10u
meas tran iq_b_open avg iq_b from=8u to=10u
meas tran vos_avg avg vos from=100u to=120u
meas tran p_avg avg p_supply from=100u to=120u
meas tran vdd_avg avg v(vdd_s) from=100u to=120u
meas tran hold_a avg v(xdut.xa.hold) from=100u to=120u
meas tran hold_b avg v(xdut.xb.hold) from=100u to=120u
let iq_ua = iq_a_avg * 1e6
print iq_ua
let iq_ua = iq_b_avg * 1e6
print iq_ua
let iq_open_ua = iq_a_open * 1e6
print iq_open_ua
let iq_open_ua = iq_b_open * 1e6
print iq_open_ua
let vos_mv = vos_avg * 1e3
print vos_mv
* load current excluded: the current that the offset drives through 500 ohm, drawn from vdd
let p_mw = (p_avg - abs(vos_avg) / 500 * vdd_avg) * 1e3
print p_mw
let hold_v = hold_a
print hold_v
let hold_v = hold_b
print hold_v
.endc
.end
