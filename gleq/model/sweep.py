"""Model THD over frequency and amplitude at one corner, from block runs on an earlier model run's header and
netlist (`signoff sim signoff/gleq.toml model --corner C --out build/model/C`)."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

from gleq.model import bench, decks, signal_loop, spice
from gleq.model.output_stage import FitError

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FREQUENCIES = [3e3, 5e3, 10e3, 20e3, 30e3, 45e3, 60e3]
AMPLITUDES = [0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5]
FIELDS = ["frequency_khz", "amplitude_vpp", "thd_dbc", "hd3_dbc", "loop_gain_db", "status"]


def point(setting, loop, frequency, amplitude):
    """One block run of the signal path and its closed-loop THD; a failed run is returned as its reason."""
    name = f"f{frequency / 1e3:g}k_a{amplitude:g}"
    folder = spice.prepare(setting.folder / name, setting)
    row = {"frequency_khz": frequency / 1e3, "amplitude_vpp": amplitude, "loop_gain_db": loop.gain_db(frequency)}
    try:
        spice.run(folder, "signal", decks.signal(setting, frequency, amplitude / 4, bench.SETTLE, analyses=False))
        local = bench.local_harmonics(folder, frequency, bench.SETTLE)
        lines = signal_loop.closed_loop(local, frequency, loop, amplitude / 4)
        row["thd_dbc"] = signal_loop.differential_thd(lines)
        row["hd3_dbc"] = 20 * math.log10(abs(lines[2]) / abs(lines[0]))
        row["status"] = "ok"
    except (spice.SimulationError, FitError) as error:
        row.update(thd_dbc=math.nan, hd3_dbc=math.nan, status=f"failed: {error}")
    return row


def transistor_figure(run):
    log = Path(run) / "command.log"
    found = re.findall(r"^thd_tran_dbc = (\S+)", log.read_text(), re.MULTILINE) if log.is_file() else []
    return float(found[-1]) if found else math.nan


def plot(rows, corner, transistors, path):
    figure, (by_frequency, by_amplitude) = plt.subplots(1, 2, figsize=(7.5, 3.0), dpi=100)
    for axis, key, fixed_key, fixed, label in (
            (by_frequency, "frequency_khz", "amplitude_vpp", 3.0, "frequency (kHz), 3 Vpp"),
            (by_amplitude, "amplitude_vpp", "frequency_khz", 10.0, "amplitude (Vpp differential), 10 kHz")):
        chosen = sorted((row for row in rows if row[fixed_key] == fixed), key=lambda row: row[key])
        good = [row for row in chosen if row["status"] == "ok"]
        bad = [row for row in chosen if row["status"] != "ok"]
        axis.plot([row[key] for row in good], [row["thd_dbc"] for row in good], "o-", label="model")
        for row in bad:
            axis.axvline(row[key], color="red", linestyle=":")
        if math.isfinite(transistors):
            axis.plot([10.0 if key == "frequency_khz" else 3.0], [transistors], "s", color="black",
                      label="transistors")
        axis.axhline(-60, color="gray", linestyle="--", linewidth=0.8)
        axis.set_xlabel(label)
        axis.grid(True, linewidth=0.3)
    by_frequency.set_xscale("log")
    by_frequency.set_ylabel("THD (dBc)")
    by_frequency.legend(fontsize=7)
    figure.suptitle(f"GLEQ model THD at {corner} (red: failed runs)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a model run's folder, holding header.spice and cells.spice")
    parser.add_argument("--root", type=Path, default=Path.cwd())
    parser.add_argument("--work", type=Path, required=True, help="folder for the block runs")
    parser.add_argument("--out", type=Path, required=True, help="CSV")
    parser.add_argument("--plot", type=Path, required=True, help="PNG")
    args = parser.parse_args(argv)
    try:
        setting = spice.Setting.from_folder(args.run, args.root, out=args.work)
        folder = spice.prepare(setting.folder / "loop", setting)
        spice.run(folder, "signal", decks.signal(setting, 10e3, 0.75, bench.SETTLE, analyses=True))
        loop = bench.loop_gain(folder)
    except (spice.SimulationError, FitError, OSError) as error:
        print(f"error: {error}")
        return 1
    grid = [(f, 3.0) for f in FREQUENCIES] + [(10e3, a) for a in AMPLITUDES if a != 3.0]
    rows = [point(setting, loop, frequency, amplitude) for frequency, amplitude in grid]
    transistors = transistor_figure(args.run)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    with open(args.out, "w", newline="") as handle:
        handle.write(f"# python -m gleq.model.sweep at {setting.corner}; transistor THD at 10 kHz, 3 Vpp from the "
                     f"same model run: {transistors:.3f} dBc\n")
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.3f}" if isinstance(value, float) else value) for key, value in row.items()})
    plot(rows, setting.corner, transistors, args.plot)
    failed = [row for row in rows if row["status"] != "ok"]
    for row in failed:
        print(f"failed: {row['frequency_khz']:g} kHz, {row['amplitude_vpp']:g} Vpp: {row['status']}")
    print(f"{len(rows) - len(failed)} of {len(rows)} points at {setting.corner}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
