* GLEQ reach: HOLD started at each end of its range, half A 0.3 V above its preset and half B 0.3 V below, then
* the loop from there; settling counts from 10 us, when HOLD is let go. At the corners the halves are the same
* circuit, so one run serves both ends; the halves share the one co-simulated detector pair

.include ../cells/gleq.spice
.include driver.inc

xdut vdd 0 vddd vag iref inp inn outp outn cmpp_a cmpn_a cmpp_b cmpn_b
+ up_a dn_a fast_a preset_a up_b dn_b fast_b preset_b vddo_a vsso_a vddo_b vsso_b gleq

* bridge sensor
rload outp outn 500
cloadp outp 0 100p
cloadn outn 0 100p

* offset of half A's start from the preset; half B starts at the opposite end
.param vdd=3.3 vddd=1.2 offset=0.3
vsup vdd_s 0 pwl(0 0 2u {vdd})
vsupd vddd_s 0 pwl(0 0 2u {vddd})
vag vag_s 0 pwl(0 0 2u {vdd/2})
vinp inp_s 0 pwl(0 0 2u {vdd/2})
vinn inn_s 0 pwl(0 0 2u {vdd/2})
iref vdd iref pwl(0 0 2u 10u)
riref vdd iref 100meg
vrst rst_s 0 pwl(0 0 2u 0 2.001u {vddd})
* the detectors decide nothing (EN = 0) while HOLD is forced, so the loop starts at 10 us in its fast gear,
* as after a preset that far off
ven en_s 0 pwl(0 0 10u 0 10.001u {vddd})
vacq acq_s 0 {vddd}

* bench start of HOLD: the preset level moved by the offset, held through a switch from the end of reset
* (2 us) until 10 us; during reset the preset switch ties HOLD to the replica, which the force must not load
bforce_a force_a 0 v = v(xdut.xa.rep) + {offset}
bforce_b force_b 0 v = v(xdut.xb.rep) - {offset}
vforce_on force_on 0 pwl(0 0 2.5u 0 2.501u 1 10u 1 10.001u 0)
sforce_a xdut.xa.hold force_a force_on 0 bench_switch
sforce_b xdut.xb.hold force_b force_on 0 bench_switch
.model bench_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15

.save i(vdo_a) i(vso_a) i(vdo_b) i(vso_b)
+ v(xdut.xa.hold) v(xdut.xb.hold)

.control
set wr_singlescale
set wr_vecnames
* steps of 10 ns at most: a comparator or shifter that switched inside a longer step sent the solver's iterates
* away and stopped the run (doc/failures.md)
tran 50n 230u 0 10n uic
let iq_a = (i(vdo_a) + i(vso_a)) * 10 / 21
let iq_b = (i(vdo_b) + i(vso_b)) * 10 / 21
meas tran hold_a_start find v(xdut.xa.hold) at=9u
meas tran hold_b_start find v(xdut.xb.hold) at=9u
wrdata reach_a_high.txt iq_a iq_b
.endc
.end
