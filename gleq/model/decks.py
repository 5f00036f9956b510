"""The model's block decks. Each takes its circuit from the cells, so a change there reaches the model."""

import re

from gleq.model import netlist

IQ = "(i(vdo) + i(vso)) * 10 / 21"
OP_DEVICES = {
    "pair1": "xa.xstage1.xm2.nsg13_hv_pmos", "load1": "xa.xstage1.xm4.nsg13_hv_nmos",
    "pair_p": "xa.xeap.xm1.nsg13_hv_nmos", "load_p": "xa.xeap.xm3.nsg13_hv_pmos",
    "pair_n": "xa.xean.xm1.nsg13_hv_pmos", "load_n": "xa.xean.xm3.nsg13_hv_nmos",
    "nb_diode": "xbias.xm1.nsg13_hv_nmos", "pb_diode": "xbias.xm3.nsg13_hv_pmos",
}


def signal(setting, frequency=10e3, amplitude=0.75, settle=10e-6, analyses=True):
    """One half's signal path with its bridge load and VCORR from a bench source at the Iq of 200 uA.

    The main loop is broken at Rf's far end (fb), as half_ac.inc breaks it, and closed again at DC alone by a
    servo with a time constant of 1e9 s, so that the operating point holds the output at its quiescent level
    while the transient sees the loop open. The drive at the input is set from an AC run for the wanted peak
    at the output, and starts as a cosine at t > 0, so that the integrating forward path starts without a
    DC step.
    """
    path = netlist.signal_path(setting.root / "cells" / "gleq_half.spice")
    step = min(25e-9, 1 / frequency / 4000)
    stop = settle + 1 / frequency + 4 * step
    gm = " ".join(f"@n.{device}[gm] @n.{device}[ids]" for device in OP_DEVICES.values())
    fixture = f"""{path}
xbias iref nb pb vdd 0 gleq_bias
xa in out fb vag vcorr nb pb cmpp cmpn vddo vsso vdd vddd 0 gleq_signal
vsup vdd 0 {{vdd}}
vsupd vddd 0 {{vddd}}
vag_s vag_s 0 {{vdd/2}}
rag vag_s vag 10
iref vdd iref 10u
vdo vdd vddo 0
vso vsso 0 0
ccmpp cmpp 0 5f
ccmpn cmpn 0 5f
vcorr vcorr vag_s dc 0 ac 0

* input from 50 ohm, a cosine from t > 0
vamp amp 0 0
bdrive drive vag v = v(amp) * cos(2 * pi * {frequency:g} * time) * (time > 0 ? 1 : 0)
vin in_s drive dc 0 ac 0
rin_s in_s in 50

* main loop: closed at dc by the servo, or at every frequency with v(closed) = 1
eheld heldin 0 out 0 1
rheld heldin held 1g
cheld held 0 1
vclosed closed 0 0
bfb fbx 0 v = v(held) + v(closed) * (v(out) - v(held))
vinj fb fbx dc 0 ac 0

* the bridge: the half-load to its midpoint, which stays at mid-supply for the odd harmonics
vmid mid 0 {{vdd/2}}
rload out mid 250
cload out 0 100p
.options rshunt=1e12"""
    search = f"""set wr_singlescale
set wr_vecnames
* VCORR's offset for the Iq target, by the secant method on ln(Iq)
op
let y = ln({IQ} / 200e-6)
let iq_preset_ua = {IQ} * 1e6
print iq_preset_ua
set x0 = 0
set y0 = "$&y"
let x = -y / 900
set x1 = "$&x"
repeat 3
  alter vcorr dc = $x1
  op
  let y = ln({IQ} / 200e-6)
  set y1 = "$&y"
  let slope = 900
  if abs($x1 - $x0) gt 1e-9
    let slope = ($y1 - $y0) / ($x1 - $x0)
  end
  if slope lt 50
    let slope = 50
  end
  let x = $x1 - $y1 / slope
  set x0 = $x1
  set y0 = $y1
  set x1 = "$&x"
end
* d ln(Iq) / d VCORR over 0.2 mV above the target
let x = $x0 + 0.2e-3
set x2 = "$&x"
alter vcorr dc = $x2
op
let y = ln({IQ} / 200e-6)
set y2 = "$&y"
alter vcorr dc = $x0
op
let iq_op_ua = {IQ} * 1e6
let vcorr_offset_mv = $x0 * 1e3
let vcorr_slope = ($y2 - ln({IQ} / 200e-6)) / 0.2e-3
print iq_op_ua vcorr_offset_mv vcorr_slope
print {gm}"""
    loop = f"""* loop gain, as the pm bench takes it
alter @vinj[acmag] = 1
ac dec 20 100 300meg
let loop_re = real(-v(out) / v(fb))
let loop_im = imag(-v(out) / v(fb))
wrdata loop_ac.txt loop_re loop_im
alter @vinj[acmag] = 0"""
    drive = f"""* drive for the wanted peak at the output
alter @vin[acmag] = 1
ac lin 1 {frequency:g} {frequency:g}
let forward = mag(v(out) / v(in_s))
let drive = {amplitude:g} / forward
set drive = "$&drive"
print forward drive"""
    closed = """* closed loop: VCORR's path to the output, and the output noise
alter vclosed dc = 1
alter @vin[acmag] = 0
alter @vcorr[acmag] = 1
ac dec 10 10 10meg
let vcorr_re = real(v(out))
let vcorr_im = imag(v(out))
wrdata vcorr_ac.txt vcorr_re vcorr_im
alter @vcorr[acmag] = 0
alter @vin[acmag] = 1
noise v(out) vin dec 10 10 10meg 1
print all > noise_total.txt
setplot previous
wrdata noise_spectrum.txt onoise_spectrum
alter vclosed dc = 0"""
    tran = f"""* the local loop at the wanted peak, the main loop open
alter @vin[acmag] = 0
alter vamp dc = $drive
save v(out) v(in_s) i(vdo) i(vso)
tran {step:.4g} {stop:.9g} 0 {step:.4g}
wrdata tran.txt v(out) v(in_s) i(vdo) i(vso)"""
    parts = [search] + ([loop] if analyses else []) + [drive] + ([closed] if analyses else []) + [tran]
    return setting.deck(f"GLEQ model: signal path at {frequency:g} Hz, {amplitude:g} V peak",
                        fixture + "\n.control\n" + "\n".join(parts) + "\n.endc")


