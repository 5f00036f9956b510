"""Spectrum of the THD bench's analysed period, as a PNG."""

import argparse
import sys
from pathlib import Path

import numpy as np

from gleq.measure import thd
from gleq.measure.waveform import MeasureError, read_table


def find_run(folder, corner):
    runs = sorted(Path(folder).glob(f"spec/thd/*{corner}*/thd_wave.txt"))
    if not runs:
        raise MeasureError(f"no thd_wave.txt of the thd bench at {corner} under {folder}")
    return runs[-1]


def plot(path, out, f0=10e3, start=None, harmonics=30, title=""):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if start is None:
        start = thd.second_period(f0)
    data = read_table(path, ["time", "v(outp)", "v(outn)"])
    lines = thd.harmonics(data["time"], data["v(outp)"] - data["v(outn)"], f0, start, harmonics)
    level = 20 * np.log10(np.maximum(np.abs(lines), 1e-12) / np.abs(lines[0]))
    distortion = thd.thd_dbc(data["time"], data["v(outp)"] - data["v(outn)"], f0, start)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    order = np.arange(1, harmonics + 1)
    axes.vlines(order * f0 / 1e3, -160, level, linewidth=2)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_ylim(-160, 5)
    axes.set_title(f"{title}THD {distortion:.1f} dBc, 10 kHz, 3 Vpp differential")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    return distortion


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="signoff's output folder, e.g. build/signoff/gleq")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=Path("build/thd_spectrum_tt.png"))
    parser.add_argument("--start", type=float, help="start of the analysed period (default: the thd bench's second period)")
    args = parser.parse_args(argv)
    try:
        path = find_run(args.folder, args.corner)
        distortion = plot(path, args.out, start=args.start, title=f"{args.corner}, extracted core: ")
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    print(f"{args.out}: spectrum of {path} (thd {distortion:.2f} dBc)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
