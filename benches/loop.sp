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
  echo "hold offset $step V, load $load ohm, iq $iq_now uA"
  * the loop gain of each case, for gleq.measure.pm
  let loop_db = db(-v(out) / v(fb))
  let loop_deg = 180 / pi * cph(-v(out) / v(fb))
  set wr_vecnames
  set wr_singlescale
  if $step = 0
    set point = preset
  end
  if $step = 0.3
    set point = above
  end
  if $step = -0.06
    set point = edge
  end
  if $step = -0.3
    set point = below
  end
  if $load = 250
    wrdata loop_{$point}_loaded.txt loop_db loop_deg
  else
    wrdata loop_{$point}_unloaded.txt loop_db loop_deg
  end
end
end
.endc
.end
