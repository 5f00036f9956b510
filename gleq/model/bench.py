"""The model bench: block runs at the corner, the model's figures, and one transistor THD run to compare."""

import json
import math
import re
import resource
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from gleq.measure import thd as measure_thd
from gleq.measure.waveform import MeasureError, read_table
from gleq.model import decks, netlist, noise, offset, output_stage, quiescent_loop, signal_loop, spice
from gleq.model.netlist import NetlistError
from gleq.model.output_stage import FitError
from gleq.model.spice import SimulationError

FREQUENCY = 10e3
PEAK = 0.75  # a half's peak at 3 Vpp differential
SETTLE = 10e-6
HARMONICS = 10
OPERATING = re.compile(r"^@n\.(\S+)\[(gm|ids)\]\s*=\s*(\S+)", re.MULTILINE)


@dataclass
class Blocks:
    """What the block runs give the model."""

    iq_preset: float
    iq_op: float
    vcorr_slope: float
    vcorr_preset: float
    hold_preset: float
    vdd: float
    k_dc: float
    k_10k: float
    gm: dict
    loop: signal_loop.LoopGain
    local: np.ndarray
    local_peak: float
    trip_p: float
    trip_n: float
    gm_id_p: float
    gm_id_n: float
    transfer: output_stage.Transfer
    noise_frequency: np.ndarray
    noise_half: np.ndarray


def operating_points(log):
    found = {}
    for path, quantity, value in OPERATING.findall(log):
        found.setdefault(path, {})[quantity] = float(value)
    gm = {}
    for name, path in decks.OP_DEVICES.items():
        if path not in found or {"gm", "ids"} - found[path].keys():
            raise SimulationError(f"the run printed no gm or ids of {path}")
        gm[name] = (found[path]["gm"], abs(found[path]["ids"]))
    return gm


def local_harmonics(folder, frequency, settle):
    data = spice.table(folder, "tran.txt", ["time", "v(out)"])
    try:
        return measure_thd.harmonics(data["time"], data["v(out)"], frequency, settle, HARMONICS)
    except MeasureError as error:
        raise SimulationError(f"{folder}/tran.txt: {error}") from None


def loop_gain(folder):
    data = spice.table(folder, "loop_ac.txt", ["frequency", "loop_re", "loop_im"])
    return signal_loop.LoopGain(data["frequency"], data["loop_re"] + 1j * data["loop_im"])


def read_stage(folder, setting):
    p = spice.table(folder, "stage_p.txt", ["v-sweep", "ip", "v(cmppf)"])
    n = spice.table(folder, "stage_n.txt", ["v-sweep", "in", "v(cmpnf)"])
    move = spice.table(folder, "stage_move.txt", ["v-sweep", "v(outl)", "ip", "in"])
    trip_p = output_stage.trip_current(p["ip"], p["v(cmppf)"], setting.vddd)
    trip_n = output_stage.trip_current(n["in"], n["v(cmpnf)"], setting.vddd)
    gm_id_p = output_stage.gm_over_id(p["v-sweep"], p["ip"], 200e-6)
    gm_id_n = output_stage.gm_over_id(n["v-sweep"], n["in"], 200e-6)
    transfer = output_stage.Transfer(move["v-sweep"], move["v(outl)"], move["ip"], move["in"], setting.vdd / 2)
    return trip_p, trip_n, gm_id_p, gm_id_n, transfer


def read_buffer(folder):
    data = spice.table(folder, "buffer_ac.txt", ["frequency", "gain_re", "gain_im"])
    gain = np.abs(data["gain_re"] + 1j * data["gain_im"])
    k_dc = float(gain[0])
    k_10k = float(np.interp(math.log(FREQUENCY), np.log(data["frequency"]), gain))
    density = spice.table(folder, "buffer_noise.txt", ["frequency", "onoise_spectrum"])
    return k_dc, k_10k, density["frequency"], density["onoise_spectrum"]


def read_noise(signal_folder, buffer_frequency, buffer_density):
    half = spice.table(signal_folder, "noise_spectrum.txt", ["frequency", "onoise_spectrum"])
    path = spice.table(signal_folder, "vcorr_ac.txt", ["frequency", "vcorr_re", "vcorr_im"])
    frequency = half["frequency"]
    if len(frequency) != len(buffer_frequency) or np.any(np.abs(frequency / buffer_frequency - 1) > 1e-6):
        raise SimulationError("the noise runs' frequency grids differ")
    vcorr = buffer_density * np.abs(path["vcorr_re"] + 1j * path["vcorr_im"])
    return frequency, noise.combine(half["onoise_spectrum"], vcorr)


