* GLEQ loop: one half's main-loop gain by AC, HOLD held at offsets about its preset, with the half-load and without
* the time-domain pm benches end their tones at 3 MHz; this one sees the gain margin too

.include ../cells/gleq_half.spice

xbias iref nb pb vdd 0 gleq_bias
xa in out fb vag nb pb cmpp cmpn up dn fast preset vddo vsso vdd vddd 0 gleq_half

* the loop broken between the output and its feedback resistor: v(fb) = v(out) + vinj
vinj fb out dc 0 ac 1

.param vdd=3.3 vddd=1.2 offset=0 rl=1e9
vsup vdd 0 {vdd}
vsupd vddd 0 {vddd}
vag_s vag_s 0 {vdd/2}
rag vag_s vag 10
vin in vag 0
iref vdd iref 10u
vdo vdd vddo 0
vso vsso 0 0

* detector outputs low: preset off, no pump pulse
vdig up 0 0
rdn dn up 1
rfast fast up 1
rpreset preset up 1
ccmpp cmpp 0 5f
ccmpn cmpn 0 5f

* HOLD from the replica's preset level, moved by the offset
bhold xa.hold 0 v = v(xa.rep) + {offset}

* the half-load returns to an ideal mid-supply, apart from the VAG pin, whose 10 ohm would feed it back into stage1
vmid mid 0 {vdd/2}
rload out mid {rl}
cload out 0 100p

.control
foreach load 1e9 250
foreach step -0.3 -0.06 0 0.3
  alterparam offset = $step
  alterparam rl = $load
  reset
  op
  let iq = (i(vdo) + i(vso)) * 10 / 21 * 1e6
  set iq_now = "$&iq"
  ac dec 20 1k 300meg
  let loop_db = db(-v(out) / v(fb))
  let loop_deg = 180 / pi * cph(-v(out) / v(fb))
  meas ac ugf when loop_db=0 fall=1
  meas ac phase_at_ugf find loop_deg when loop_db=0 fall=1
  * the highest gain wherever the phase lies beyond -180 deg; -200 dB where it never does
  let beyond = loop_deg lt -180
  let gain_beyond = loop_db * beyond - 200 * (1 - beyond)
  meas ac peak_db max gain_beyond
  echo "hold offset $step V, load $load ohm, iq $iq_now uA"
  let pm_ac_deg = 180 + phase_at_ugf
  let gm_db = -peak_db
  print pm_ac_deg gm_db
end
end
.endc
.end
