* GLEQ pm_range: phase margin of one half's main loop by AC at the ends of the quiescent current's range of
* acquisition, with its share of the load (250 ohm, differential mode) and without it (common mode): HOLD 0.3 V
* below its preset, where the error amplifiers' minimum-current clamps carry the output stage, and HOLD set by a
* search for ten times the target Iq

.include half_ac.inc

.param vdd=3.3 vddd=1.2 rl=250 offset=-0.3

.control
* at = 1: the low end, HOLD 0.3 V below its preset; at = 0: the high end, Iq at 2 mA
foreach at 1 0
foreach load 250 1e9
  alterparam rl = $load
  if $at = 1
    alterparam offset = -0.3
    reset
    op
  else
    set iq_target = 2e-3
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
  end
  let iq = (i(vdo) + i(vso)) * 10 / 21 * 1e6
  if $at = 1
    let iq_low_ua = iq
    print iq_low_ua
  else
    let iq_high_ua = iq
    print iq_high_ua
  end
  ac dec 40 1k 300meg
  * the loop gain of each case, for gleq.measure.pm
  let loop_db = db(-v(out) / v(fb))
  let loop_deg = 180 / pi * cph(-v(out) / v(fb))
  set wr_vecnames
  set wr_singlescale
  if $at = 1
    set end = low
  else
    set end = high
  end
  if $load = 250
    wrdata loop_{$end}_loaded.txt loop_db loop_deg
  else
    wrdata loop_{$end}_unloaded.txt loop_db loop_deg
  end
end
end
.endc
.end
