import math
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def generated():
    folder = CASES / "generated"
    folder.mkdir(exist_ok=True)
    return folder


def uneven_time(stop, count, seed=3):
    """Simulator-like uneven steps, fixed seed."""
    rng = np.random.default_rng(seed)
    return np.sort(np.concatenate([[0.0, stop], rng.uniform(0, stop, count - 2)]))


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def sine(t, amplitude, f0, harmonic=0, level=0.0, phase=0.0):
    wave = amplitude * np.sin(2 * math.pi * f0 * t)
    if harmonic:
        wave += amplitude * level * np.sin(2 * math.pi * harmonic * f0 * t + phase)
    return wave
