* GLEQ loop: one half's main-loop gain by AC, HOLD held at offsets about its preset, with the half-load and without:
* the gain margin, and the phase margin where the minimum-current clamps take over (0.06 V below the preset)

.include half_ac.inc

* HOLD at the replica's preset level moved by offset
.param vdd=3.3 vddd=1.2 offset=0 rl=1e9

.control
foreach load 1e9 250
foreach step 0 0.3 -0.06 -0.3
  alterparam offset = $step
  alterparam rl = $load
  reset
  op
  let iq = (i(vdo) + i(vso)) * 10 / 21 * 1e6
  set iq_now = "$&iq"
  ac dec 20 1k 300meg
  let loop_db = db(-v(out) / v(fb))
  let loop_deg = 180 / pi * cph(-v(out) / v(fb))
  * a failed measure keeps its old value: the sentinel makes one show as a margin of -820 deg
  let phase_at_ugf = -1e3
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
