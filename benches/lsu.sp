* GLEQ lsu: break-before-make of the level shifters' pulse outputs

* One pulse channel of gleq_lsu (up) driven as the phase detector drives it: a standard-cell output of about
* 2 kohm with 5 ns edges, 200 ns pulses. Each output carries 20 fF, the charge pump's switch gates and wire.
* gap_ns: from the output that turns off crossing 0.6 V (about the pump switches' threshold) to the other crossing
* 0.6 V on its way up, at the rising input edge and then at the falling one; both must be positive.

xlsu up dn fast preset up_h upb_h dn_h dnb_h fast_h fastb_h preset_h presetb_h vddd vdd 0 gleq_lsu
vsup vdd 0 {vdd}
vsupd vddd 0 {vddd}
vup pup 0 pulse(0 {vddd} 1u 5n 5n 200n 500n)
rup pup up 2k
vdn dn 0 0
vfast fast 0 0
vpre preset 0 0
cup up_h 0 20f
cupb upb_h 0 20f

.control
tran 10p 1.5u 0 1n uic
meas tran t_off_r when v(upb_h)=0.6 fall=1
meas tran t_on_r when v(up_h)=0.6 rise=1
meas tran t_off_f when v(up_h)=0.6 fall=1
meas tran t_on_f when v(upb_h)=0.6 rise=2
let gap_ns = (t_on_r - t_off_r) * 1e9
print gap_ns
let gap_ns = (t_on_f - t_off_f) * 1e9
print gap_ns
.endc
.end