def stage(setting):
    """gleq_core in DC: each device's current against its gate with the output held, and the transfer into the
    half-load with both gates moved together from their 200 uA levels."""
    fixture = """xbias iref nb pb vdd 0 gleq_bias
iref vdd iref 10u
vsup vdd 0 {vdd}
vsupd vddd 0 {vddd}
vag_s vag_s 0 {vdd/2}
rag vag_s vag 10

* output held at mid-supply
xf gpf gnf outf vag nb pb cmppf cmpnf vddof vssof vdd vddd 0 gleq_core
vdof vdd vddof 0
vsof vssof 0 0
vof outf 0 {vdd/2}
vgpf gpf 0 {vdd}
vgnf gnf 0 0
ccpf cmppf 0 5f
ccnf cmpnf 0 5f

* into the half-load
xl gpl gnl outl vag nb pb cmppl cmpnl vddol vssol vdd vddd 0 gleq_core
vdol vdd vddol 0
vsol vssol 0 0
vmid mid 0 {vdd/2}
rload outl mid 250
vmove move 0 0
vgp0 gp0 0 {vdd}
vgn0 gn0 0 0
bgpl gpl 0 v = v(gp0) + v(move)
bgnl gnl 0 v = v(gn0) + v(move)
ccpl cmppl 0 5f
ccnl cmpnl 0 5f
.options rshunt=1e12"""
    control = """set wr_singlescale
set wr_vecnames
dc vgpf 2.2 3.0 1m
let ip = i(vdof) * 20 / 21
meas dc vgp_200 find v(gpf) when ip=200u
set vgp = "$&vgp_200"
wrdata stage_p.txt ip v(cmppf)
alter vgpf dc = {vdd}
dc vgnf 0.4 1.1 1m
let in = i(vsof) * 20 / 21
meas dc vgn_200 find v(gnf) when in=200u
set vgn = "$&vgn_200"
wrdata stage_n.txt in v(cmpnf)
alter vgp0 dc = $vgp
alter vgn0 dc = $vgn
dc vmove -0.6 0.6 1m
let ip = i(vdol) * 20 / 21
let in = i(vsol) * 20 / 21
wrdata stage_move.txt v(outl) ip in"""
    return setting.deck("GLEQ model: output stage in DC", fixture + "\n.control\n" + control + "\n.endc")


def buffer(setting):
    """gleq_buf with HOLD at its preset: the attenuation to VCORR and the noise there."""
    fixture = """vsup vdd 0 {vdd}
vag vag 0 {vdd/2}
iref vdd iref 10u
xbias iref nb pb vdd 0 gleq_bias
xbuf hold vag vcorr rep nb pb vdd 0 gleq_buf
ehold hold_preset 0 rep 0 1
vhold hold hold_preset dc 0 ac 1"""
    control = """set wr_singlescale
set wr_vecnames
op
let vcorr_preset_mv = (v(vcorr) - v(vag)) * 1e3
let hold_preset_v = v(rep)
print vcorr_preset_mv hold_preset_v
ac dec 10 10 10meg
let gain_re = real(v(vcorr))
let gain_im = imag(v(vcorr))
wrdata buffer_ac.txt gain_re gain_im
noise v(vcorr) vhold dec 10 10 10meg 1
setplot previous
wrdata buffer_noise.txt onoise_spectrum"""
    return setting.deck("GLEQ model: buffer and attenuator", fixture + "\n.control\n" + control + "\n.endc")


def transistor_thd(setting):
    """benches/thd.sp as signoff runs it: the whole driver, settled HOLD preset, ACQ = 0, two periods."""
    benches = setting.root / "benches"
    deck = (benches / "thd.sp").read_text().splitlines()
    driver = (benches / "driver.inc").read_text()
    body = []
    for line in deck[1:]:
        if line.strip().lower() == ".end":
            continue
        if line.startswith(".include driver.inc"):
            body.append(driver)
        elif line.startswith(".include ../cells/"):
            body.append(".include " + str(setting.root / "cells" / line.split("../cells/", 1)[1]))
        else:
            body.append(line)
    text = "\n".join(body).replace("$ROOT", str(setting.root))
    if re.search(r"^\.include\s+\.\.", text, re.MULTILINE):
        raise ValueError("benches/thd.sp includes a file the model can't place")
    return setting.deck("GLEQ thd, as benches/thd.sp", text)
