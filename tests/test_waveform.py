import numpy as np
import pytest

from turnip.measure import MeasureError
from turnip.measure.waveform import crossings, read_wrdata

VDD = 1.2


def edge(time, center, rise_time, rising=True):
    """A tanh edge through vdd/2 at center."""
    shape = 0.5 * (1 + np.tanh((time - center) / (rise_time / 2)))
    return VDD * (shape if rising else 1 - shape)


# EDGE PAIR OF KNOWN SKEW

@pytest.mark.parametrize("skew", [37.3e-12, -12.6e-12])
def test_edge_pair_skew(skew):
    rng = np.random.default_rng(5)
    time = np.sort(rng.uniform(0, 2e-9, 4000))
    first = edge(time, 0.8e-9, 40e-12)
    second = edge(time, 0.8e-9 + skew, 25e-12)
    late = crossings(time, second, VDD / 2, "rise")[0]
    early = crossings(time, first, VDD / 2, "rise")[0]
    measured = late - early
    assert measured == pytest.approx(skew, abs=0.05e-12)


def test_rise_and_fall_are_told_apart():
    time = np.linspace(0, 3e-9, 3001)
    pulse = edge(time, 0.7e-9, 40e-12) - VDD + edge(time, 2.1e-9, 40e-12, rising=False)
    rises = crossings(time, pulse, VDD / 2, "rise")
    falls = crossings(time, pulse, VDD / 2, "fall")
    assert rises == pytest.approx([0.7e-9], abs=0.01e-12)
    assert falls == pytest.approx([2.1e-9], abs=0.01e-12)
    assert crossings(time, pulse, VDD / 2, "both") == pytest.approx([0.7e-9, 2.1e-9], abs=0.01e-12)


def test_crossing_interpolates_between_samples():
    time = np.array([0.0, 10e-12, 20e-12])
    values = np.array([0.0, 0.3, 1.2])
    assert crossings(time, values, 0.6, "rise")[0] == pytest.approx(10e-12 + 10e-12 / 3)


def test_sample_on_the_level_counts_once():
    time = np.arange(6) * 1e-12
    values = np.array([0.0, 0.6, 0.6, 1.2, 0.6, 0.0])
    assert crossings(time, values, 0.6, "rise") == pytest.approx([1e-12])
    assert crossings(time, values, 0.6, "fall") == pytest.approx([4e-12])


def test_time_must_ascend():
    with pytest.raises(MeasureError):
        crossings([0, 2e-12, 1e-12], [0, 1, 0], 0.5)


# WRDATA FILES

def test_read_ngspice_file(cases):
    columns = read_wrdata(cases / "jitter" / "noise_cell.txt", ("frequency", "onoise_spectrum"))
    assert columns.rows == 141
    assert columns["frequency"][0] == 1e3
    assert columns["frequency"][-1] == pytest.approx(1e10)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time hit\n", "no data rows"),
    (" 0 1\n 1 2\n", "header"),
    ("time hit\n0 0.1\n1e-12 failed\n", "non-numeric"),
    ("time hit\n0 0.1\n1e-12\n", "fields"),
    ("time hit\n0 nan\n", "nan"),
    ("time time\n0 1\n", "repeated"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_wrdata(tmp_path / "sweep.txt")


def test_missing_column_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("time phase\n0 0\n1e-12 1.2\n")
    with pytest.raises(MeasureError, match="no column 'hit'"):
        read_wrdata(path, ("time", "phase", "hit"))
    with pytest.raises(MeasureError, match="no column 'therm0'"):
        read_wrdata(path)["therm0"]
