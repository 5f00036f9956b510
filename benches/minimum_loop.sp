* GLEQ minimum_loop: loop gain of each error amplifier's minimum-current loop, broken at its replica's gate
* ea_p's loop runs from its output gp through the replica xmr (one MP finger at 1/20), the mirror xmd1 and xmd2
* against the 5 uA reference xmref, the diode xmd3 and the clamp xmcl back to gp; ea_n's runs the same way on gn.
* One half with its main loop closed and HOLD from a bench source in place of the pump (gleq_half_held), in the
* two states where an output device runs under 100 uA and its clamp carries it: HOLD at the bottom of its range
* (0.2 V) at idle, with the 250 ohm half-load and without it, and HOLD at the replica's preset level with the
* output driven 0.75 V below VAG (MP clamped) or above it (MN clamped) into the 250 ohm, the peak of 3 Vpp.
* ea_n's clamp carries under 1 uA at idle without the load, where its loop gain only just reaches 1 (ss_hot),
* so that case is left out.

.param vdd=3.3 vddd=1.2

xbias iref nb pb vdd 0 gleq_bias
xa in out out vag hold nb pb cmpp cmpn vddo vsso vdd vddd 0 gleq_half_held

vsup vdd 0 {vdd}
vsupd vddd 0 {vddd}
vag_s vag_s 0 {vdd/2}
rag vag_s vag 10
vin in vag 0
iref vdd iref 10u
vdo vdd vddo 0
vso vsso 0 0
ccmpp cmpp 0 5f
ccmpn cmpn 0 5f
vhold hold 0 0.6

* the half-load to the bridge's midpoint, held at mid-supply
vmid mid 0 {vdd/2}
rload out mid 250
cload out 0 100p

.options rshunt=1e12

.control
set wr_vecnames
set wr_singlescale
op
let preset = v(xa.rep)
set sides = ( p p p n n )
set cases = ( bottom_loaded bottom_unloaded swing bottom_loaded swing )
set holds = ( 0.2 0.2 "$&preset" 0.2 "$&preset" )
set loads = ( 250 1e9 250 250 250 )
set inputs = ( 0 0 0.528 0 -0.528 )
foreach index 1 2 3 4 5
  set side = $sides[$index]
  set case = {$side}_{$cases[$index]}
  alter vhold dc = $holds[$index]
  alter rload = $loads[$index]
  alter vin dc = $inputs[$index]
  op
  let out_v = v(out) - v(vag)
  let ip_ua = i(vdo) * 20 / 21 * 1e6
  let in_ua = i(vso) * 20 / 21 * 1e6
  let clamp_p_ua = @n.xa.xeap.xmcl.nsg13_hv_nmos[ids] * 1e6
  let clamp_n_ua = -@n.xa.xean.xmcl.nsg13_hv_pmos[ids] * 1e6
  echo "case $case"
  print out_v ip_ua in_ua clamp_p_ua clamp_n_ua

  * voltage injection, then current injection, at the replica's gate
  alter @v.xa.xea{$side}.vprobe_out[acmag] = 1
  alter @i.xa.xea{$side}.iprobe_out[acmag] = 0
  ac dec 20 1k 1g
  let tv = -v(xa.g{$side}) / v(xa.xea{$side}.out_break)
  set voltage = $curplot
  alter @v.xa.xea{$side}.vprobe_out[acmag] = 0
  alter @i.xa.xea{$side}.iprobe_out[acmag] = 1
  ac dec 20 1k 1g
  let ti = -(1 + i(v.xa.xea{$side}.vprobe_out)) / i(v.xa.xea{$side}.vprobe_out)
  let tv_re = real({$voltage}.tv)
  let tv_im = imag({$voltage}.tv)
  let ti_re = real(ti)
  let ti_im = imag(ti)
  wrdata loop_{$case}.txt tv_re tv_im ti_re ti_im
  alter @i.xa.xea{$side}.iprobe_out[acmag] = 0
end
.endc
.end
