* GLEQ settle_late: VDDD ramps 20 us after VDD, and reset ends once VDDD is up
* the detector's outputs reach the level shifters through standard-cell buffers on VDDD, so that they fall with it

.include ../cells/gleq.spice
.include driver.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

xdut vdd 0 vddd vag iref inp inn outp outn cmpp_a cmpn_a cmpp_b cmpn_b
+ up_a_h dn_a_h fast_a_h preset_a_h up_b_h dn_b_h fast_b_h preset_b_h vddo_a vsso_a vddo_b vsso_b gleq

* output buffers of the detector's cells, after the 2 kohm drivers of the digital boundary
xbuf1 up_a_h up_a vddd 0 sg13g2_buf_1
xbuf2 dn_a_h dn_a vddd 0 sg13g2_buf_1
xbuf3 fast_a_h fast_a vddd 0 sg13g2_buf_1
xbuf4 preset_a_h preset_a vddd 0 sg13g2_buf_1
xbuf5 up_b_h up_b vddd 0 sg13g2_buf_1
xbuf6 dn_b_h dn_b vddd 0 sg13g2_buf_1
xbuf7 fast_b_h fast_b vddd 0 sg13g2_buf_1
xbuf8 preset_b_h preset_b vddd 0 sg13g2_buf_1

* bridge sensor
rload outp outn 500
cloadp outp 0 100p
cloadn outn 0 100p

.param vdd=3.3 vddd=1.2
vsup vdd_s 0 pwl(0 0 10u {vdd})
vsupd vddd_s 0 pwl(0 0 20u 0 30u {vddd})
vag vag_s 0 pwl(0 0 10u {vdd/2})
vinp inp_s 0 pwl(0 0 10u {vdd/2})
vinn inn_s 0 pwl(0 0 10u {vdd/2})
iref vdd iref pwl(0 0 10u 10u)
riref vdd iref 100meg
vrst rst_s 0 pwl(0 0 32u 0 32.001u {vddd})
ven en_s 0 {vddd}
vacq acq_s 0 {vddd}

.save i(vdo_a) i(vso_a) i(vdo_b) i(vso_b) v(xdut.xa.hold) v(xdut.xb.hold) v(xdut.xa.rep) v(xdut.xb.rep)

.control
* steps of 10 ns at most: a comparator or shifter that switched inside a longer step sent the solver's iterates
* away and stopped the run (doc/failures.md)
tran 50n 250u 0 10n uic
let iq_a = (i(vdo_a) + i(vso_a)) * 10 / 21
let iq_b = (i(vdo_b) + i(vso_b)) * 10 / 21
* HOLD against the preset level from VDD's settling until reset ends: a pump pulse would show here
let off_a = abs(v(xdut.xa.hold) - v(xdut.xa.rep))
let off_b = abs(v(xdut.xb.hold) - v(xdut.xb.rep))
meas tran off_a_max max off_a from=20u to=32u
meas tran off_b_max max off_b from=20u to=32u
let hold_move_mv = off_a_max * 1e3
print hold_move_mv
let hold_move_mv = off_b_max * 1e3
print hold_move_mv
set wr_singlescale
set wr_vecnames
wrdata settle_iq.txt iq_a iq_b
.endc
.end
