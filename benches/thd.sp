* GLEQ thd: an idle run finds each half's settled HOLD, then a second run presets HOLD there (ACQ = 0) and
* drives 3 Vpp at 10 kHz from the reset release at 10 us to 210 us; the post analyses the second period, 110 to 210 us

.include ../cells/gleq.spice
.include driver.inc

xdut vdd 0 vddd vag iref inp inn outp outn cmpp_a cmpn_a cmpp_b cmpn_b
+ up_a dn_a fast_a preset_a up_b dn_b fast_b preset_b vddo_a vsso_a vddo_b vsso_b gleq

* bridge sensor
rload outp outn 500
cloadp outp 0 100p
cloadn outn 0 100p

* 2.134 Vpp differential from the 50 ohm sources for 3.0 Vpp out; zero in the idle run
.param vdd=3.3 vddd=1.2 amplitude=0 acquire=1 force=0 hold_a=0 hold_b=0
* supplies ramp from zero in 2 us, so that no operating point is needed
vsup vdd_s 0 pwl(0 0 2u {vdd})
vsupd vddd_s 0 pwl(0 0 2u {vddd})
vag vag_s 0 pwl(0 0 2u {vdd/2})
vinp_dc inp_m 0 pwl(0 0 2u {vdd/2})
vinn_dc inn_m 0 pwl(0 0 2u {vdd/2})
vinp inp_s inp_m sin(0 {amplitude} 10k 10u)
vinn inn_s inn_m sin(0 {-amplitude} 10k 10u)
iref vdd iref pwl(0 0 2u 10u)
riref vdd iref 100meg
vrst rst_s 0 pwl(0 0 10u 0 10.001u {vddd})
ven en_s 0 {vddd}
vacq acq_s 0 {acquire * vddd}

* bench preset of HOLD: held at the idle run's value through a switch until reset ends
vforce_a force_a 0 {hold_a}
vforce_b force_b 0 {hold_b}
vforce_on force_on 0 pwl(0 {force} 10u {force} 10.001u 0)
sforce_a xdut.xa.hold force_a force_on 0 bench_switch
sforce_b xdut.xb.hold force_b force_on 0 bench_switch
.model bench_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15

.control
* idle run: each half's settled HOLD, the mean of 40 to 60 us
save v(xdut.xa.hold) v(xdut.xb.hold)
* steps of 10 ns at most in both runs: a comparator or shifter that switched inside a longer step sent the
* solver's iterates away and stopped the run (doc/failures.md)
tran 50n 60u 0 10n uic
meas tran hold_a_idle avg v(xdut.xa.hold) from=40u to=60u
meas tran hold_b_idle avg v(xdut.xb.hold) from=40u to=60u
print hold_a_idle hold_b_idle
* tone run from the preset
alterparam hold_a = $&hold_a_idle
alterparam hold_b = $&hold_b_idle
alterparam amplitude = 0.5335
alterparam acquire = 0
alterparam force = 1
reset
save v(outp) v(outn) v(inp) v(inn)
tran 25n 210u 0 10n uic
set wr_singlescale
set wr_vecnames
wrdata thd_wave.txt v(outp) v(outn) v(inp) v(inn)
.endc
.end
