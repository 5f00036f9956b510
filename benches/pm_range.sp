* GLEQ pm_range: the loop gain of each half at the ends of acquisition, half A with HOLD 0.3 V below its preset and
* half B at ten times the target Iq; the pm bench's injections and windows, with the bench holding HOLD in place
* of the quiescent-current loop

.include ../cells/gleq.spice
.include driver.inc

xbias iref nb pb vdd 0 gleq_bias
xa inp outp fb_a vag nb pb cmpp_a cmpn_a up_a dn_a fast_a preset_a vddo_a vsso_a vdd vddd 0 gleq_half
xb inn outn fb_b vag nb pb cmpp_b cmpn_b up_b dn_b fast_b preset_b vddo_b vsso_b vdd vddd 0 gleq_half

* bridge sensor, its 500 ohm taken off for the last two windows
rload outp load_mid 500
sload load_mid outn load_on 0 load_switch
vload_on load_on 0 pwl(0 1 150u 1 150.001u 0)
.model load_switch sw vt=0.5 vh=0.1 ron=1m roff=1e12
cloadp outp 0 100p
cloadn outn 0 100p

.param vdd=3.3 vddd=1.2
vsup vdd_s 0 pwl(0 0 2u {vdd})
vsupd vddd_s 0 pwl(0 0 2u {vddd})
vag vag_s 0 pwl(0 0 2u {vdd/2})
vinp inp_s 0 pwl(0 0 2u {vdd/2})
vinn inn_s 0 pwl(0 0 2u {vdd/2})
iref vdd iref pwl(0 0 2u 10u)
riref vdd iref 100meg
vclk clk_s 0 sin({vddd/2} {vddd/2} 2meg)
vrst rst_s 0 pwl(0 0 10u 0 10.001u {vddd})
ven en_s 0 0
vacq acq_s 0 {vddd}

* From 12 us, after the preset has let HOLD go, until 80 us: half A's HOLD is held 0.3 V below the replica's
* preset level, the bottom of the range that acquisition covers, where the minimum-current clamps carry the output
* stage; half B's is drawn by a bench servo, a current of gservo per neper of Iq's error (at most 1 uA), to ten
* times the target. At 30 per volt of HOLD the servo's time constant is 10 pF / (30 x gservo) = 6.7 us. The loop
* stays frozen (EN = 0) throughout.
.param iq_high=2m gservo=50n
vservo_on servo_on 0 pwl(0 0 12u 0 12.1u 1 80u 1 80.1u 0)
rservo_on servo_on 0 1k
bforce_a force_a 0 v = v(xa.rep) - 0.3
sforce_a xa.hold force_a servo_on 0 bench_switch
.model bench_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15
bservo_b 0 xb.hold i = v(servo_on) * max(-1u, min(1u,
+ {gservo} * ln({iq_high} / max((i(vdo_b) + i(vso_b)) * 10 / 21, 1n))))

* The pm bench's injection windows moved 60 us earlier (gleq.measure.pm --shift): 30 us each from 90 us, each
* observed over its last 20 us: voltage with the load, current with the load, voltage without it, current
* without it. Every tone is a multiple of 50 kHz, so each window holds whole periods and starts where every
* tone is zero. The halves take interleaved tones.
.param vtone=1m itone=2u
btones_a tones_a 0 v = sin(2*pi*50k*time) + sin(2*pi*200k*time) + sin(2*pi*400k*time) + sin(2*pi*600k*time)
+ + sin(2*pi*800k*time) + sin(2*pi*1.0meg*time) + sin(2*pi*1.2meg*time) + sin(2*pi*1.5meg*time)
+ + sin(2*pi*2.0meg*time) + sin(2*pi*3.0meg*time)
btones_b tones_b 0 v = sin(2*pi*100k*time) + sin(2*pi*250k*time) + sin(2*pi*450k*time) + sin(2*pi*650k*time)
+ + sin(2*pi*850k*time) + sin(2*pi*1.05meg*time) + sin(2*pi*1.25meg*time) + sin(2*pi*1.55meg*time)
+ + sin(2*pi*2.05meg*time) + sin(2*pi*3.05meg*time)
bgate_v gate_v 0 v = u(time - 90u) - u(time - 120u) + u(time - 150u) - u(time - 180u)
bgate_i gate_i 0 v = u(time - 120u) - u(time - 150u) + u(time - 180u) - u(time - 210u)
rtones_a tones_a 0 1k
rtones_b tones_b 0 1k
rgate_v gate_v 0 1k
rgate_i gate_i 0 1k
bva fb_a outp v = {vtone} * v(gate_v) * v(tones_a)
bvb fb_b outn v = {vtone} * v(gate_v) * v(tones_b)
bia 0 fb_a i = {itone} * v(gate_i) * v(tones_a)
bib 0 fb_b i = {itone} * v(gate_i) * v(tones_b)
* the injected current, as a voltage for the record
bref_a ref_a 0 v = {itone} * v(tones_a)
bref_b ref_b 0 v = {itone} * v(tones_b)
rref_a ref_a 0 1k
rref_b ref_b 0 1k

.save v(outp) v(outn) v(fb_a) v(fb_b) i(bva) i(bvb) v(ref_a) v(ref_b) i(vdo_a) i(vso_a) i(vdo_b) i(vso_b)
+ v(xa.hold) v(xb.hold)

.control
option trtol=1
tran 10n 210u uic
let iq_a = (i(vdo_a) + i(vso_a)) * 10 / 21
let iq_b = (i(vdo_b) + i(vso_b)) * 10 / 21
meas tran iq_a_frozen avg iq_a from=86u to=90u
meas tran iq_b_frozen avg iq_b from=86u to=90u
meas tran iq_a_end avg iq_a from=190u to=210u
meas tran iq_b_end avg iq_b from=190u to=210u
meas tran hold_a_frozen avg v(xa.hold) from=86u to=90u
meas tran hold_b_frozen avg v(xb.hold) from=86u to=90u
let iq_low_ua = iq_a_frozen * 1e6
print iq_low_ua
let iq_high_ua = iq_b_frozen * 1e6
print iq_high_ua
* Iq at the end of the last window: the frozen loop's drift over the measurement
let iq_low_end_ua = iq_a_end * 1e6
print iq_low_end_ua
let iq_high_end_ua = iq_b_end * 1e6
print iq_high_end_ua
let hold_v = hold_a_frozen
print hold_v
let hold_v = hold_b_frozen
print hold_v
set wr_singlescale
set wr_vecnames
let ip_a = i(bva)
let ip_b = i(bvb)
wrdata pm_wave.txt v(outp) v(outn) v(fb_a) v(fb_b) ip_a ip_b v(ref_a) v(ref_b)
.endc
.end
