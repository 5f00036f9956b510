"""Overshoot and settling of a node's response to a step, from a transient run.

For each named edge, the response is read from the edge to the end of its window: the initial level is the
node's value at the edge, the final level the time-weighted mean over the window's last tenth, the overshoot
the largest excursion beyond the final level in the step's direction, in percent of the step, and the
settling time runs from the edge until the node stays within +/- band of the step about its final level.
"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gleq.measure.waveform import MeasureError, check_series, check_time, guarded, read_table


@dataclass(frozen=True)
class Step:
    initial: float
    final: float
    overshoot_pct: float
    settle_s: float


def step_response(t, v, edge, stop, band=0.01, smallest=1e-3):
    t = check_time(t)
    v = check_series(t, v, "node")
    if not t[0] <= edge < stop <= t[-1]:
        raise MeasureError(f"window {edge:.4g} to {stop:.4g} s is not inside the run's {t[0]:.4g} to {t[-1]:.4g} s")
    inside = (t >= edge) & (t <= stop)
    if np.count_nonzero(inside) < 20:
        raise MeasureError(f"only {np.count_nonzero(inside)} samples from the edge to the window's end")
    initial = float(np.interp(edge, t, v))
    tail = inside & (t >= stop - (stop - edge) / 10)
    if np.count_nonzero(tail) < 2:
        raise MeasureError("fewer than two samples in the window's last tenth")
    final = float(np.trapezoid(v[tail], t[tail]) / (t[tail][-1] - t[tail][0]))
    step = final - initial
    if abs(step) < smallest:
        raise MeasureError(f"the node moves {step:.3g} V, under the {smallest:.3g} V that a step needs")

    times, values = t[inside], v[inside]
    overshoot = max(0.0, float(((values - final) / step).max()))
    outside = np.abs(values - final) > band * abs(step)
    if outside[-1]:
        raise MeasureError(f"the node is still outside +/-{band:.3g} of its step at the window's end")
    settled = times[np.nonzero(outside)[0][-1] + 1] if outside.any() else times[0]
    return Step(initial=initial, final=final, overshoot_pct=100 * overshoot, settle_s=float(settled - edge))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Overshoot and settling of nodes after named edges")
    parser.add_argument("--file", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")) / "step.txt")
    parser.add_argument("--node", action="append", required=True, help="NAME=COLUMN, a node to read")
    parser.add_argument("--edge", action="append", required=True, help="NAME=SECONDS, an edge of the input")
    parser.add_argument("--window", type=float, required=True, help="seconds from each edge to its window's end")
    parser.add_argument("--band", type=float, default=0.01, help="settling band, a fraction of the step")
    args = parser.parse_args(argv)

    def body():
        nodes = dict(pair.split("=", 1) for pair in args.node if "=" in pair)
        edges = {name: float(value) for name, value in (pair.split("=", 1) for pair in args.edge if "=" in pair)}
        if len(nodes) != len(args.node) or len(edges) != len(args.edge):
            raise MeasureError("a node or an edge is not NAME=VALUE, or is named twice")
        data = read_table(args.file, ["time", *nodes.values()])
        overshoots, settles = [], []
        lines = []
        for node, column in nodes.items():
            for edge, at in edges.items():
                found = step_response(data["time"], data[column], at, at + args.window, args.band)
                overshoots.append(found.overshoot_pct)
                settles.append(found.settle_s)
                lines += [f"{node}_{edge}_overshoot_pct = {found.overshoot_pct:.2f}",
                          f"{node}_{edge}_settle_ns = {found.settle_s * 1e9:.2f}"]
        print(f"overshoot_pct = {max(overshoots):.2f}")
        print(f"settle_ns = {max(settles) * 1e9:.2f}")
        print("\n".join(lines))

    return guarded(body)


if __name__ == "__main__":
    sys.exit(main())
