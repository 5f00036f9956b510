* GLEQ clamp_loop: loop gain of each comparator's clamp loop, broken at the clamps' gates
* The P comparator's loop runs from sp through the cascode xpmc to px, the gain stage xpma to py, and the clamps
* xpmfp (sense current over the reference) and xpmfn (under it) back to sp; the N comparator's runs through
* xnmc, nx, xnma, ny and the clamps xnmfn and xnmfp. The core is its schematic (the loops lie inside the drawn
* core, whose extracted netlist is flat), its gates driven as in the core bench, each output device held at a
* current that puts its sense current beyond the comparators' window: none, half, twice and three times the target.

.param vdd=3.3 vddd=1.2

xdut gp gn out vag nb pb cmpp cmpn vddo vsso vdd vddd 0 gleq_core
xbias iref nb pb vdd 0 gleq_bias

* half of the bridge, and the phase detector's inputs
rload out vag_s 250
cload out 0 100p
ccmpp cmpp 0 5f
ccmpn cmpn 0 5f

vsup vdd 0 {vdd}
vsupd vddd 0 {vddd}
vag_s vag_s 0 {vdd/2}
rag vag_s vag 10
iref vdd iref 10u
vdo vdd vddo 0
vso vsso 0 0

* gate drives from the error amplifiers' output impedance
vgp gp_s 0 {vdd}
vgn gn_s 0 0
rgp gp_s gp 10k
rgn gn_s gn 10k

.control
set wr_vecnames
set wr_singlescale

* gate voltages of each case's output current, the other device off
op
let top = v(vdd)
set top = "$&top"
dc vgp $top 1.2 -5m
let ip = i(vdo) * 20 / 21
meas dc gp_half find v(gp_s) when ip=100u cross=1
meas dc gp_double find v(gp_s) when ip=400u cross=1
meas dc gp_triple find v(gp_s) when ip=600u cross=1
set gp_levels = ( $top "$&gp_half" "$&gp_double" "$&gp_triple" )
alter vgp dc = $top
dc vgn 0 2.1 5m
let in = i(vso) * 20 / 21
meas dc gn_half find v(gn_s) when in=100u cross=1
meas dc gn_double find v(gn_s) when in=400u cross=1
meas dc gn_triple find v(gn_s) when in=600u cross=1
set gn_levels = ( 0 "$&gn_half" "$&gn_double" "$&gn_triple" )

set cases = ( none half double triple )
foreach index 1 2 3 4
  set case = $cases[$index]
  alter vgp dc = $gp_levels[$index]
  alter vgn dc = $gn_levels[$index]
  op
  let ip_ua = i(vdo) * 20 / 21 * 1e6
  let in_ua = i(vso) * 20 / 21 * 1e6
  echo "case $case"
  print ip_ua in_ua

  foreach side p n
    * voltage injection, then current injection, at the clamps' gates
    alter @v.xdut.vprobe_{$side}y[acmag] = 1
    alter @i.xdut.iprobe_{$side}y[acmag] = 0
    ac dec 20 1 10g
    let tv = -v(xdut.{$side}y) / v(xdut.{$side}y_break)
    set voltage = $curplot
    alter @v.xdut.vprobe_{$side}y[acmag] = 0
    alter @i.xdut.iprobe_{$side}y[acmag] = 1
    ac dec 20 1 10g
    let ti = -(1 + i(v.xdut.vprobe_{$side}y)) / i(v.xdut.vprobe_{$side}y)
    let tv_re = real({$voltage}.tv)
    let tv_im = imag({$voltage}.tv)
    let ti_re = real(ti)
    let ti_im = imag(ti)
    wrdata loop_{$side}_{$case}.txt tv_re tv_im ti_re ti_im
    alter @i.xdut.iprobe_{$side}y[acmag] = 0
  end
end
.endc
.end
