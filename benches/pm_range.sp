* GLEQ pm_range: phase margin of one half's main loop by AC at the ends of the quiescent current's range of
* acquisition, with its share of the load (250 ohm, differential mode) and without it (common mode): HOLD 0.3 V
* below its preset, where the error amplifiers' minimum-current clamps carry the output stage, and HOLD drawn by
* a DC servo to ten times the target Iq

.include half_ac.inc

.param vdd=3.3 vddd=1.2 rl=250 offset=-0.3 gain=0 iq_target=2m

.control
* at = 1: the low end, HOLD 0.3 V below its preset; at = 0: the high end, the servo to 2 mA
foreach at 1 0
foreach load 250 1e9
  if $at = 1
    alterparam offset = -0.3
    alterparam gain = 0
  else
    alterparam offset = 0
    alterparam gain = 1e4
  end
  alterparam rl = $load
  reset
  op
  let held = v(xa.hold) - v(xa.rep)
  alterparam offset = $&held
  alterparam gain = 0
  reset
  op
  let iq = (i(vdo) + i(vso)) * 10 / 21 * 1e6
  if $at = 1
    let iq_low_ua = iq
    print iq_low_ua
  else
    let iq_high_ua = iq
    print iq_high_ua
  end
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
  echo "end $at (1 low, 0 high), half-load $load ohm"
  print pm_deg ugf_mhz
end
end
.endc
.end
