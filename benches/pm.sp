* GLEQ pm: phase margin of one half's main loop by AC at the target Iq, with its share of the load and without it
* No mismatch is applied at the corners, so the two halves are the same circuit and one stands for both. With the
* 500 ohm between the outputs driven in differential mode, each half sees 250 ohm to the load's midpoint; in common
* mode it sees none. HOLD is set by a search for the 200 uA target, about which the settled loop rests within the
* comparators' 2.5% window.

.include half_ac.inc

.param vdd=3.3 vddd=1.2 rl=250 offset=0

.control
foreach load 250 1e9
  alterparam rl = $load
  set iq_target = 200e-6
  * HOLD's offset for the target Iq, by the secant method on ln(Iq) from the preset (about 13 per volt); each op
  * makes a plot of its own, so the search keeps its numbers in variables
  alterparam offset = 0
  reset
  op
  let y = ln((i(vdo) + i(vso)) * 10 / 21 / $iq_target)
  set x0 = 0
  set y0 = "$&y"
  let x = -y / 13
  set x1 = "$&x"
  repeat 4
    alterparam offset = $x1
    reset
    op
    let y = ln((i(vdo) + i(vso)) * 10 / 21 / $iq_target)
    set y1 = "$&y"
    let slope = 13
    if abs($x1 - $x0) gt 1e-9
      let slope = ($y1 - $y0) / ($x1 - $x0)
    end
    if slope lt 3
      let slope = 3
    end
    let x = $x1 - $y1 / slope
    set x0 = $x1
    set y0 = $y1
    set x1 = "$&x"
  end
  * the run at the last offset tried (x0), which the AC analysis repeats as its operating point
  let iq_op_ua = (i(vdo) + i(vso)) * 10 / 21 * 1e6
  print iq_op_ua
  ac dec 40 1k 300meg
  * the loop gain of each case, for gleq.measure.pm and the datasheet's curve
  let loop_db = db(-v(out) / v(fb))
  let loop_deg = 180 / pi * cph(-v(out) / v(fb))
  set wr_vecnames
  set wr_singlescale
  if $load = 250
    wrdata loop_loaded.txt loop_db loop_deg
  else
    wrdata loop_unloaded.txt loop_db loop_deg
  end
end
.endc
.end
