* GLEQ buf: the hold buffer and attenuator alone at its preset, noise at VCORR and the attenuator's share

.include ../cells/gleq_bias.spice
.include ../cells/gleq_buf.spice

.param vdd=3.3
vdd vdd 0 {vdd}
vag vag 0 {vdd/2}
iref vdd iref 10u
xbias iref nb pb vdd 0 gleq_bias
xbuf hold vag vcorr rep nb pb vdd 0 gleq_buf

* hold at the preset, from a bench copy of the replica's level
ehold hold_preset 0 rep 0 1
vhold hold hold_preset dc 0 ac 1

.control
op
let vcorr_preset_mv = (v(vcorr) - v(vag)) * 1e3
print vcorr_preset_mv
ac dec 10 1k 10meg
meas ac gain_db find vdb(vcorr) at=10k
let k_inverse = 1 / 10^(gain_db / 20)
print k_inverse

* noise densities at 10 kHz (point 10 of the sweep), in nV/rtHz
noise v(vcorr) vhold dec 10 1k 10meg 1
setplot noise1
let attenuator = onoise_n.xbuf.xrb.nr1^2 + onoise_n.xbuf.xrt.nr1^2
let follower = onoise_n.xbuf.xm1.nsg13_hv_pmos^2 + onoise_n.xbuf.xm2.nsg13_hv_pmos^2
let vcorr_noise_nv = onoise_spectrum[10] * 1e9
let res_noise_nv = sqrt(attenuator[10]) * 1e9
let follower_noise_nv = sqrt(follower[10]) * 1e9
print vcorr_noise_nv res_noise_nv follower_noise_nv
.endc
.end