def run_blocks(setting):
    folders = {name: spice.prepare(setting.folder / name, setting) for name in ("signal", "stage", "buffer")}
    signal_log = spice.run(folders["signal"], "signal",
                           decks.signal(setting, FREQUENCY, PEAK, SETTLE))
    buffer_log = spice.run(folders["buffer"], "buffer", decks.buffer(setting))
    spice.run(folders["stage"], "stage", decks.stage(setting))

    k_dc, k_10k, buffer_frequency, buffer_density = read_buffer(folders["buffer"])
    trip_p, trip_n, gm_id_p, gm_id_n, transfer = read_stage(folders["stage"], setting)
    noise_frequency, noise_half = read_noise(folders["signal"], buffer_frequency, buffer_density)
    local = local_harmonics(folders["signal"], FREQUENCY, SETTLE)
    return Blocks(
        iq_preset=spice.printed(signal_log, "iq_preset_ua") * 1e-6,
        iq_op=spice.printed(signal_log, "iq_op_ua") * 1e-6,
        vcorr_slope=spice.printed(signal_log, "vcorr_slope"),
        vcorr_preset=spice.printed(buffer_log, "vcorr_preset_mv") * 1e-3,
        hold_preset=spice.printed(buffer_log, "hold_preset_v"), vdd=setting.vdd,
        k_dc=k_dc, k_10k=k_10k, gm=operating_points(signal_log), loop=loop_gain(folders["signal"]),
        local=local, local_peak=abs(local[0]), trip_p=trip_p, trip_n=trip_n, gm_id_p=gm_id_p, gm_id_n=gm_id_n,
        transfer=transfer, noise_frequency=noise_frequency, noise_half=noise_half)


def thd_figure(blocks, frequency=FREQUENCY, peak=PEAK, local=None):
    lines = signal_loop.closed_loop(blocks.local if local is None else local, frequency, blocks.loop, peak)
    return signal_loop.differential_thd(lines)


def naive_thd(blocks, frequency=FREQUENCY, peak=PEAK):
    """The output stage's own harmonics over the main loop's |1 + T| alone, without the local loop."""
    own = blocks.transfer.own_harmonics(peak, HARMONICS)
    return signal_loop.differential_thd(signal_loop.closed_loop(own, frequency, blocks.loop))


def gm_ratio(blocks, pair, load):
    return blocks.gm[load][0] / blocks.gm[pair][0]


def offsets(blocks, root):
    cells = Path(root) / "cells"
    stage1 = netlist.devices(cells / "gleq_stage1.spice", "gleq_stage1")
    ea_p = netlist.devices(cells / "gleq_ea_p.spice", "gleq_ea_p")
    ea_n = netlist.devices(cells / "gleq_ea_n.spice", "gleq_ea_n")
    core = netlist.devices(cells / "gleq_core.spice", "gleq_core")
    bias = netlist.devices(cells / "gleq_bias.spice", "gleq_bias")
    sigma1 = offset.pair_offset_mv(stage1["xm2"], stage1["xm4"], 1.0, gm_ratio(blocks, "pair1", "load1"))
    sigma_p = offset.pair_offset_mv(ea_p["xm1"], ea_p["xm3"], 1.0, gm_ratio(blocks, "pair_p", "load_p"))
    sigma_n = offset.pair_offset_mv(ea_n["xm1"], ea_n["xm3"], 1.0, gm_ratio(blocks, "pair_n", "load_n"))
    half = netlist.subckt((cells / "gleq_half.spice").read_text(), "gleq_half")[1]
    bends = {line.split()[0]: int(dict(w.split("=") for w in line.split() if "=" in w)["b"]) for line in half
             if line.split()[0] in ("xrin", "xrf")}
    noise_gain = 1 + (bends["xrf"] + 1) / (bends["xrin"] + 1)
    nb_gm_id = blocks.gm["nb_diode"][0] / blocks.gm["nb_diode"][1]
    pb_gm_id = blocks.gm["pb_diode"][0] / blocks.gm["pb_diode"][1]
    threshold_p = math.hypot(offset.mirror_error(core["xmps"], core["xmp"], blocks.gm_id_p),
                             offset.mirror_error(core["xpmr"], bias["xm1"], nb_gm_id))
    threshold_n = math.hypot(offset.mirror_error(core["xmns"], core["xmn"], blocks.gm_id_n),
                             offset.mirror_error(core["xnmr"], bias["xm3"], pb_gm_id))
    return {
        "stage1_mv": sigma1, "ea_p_mv": sigma_p, "ea_n_mv": sigma_n, "noise_gain": noise_gain,
        "output_half_mv": offset.output_offset_mv(sigma1, noise_gain),
        "output_differential_mv": math.sqrt(2) * offset.output_offset_mv(sigma1, noise_gain),
        "open_loop_sigma_ln": offset.open_loop_spread(sigma_p, sigma_n, blocks.vcorr_slope),
        "threshold_p": threshold_p, "threshold_n": threshold_n,
    }


