* GLEQ settle: supplies, VAG and IREF ramp in 10 us, reset released at 12 us, 200 us: a settling time up to
* 170 us lies before the final 20 us window

.include ../cells/gleq.spice
.include driver.inc

xdut vdd 0 vddd vag iref inp inn outp outn cmpp_a cmpn_a cmpp_b cmpn_b
+ up_a dn_a fast_a preset_a up_b dn_b fast_b preset_b vddo_a vsso_a vddo_b vsso_b gleq

* bridge sensor
rload outp outn 500
cloadp outp 0 100p
cloadn outn 0 100p

.param vdd=3.3 vddd=1.2
vsup vdd_s 0 pwl(0 0 10u {vdd})
vsupd vddd_s 0 pwl(0 0 10u {vddd})
vag vag_s 0 pwl(0 0 10u {vdd/2})
vinp inp_s 0 pwl(0 0 10u {vdd/2})
vinn inn_s 0 pwl(0 0 10u {vdd/2})
iref vdd iref pwl(0 0 10u 10u)
riref vdd iref 100meg
vrst rst_s 0 pwl(0 0 12u 0 12.001u {vddd})
ven en_s 0 {vddd}
vacq acq_s 0 {vddd}

.save i(vdo_a) i(vso_a) i(vdo_b) i(vso_b)

.control
* steps of 10 ns at most: a comparator or shifter that switched inside a longer step sent the solver's iterates
* away and stopped the run (doc/failures.md)
tran 50n 200u 0 10n uic
let iq_a = (i(vdo_a) + i(vso_a)) * 10 / 21
let iq_b = (i(vdo_b) + i(vso_b)) * 10 / 21
set wr_singlescale
set wr_vecnames
wrdata settle_iq.txt iq_a iq_b
.endc
.end
