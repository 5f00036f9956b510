* GLEQ droop: the hold path frozen with EN low, HOLD 0.3 V above and below the replica's level, and the Iq change

.include ../cells/gleq_bias.spice
.include ../cells/gleq_cp.spice
.include ../cells/gleq_buf.spice
.include ../cells/gleq_half.spice

.param vdd=3.3 vddd=1.2

* hold path: the pump's switches off at the shifters' levels, through an output resistance of theirs
vsup vdd 0 {vdd}
vag_s vag_s 0 {vdd/2}
rag vag_s vag 10
iref_hold vdd iref_hold 10u
voff low_s 0 0
von high_s 0 {vdd}
rlow low_s low 2k
rhigh high_s high 2k
xbias_hold iref_hold nb_hold pb_hold vdd 0 gleq_bias
xcp_above low high low high low high low high hold_above rep_above nb_hold pb_hold vdd 0 gleq_cp
xbuf_above hold_above vag vcorr_above rep_above nb_hold pb_hold vdd 0 gleq_buf
xcp_below low high low high low high low high hold_below rep_below nb_hold pb_hold vdd 0 gleq_cp
xbuf_below hold_below vag vcorr_below rep_below nb_hold pb_hold vdd 0 gleq_buf

* Each HOLD starts from a bench source 0.3 V off its replica's level, through a 1 kohm conductance that v(release)
* takes to exactly zero at 10 us; the source also carries the AC test current that gives the capacitance on HOLD.
* ngspice's own switch stays open in AC whatever its control, hence the behavioural conductance.
eabove set_above 0 rep_above 0 1
vabove start_above set_above dc 0.3 ac 1
babove start_above hold_above i = v(start_above, hold_above) * v(release) * 1m
ebelow set_below 0 rep_below 0 1
vbelow start_below set_below dc -0.3 ac 1
bbelow start_below hold_below i = v(start_below, hold_below) * v(release) * 1m
vrelease release 0 pwl(0 1 10u 1 10.1u 0)

* one half for d ln(Iq)/d HOLD, its HOLD moved about the replica's level by v(offset), the detector's outputs low;
* on supplies of its own, which are turned off for the hold path's transient runs
vsup_half vdd_half 0 {vdd}
vsupd_half vddd_half 0 {vddd}
vag_half_s vag_half_s 0 {vdd/2}
rag_half vag_half_s vag_half 10
iref_half vdd_half iref_half 10u
xbias_half iref_half nb pb vdd_half 0 gleq_bias
xa in out out vag_half nb pb cmpp cmpn up dn fast preset vddo vsso vdd_half vddd_half 0 gleq_half
vin in vag_half 0
vdo vdd_half vddo 0
vso vsso 0 0
vdig up 0 0
rdn dn up 1
rfast fast up 1
rpreset preset up 1
ccmpp cmpp 0 5f
ccmpn cmpn 0 5f
voffset offset 0 0
bhold xa.hold 0 v = v(xa.rep) + v(offset)
vmid mid 0 {vdd/2}
rload out mid 250
cload out 0 100p

.save v(hold_above) v(hold_below) i(vabove) i(vbelow) i(vdo) i(vso)

.control
* HOLD's offset for the target Iq, by the secant method on ln(Iq) from the replica's level
set iq_target = 200e-6
op
let y = ln((i(vdo) + i(vso)) * 10 / 21 / $iq_target)
set x0 = 0
set y0 = "$&y"
let x = -y / 20
set x1 = "$&x"
repeat 5
  alter voffset dc = $x1
  op
  let y = ln((i(vdo) + i(vso)) * 10 / 21 / $iq_target)
  set y1 = "$&y"
  let slope = 20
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
* the run at the last offset tried (x0)
let iq = (i(vdo) + i(vso)) * 10 / 21 * 1e6
set iq_found = "$&iq"

* the sensitivity there, from HOLD 5 mV either side
let x = $x0 + 5e-3
set x_up = "$&x"
alter voffset dc = $x_up
op
let ln_iq = ln((i(vdo) + i(vso)) * 10 / 21)
set ln_up = "$&ln_iq"
let x = $x0 - 5e-3
set x_down = "$&x"
alter voffset dc = $x_down
op
let sensitivity = ($ln_up - ln((i(vdo) + i(vso)) * 10 / 21)) / 10e-3
set sensitivity = "$&sensitivity"

* the half off for the rest
alter vsup_half dc = 0
alter vsupd_half dc = 0
alter vag_half_s dc = 0
alter vmid dc = 0
alter iref_half dc = 0
alter voffset dc = 0

* capacitance on HOLD, from the current of the start source at 1 kHz before the release
ac lin 1 1k 1k
let capacitance = -imag(i(vabove)) / (2 * pi * 1e3)
set c_above = "$&capacitance"
let capacitance = -imag(i(vbelow)) / (2 * pi * 1e3)
set c_below = "$&capacitance"

* HOLD's slope by a least-squares line from 1 to 10 ms. The op current through the start source can't stand in:
* the kit's cap_cmim puts 55 mohm in series with each capacitor, and that conductance of 18 S leaves about 50 fA of
* round-off on HOLD's current, as large as the leakage itself.
* The figure comes from the second run, at a hundredth of the relative tolerance and a thousandth of the voltage
* tolerance. A slope made by the solver would change with them and a slope made by leakage does not, so the first
* run, at the configuration's tolerances, is printed against it.
foreach pass 1 2
  if $pass = 2
    option reltol=1e-6 vntol=1e-9
  end
  tran 10u 10m 0 20u
  let window = time ge 1m
  let t_mean = mean(time * window) / mean(window)
  let t_spread = mean(window * (time - t_mean)^2)
  let above = mean(window * (time - t_mean) * (v(hold_above) - mean(v(hold_above) * window) / mean(window))) / t_spread
  let below = mean(window * (time - t_mean) * (v(hold_below) - mean(v(hold_below) * window) / mean(window))) / t_spread
  if $pass = 1
    set loose_above = "$&above"
    set loose_below = "$&below"
  else
    set slope_above = "$&above"
    set slope_below = "$&below"
  end
end

let iq_ua = $iq_found
let sensitivity_per_v = $sensitivity
print iq_ua sensitivity_per_v

* Each side: HOLD's drift (signed), the net leakage into HOLD that it implies on the capacitance, the drift at the
* configuration's tolerances over the drift, and the Iq change in percent a millisecond as a magnitude
foreach side 1 -1
  if $side > 0
    echo "HOLD started 0.3 V above the replica's level"
    let drift_v_s = $slope_above
    let loose = $loose_above
    let capacitance = $c_above
  else
    echo "HOLD started 0.3 V below the replica's level"
    let drift_v_s = $slope_below
    let loose = $loose_below
    let capacitance = $c_below
  end
  let hold_pf = capacitance * 1e12
  let leak_fa = drift_v_s * capacitance * 1e15
  let tolerance_ratio = loose / drift_v_s
  let droop_pct_ms = abs(drift_v_s) * sensitivity_per_v * 100 * 1e-3
  print drift_v_s hold_pf leak_fa tolerance_ratio droop_pct_ms
end
.endc
.end