def plant(blocks):
    """The Iq loop's plant: HOLD's compliance of 0.2 V to VAG, and the main loop's response as the lag."""
    unity_hz = blocks.loop.unity()[0]
    return quiescent_loop.Plant(
        iq_preset=blocks.iq_preset * math.exp(blocks.vcorr_slope * blocks.vcorr_preset),
        slope_per_v=blocks.vcorr_slope * blocks.k_dc, trip_p=blocks.trip_p, trip_n=blocks.trip_n,
        lag=1 / (2 * math.pi * unity_hz), hold_low=0.2 - blocks.hold_preset,
        hold_high=blocks.vdd / 2 - blocks.hold_preset)


def figures(blocks, root):
    unity, margin = blocks.loop.unity()
    spread = offsets(blocks, root)
    trace = quiescent_loop.simulate(plant(blocks))
    reach = [quiescent_loop.simulate(plant(blocks), hold_start=offset_v, enable=10e-6) for offset_v in (0.3, -0.3)]
    frequency, density = blocks.noise_frequency, math.sqrt(2) * blocks.noise_half
    sigma = spread["open_loop_sigma_ln"]
    return {
        "model_loop_gain_db": blocks.loop.gain_db(FREQUENCY),
        "model_loop_gain_30k_db": blocks.loop.gain_db(30e3),
        "model_pm_deg": margin,
        "model_ugf_mhz": unity / 1e6,
        "model_local_hd3_dbc": 20 * math.log10(abs(blocks.local[2]) / abs(blocks.local[0])),
        "model_naive_thd_dbc": naive_thd(blocks),
        "model_gain_variation": blocks.transfer.variation(PEAK),
        "model_trip_p_ua": blocks.trip_p * 1e6,
        "model_trip_n_ua": blocks.trip_n * 1e6,
        "model_iq_preset_ua": plant(blocks).iq_preset * 1e6,
        "model_settle_us": trace.settle * 1e6,
        "model_iq_ua": trace.final * 1e6,
        "model_reach_us": max(run.settle for run in reach) * 1e6,
        "model_reach_iq_low_ua": min(run.final for run in reach) * 1e6,
        "model_reach_iq_high_ua": max(run.final for run in reach) * 1e6,
        "model_vos_3sigma_mv": 3 * spread["output_differential_mv"],
        "model_iq_open_low_ua": max(plant(blocks).iq_preset * math.exp(-3 * sigma), plant(blocks).minimum) * 1e6,
        "model_iq_open_high_ua": plant(blocks).iq_preset * math.exp(3 * sigma) * 1e6,
        "model_threshold_3sigma_pct": 300 * max(spread["threshold_p"], spread["threshold_n"]),
        "model_noise_nv": noise.interpolate(frequency, density, FREQUENCY) * 1e9,
        "model_noise_uv": noise.integrated(frequency, density, 100, 100e3) * 1e6,
    }, spread


def transistor_thd(folder):
    data = read_table(Path(folder) / "thd_wave.txt", ["time", "v(outp)", "v(outn)", "v(inp)", "v(inn)"])
    out = data["v(outp)"] - data["v(outn)"]
    start = measure_thd.second_period(FREQUENCY)
    value = measure_thd.thd_dbc(data["time"], out, FREQUENCY, start)
    gain = measure_thd.gain(data["time"], out, data["v(inp)"] - data["v(inn)"], FREQUENCY, start)
    return value, gain


def record(setting, blocks, values, spread):
    summary = {
        "corner": setting.corner, "figures": values, "offsets": spread, "vcorr_slope": blocks.vcorr_slope,
        "plant": asdict(plant(blocks)),
        "local_harmonics": [[line.real, line.imag] for line in blocks.local],
    }
    (setting.folder / "model.json").write_text(json.dumps(summary, indent=1) + "\n")


def main():
    try:
        setting = spice.Setting.from_environment()
        thd_folder = spice.prepare(setting.folder / "thd", setting)
        transistors = spice.start(thd_folder, "thd", decks.transistor_thd(setting))
        try:
            blocks = run_blocks(setting)
            values, spread = figures(blocks, setting.root)
            model = thd_figure(blocks)
        except BaseException:
            transistors.kill()
            transistors.wait()
            raise
        spice.finish(transistors)
        tran, gain = transistor_thd(thd_folder)
        record(setting, blocks, values, spread)
    except (SimulationError, FitError, MeasureError, NetlistError, OSError, ValueError, KeyError) as error:
        print(f"error: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"thd_tran_gain = {gain:.5f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model_cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.3f}")
    print(f"thd_model_dbc = {model:.3f}")
    print(f"thd_tran_dbc = {tran:.3f}")
    print(f"thd_err_db = {model - tran:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
