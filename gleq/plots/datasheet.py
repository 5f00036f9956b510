"""The datasheet's transistor curves, from the run folders of `signoff run signoff/gleq.toml`."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from gleq.measure.waveform import MeasureError, read_table

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def figure(width=6, height=3.2, rows=1, columns=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt.subplots(rows, columns, figsize=(width, height), dpi=100, sharex=rows > 1)


def save(fig, out):
    fig.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)


def printed(log, name):
    """Every value that a run printed as `name = value`, in order."""
    text = Path(log).read_text(errors="replace")
    values = [float(value) for value in re.findall(rf"^{name}\s*=\s*(\S+)", text, flags=re.M)]
    if not values:
        raise MeasureError(f"{log}: no {name}")
    return values


# iq after power-up
def startup(spec, out):
    fig, axes = figure()
    for corner in CORNERS:
        path = spec / "settle" / corner / "settle_iq.txt"
        data = read_table(path, ["time", "iq_a", "iq_b"])
        axes.plot(data["time"] * 1e6, data["iq_a"] * 1e6, linewidth=1, label=corner)
    axes.axhspan(160, 240, color="green", alpha=0.08)
    axes.set_xlabel("time after the supply ramp starts (us)")
    axes.set_ylabel("Iq of half A (uA)")
    axes.set_ylim(0, 600)
    axes.set_title("Iq after power-up, settle bench, extracted core")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(fig, out)


# loop gain and phase of one half, with the 250 ohm half-load
def loop_gain(spec, out):
    fig, (gain, phase) = figure(6, 4.4, rows=2)
    cases = [(corner, corner) for corner in CORNERS]
    cases.append(("ff_cold_temp_105_vdd_3.135", "ff, bcs, 105 C, 3.135 V"))
    for folder, label in cases:
        data = read_table(spec / "pm" / folder / "loop_loaded.txt", ["frequency", "loop_db", "loop_deg"])
        gain.semilogx(data["frequency"], data["loop_db"], linewidth=1, label=label)
        phase.semilogx(data["frequency"], data["loop_deg"], linewidth=1, label=label)
    gain.set_ylabel("loop gain (dB)")
    gain.set_ylim(-40, 80)
    gain.set_title("main loop of one half, 250 ohm, pm bench, extracted core", fontsize=10)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (gain, phase):
        axes.grid(True, which="both", alpha=0.3)
    gain.legend(fontsize=8)
    save(fig, out)


# iq and offset over the mismatch samples
def histograms(spec, out):
    iq, offset, stopped = [], [], []
    runs = sorted((spec / "idle").glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise MeasureError(f"{spec / 'idle'}: no mismatch samples")
    for run in runs:
        log = run / "run.log"
        if "Timestep too small" in log.read_text(errors="replace"):
            stopped.append(run.name.rsplit("_", 1)[1])
            continue
        iq += printed(log, "iq_ua")
        offset += printed(log, "vos_mv")
    fig, (left, right) = figure(7, 3, columns=2)
    left.hist(iq, bins=12)
    left.axvspan(160, 240, color="green", alpha=0.08)
    left.set_xlabel("Iq, each half (uA)")
    left.set_ylabel("count")
    right.hist(offset, bins=12)
    right.set_xlabel("differential output offset (mV)")
    note = f", samples {', '.join(stopped)} stopped" if stopped else ""
    fig.suptitle(f"idle bench, {len(runs)} mismatch samples at tt, extracted core{note}", fontsize=9)
    save(fig, out)
    return len(runs) - len(stopped), stopped


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="signoff's output folder, e.g. build/signoff/gleq")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    spec = args.folder / "spec"
    try:
        startup(spec, args.out / "iq_startup.png")
        loop_gain(spec, args.out / "loop_gain.png")
        ran, stopped = histograms(spec, args.out / "mismatch_histograms.png")
    except (MeasureError, OSError) as error:
        print(f"error: {error}")
        return 1
    print(f"{args.out}: iq_startup.png, loop_gain.png, mismatch_histograms.png from {spec}"
          f" ({ran} samples ran, stopped: {', '.join(stopped) or 'none'})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
