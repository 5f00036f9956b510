* GLEQ dump_loop: loop gain of the charge pump's dump buffer, broken at the gate of its (-) input
* The buffer (xmi1, xmi2, xml1, xml2, tail xma) holds the dump node dmp at HOLD in unity feedback, its dominant
* pole on the 0.5 pF xcd. HOLD is held by a bench source at each end and the middle of its 0.2 V to VAG range,
* with the pump idle: every current steered into dmp, the preset off, and the buffer of the half reading HOLD.

.param vdd=3.3 vddd=1.2

xbias iref nb pb vdd 0 gleq_bias
xcp 0 vdd 0 vdd 0 vdd 0 vdd hold rep nb pb vdd 0 gleq_cp
xbuf hold vag vcorr rep nb pb vdd 0 gleq_buf

vsup vdd 0 {vdd}
vag_s vag_s 0 {vdd/2}
rag vag_s vag 10
iref vdd iref 10u
vhold hold 0 0.9

.control
set wr_vecnames
set wr_singlescale
op
let middle = (0.2 + v(vag)) / 2
let top = v(vag)
set cases = ( low middle high )
set levels = ( 0.2 "$&middle" "$&top" )
foreach index 1 2 3
  set case = $cases[$index]
  alter vhold dc = $levels[$index]

  * voltage injection, then current injection, at the gate of xmi2
  alter @v.xcp.vprobe_dmp[acmag] = 1
  alter @i.xcp.iprobe_dmp[acmag] = 0
  ac dec 20 10 1g
  let tv = -v(xcp.dmp) / v(xcp.dmp_break)
  set voltage = $curplot
  alter @v.xcp.vprobe_dmp[acmag] = 0
  alter @i.xcp.iprobe_dmp[acmag] = 1
  ac dec 20 10 1g
  let ti = -(1 + i(v.xcp.vprobe_dmp)) / i(v.xcp.vprobe_dmp)
  let tv_re = real({$voltage}.tv)
  let tv_im = imag({$voltage}.tv)
  let ti_re = real(ti)
  let ti_im = imag(ti)
  wrdata loop_{$case}.txt tv_re tv_im ti_re ti_im
  alter @i.xcp.iprobe_dmp[acmag] = 0

  op
  let hold_v = v(hold)
  let dump_offset_mv = (v(xcp.dmp) - v(hold)) * 1e3
  echo "case $case"
  print hold_v dump_offset_mv
end
.endc
.end
