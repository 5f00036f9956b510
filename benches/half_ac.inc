* one half of the driver for AC runs of its main loop: the loop broken between the output and its feedback resistor
* (v(fb) = v(out) + vinj), the detector's outputs held low, and HOLD set by a bench source
* the deck brings .param vdd vddd rl offset and its control section

.include ../cells/gleq_half.spice

xbias iref nb pb vdd 0 gleq_bias
xa in out fb vag nb pb cmpp cmpn up dn fast preset vddo vsso vdd vddd 0 gleq_half

vinj fb out dc 0 ac 1

vsup vdd 0 {vdd}
vsupd vddd 0 {vddd}
vag_s vag_s 0 {vdd/2}
rag vag_s vag 10
vin in vag 0
iref vdd iref 10u
vdo vdd vddo 0
vso vsso 0 0

* detector outputs low: preset off, no pump pulse
vdig up 0 0
rdn dn up 1
rfast fast up 1
rpreset preset up 1
ccmpp cmpp 0 5f
ccmpn cmpn 0 5f

* HOLD at the replica's preset level, moved by offset
bhold xa.hold 0 v = v(xa.rep) + {offset}

* the half-load returns to an ideal mid-supply, apart from the VAG pin, whose 10 ohm would feed it back into stage1
vmid mid 0 {vdd/2}
rload out mid {rl}
cload out 0 100p

* a 1e12 ohm shunt from every node to ground: without it, operating points at ss_cold failed (gmin and source
* stepping both) for some cases, depending on the cases run before; it moves Iq by under 0.01%
.options rshunt=1e12

* the loop's DC solution has out, s and v1 at VAG: started from zero, Newton, gmin and source stepping failed at
* ss_cold for some Miller sizes, and ngspice's transient fallback then stopped with the clamps fully on
.nodeset v(out)={vdd/2} v(xa.s)={vdd/2} v(xa.v1)={vdd/2}
