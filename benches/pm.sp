* GLEQ pm: phase margin of one half's main loop by AC at the target Iq, with its share of the load and without it
* No mismatch is applied at the corners, so the two halves are the same circuit and one stands for both. With the
* 500 ohm between the outputs driven in differential mode, each half sees 250 ohm to the load's midpoint; in common
* mode it sees none. A DC servo on HOLD brings Iq to its 200 uA target, about which the settled loop rests within
* the comparators' 2.5% window; the AC run then holds HOLD where the servo left it.

.include half_ac.inc

.param vdd=3.3 vddd=1.2 rl=250 offset=0 gain=1e4 iq_target=200u

.control
foreach load 250 1e9
  alterparam rl = $load
  alterparam offset = 0
  alterparam gain = 1e4
  reset
  op
  let held = v(xa.hold) - v(xa.rep)
  alterparam offset = $&held
  alterparam gain = 0
  reset
  op
  let iq_op_ua = (i(vdo) + i(vso)) * 10 / 21 * 1e6
  print iq_op_ua
  ac dec 40 1k 300meg
  let loop_db = db(-v(out) / v(fb))
  let loop_deg = 180 / pi * cph(-v(out) / v(fb))
  * a failed measure keeps its old value: the sentinels make one fail the row instead
  let ugf = -1
  let phase_at_ugf = -1e3
  meas ac ugf when loop_db=0 fall=1
  meas ac phase_at_ugf find loop_deg when loop_db=0 fall=1
  let pm_deg = 180 + phase_at_ugf
  let ugf_mhz = ugf / 1e6
  echo "half-load $load ohm"
  print pm_deg ugf_mhz
end
.endc
.end
