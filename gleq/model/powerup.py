"""Power-up convergences of the quiescent-current loop model with seeded random offsets and thresholds."""

import argparse
import csv
import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import matplotlib
import numpy as np

from gleq.model import quiescent_loop

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LOAD = 250.0
SETTLE_LIMIT = 200e-6
IQ_TARGET = 200e-6
FIELDS = ["run", "ea_offset_mv", "trip_p_ua", "trip_n_ua", "split_ua", "iq_start_ua", "settle_us", "iq_final_ua",
          "status"]


def draw(plant, offsets, slope_vcorr, rng):
    """One power-up's plant: the EAs' offsets move the preset's Iq, the mismatch moves each trip, and the output
    offset splits I_P from I_N by its current into the half-load."""
    ea = rng.normal(0, offsets["ea_p_mv"]) - rng.normal(0, offsets["ea_n_mv"])
    trip_p = plant.trip_p * (1 + rng.normal(0, offsets["threshold_p"]))
    trip_n = plant.trip_n * (1 + rng.normal(0, offsets["threshold_n"]))
    split = rng.normal(0, offsets["output_half_mv"]) * 1e-3 / LOAD
    iq_start = plant.iq_preset * math.exp(slope_vcorr * ea * 1e-3)
    return ea, replace(plant, iq_preset=iq_start, trip_p=trip_p, trip_n=trip_n, split=split)


def verdict(trace, plant):
    if trace.settle > SETTLE_LIMIT:
        return f"failed: not within 5% of its final Iq by {SETTLE_LIMIT * 1e6:g} us"
    if abs(trace.final / IQ_TARGET - 1) > 0.2:
        return "failed: final Iq outside 200 uA +/-20%"
    if trace.hold[-1] <= plant.hold_low + 1e-6 or trace.hold[-1] >= plant.hold_high - 1e-6:
        return "failed: HOLD at the end of its compliance"
    return "ok"


def plot(rows, path):
    good = [row for row in rows if row["status"] == "ok"]
    figure, (settle, final) = plt.subplots(1, 2, figsize=(7.5, 2.8), dpi=100)
    settle.hist([row["settle_us"] for row in rows], bins=40)
    settle.axvline(SETTLE_LIMIT * 1e6, color="red", linestyle="--", linewidth=0.8)
    settle.set_xlabel("time to within 5% after reset (us)")
    settle.set_ylabel("runs")
    final.hist([row["iq_final_ua"] for row in rows], bins=40)
    for limit in (160, 240):
        final.axvline(limit, color="red", linestyle="--", linewidth=0.8)
    final.set_xlabel("final Iq (uA)")
    figure.suptitle(f"GLEQ Iq loop model: {len(rows)} power-ups, {len(rows) - len(good)} failed", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", type=Path, help="model.json of a model run")
    parser.add_argument("--runs", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--plot", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        record = json.loads(args.record.read_text())
        plant = quiescent_loop.Plant(**record["plant"])
        offsets = record["offsets"]
        slope_vcorr = record["vcorr_slope"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"error: {args.record}: {error}")
        return 1
    rng = np.random.default_rng(args.seed)
    rows = []
    for run in range(args.runs):
        ea, case = draw(plant, offsets, slope_vcorr, rng)
        trace = quiescent_loop.simulate(case, acq=True)
        rows.append({"run": run, "ea_offset_mv": ea, "trip_p_ua": case.trip_p * 1e6, "trip_n_ua": case.trip_n * 1e6,
                     "split_ua": case.split * 1e6, "iq_start_ua": case.iq_preset * 1e6,
                     "settle_us": trace.settle * 1e6, "iq_final_ua": trace.final * 1e6,
                     "status": verdict(trace, case)})
    args.out.parent.mkdir(parents=True, exist_ok=True)
    with open(args.out, "w", newline="") as handle:
        handle.write(f"# python -m gleq.model.powerup {args.record} --runs {args.runs} --seed {args.seed} "
                     f"(corner {record.get('corner', '?')})\n")
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4g}" if isinstance(value, float) else value) for key, value in row.items()})
    plot(rows, args.plot)
    failed = [row for row in rows if row["status"] != "ok"]
    for row in failed:
        print(f"run {row['run']}: {row['status']} (start {row['iq_start_ua']:.1f} uA, final {row['iq_final_ua']:.1f} uA)")
    settle = np.array([row["settle_us"] for row in rows])
    final = np.array([row["iq_final_ua"] for row in rows])
    print(f"{args.runs} power-ups: {len(failed)} failed; settle median {np.median(settle):.1f} us, largest "
          f"{settle.max():.1f} us; final Iq {final.min():.1f} to {final.max():.1f} uA")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
