import numpy as np
import pytest

from conftest import write_table
from gleq.measure.waveform import MeasureError, read_table


def test_repeated_times_keep_the_last_sample(generated):
    # steps far below wrdata's last printed digit repeat a time
    t = np.array([0.0, 1e-6, 1e-6, 1e-6, 2e-6, 3e-6])
    v = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    data = read_table(write_table(generated / "repeated.txt", {"time": t, "v(out)": v}), ["time", "v(out)"])
    assert list(data["time"]) == [0.0, 1e-6, 2e-6, 3e-6]
    assert list(data["v(out)"]) == [0.0, 3.0, 4.0, 5.0]


def test_scale_running_backwards_fails(generated):
    t = np.array([0.0, 1e-6, 3e-6, 2e-6, 4e-6])
    path = write_table(generated / "backwards.txt", {"time": t, "v(out)": np.zeros(5)})
    with pytest.raises(MeasureError, match="backwards"):
        read_table(path, ["time", "v(out)"])


def test_one_distinct_time_fails(generated):
    path = write_table(generated / "one_time.txt", {"time": np.zeros(4), "v(out)": np.ones(4)})
    with pytest.raises(MeasureError, match="distinct"):
        read_table(path, ["time", "v(out)"])
