import numpy as np
import pytest

from conftest import sweep_columns
from turnip.measure import MeasureError
from turnip.measure import sweep

VDD = 1.2
EDGES = [102.5, 152.5, 212.5, 257.5, 312.5]       # bins of 50, 60, 45, 55 ps
DELAYS = [240, 190, 265, 210, 225]
OFFSETS = np.arange(0, 401, 5)


def hits_of(edges=EDGES, offsets=OFFSETS, delays=DELAYS, codes=None):
    return sweep.hit_codes(sweep_columns(edges, offsets, delays, VDD, codes), VDD)


def ps(values):
    return np.asarray(values) * 1e12


# HIT OFFSETS AND CODES

def test_offsets_are_measured_back():
    hits = hits_of()
    assert ps(hits.offset) == pytest.approx(OFFSETS, abs=1e-3)
    assert ps(sweep.hit_step(hits.offset)) == pytest.approx(5.0, abs=1e-6)


def test_codes_follow_the_edges():
    hits = hits_of()
    expected = np.searchsorted(EDGES, OFFSETS)
    assert np.array_equal(hits.ones, expected)
    assert np.array_equal(hits.bits[OFFSETS == 160][0], [1, 1, 0, 0, 0])


def test_hit_moving_earlier_is_sorted_by_offset():
    hits = hits_of(offsets=OFFSETS[::-1])
    assert ps(hits.offset) == pytest.approx(OFFSETS, abs=1e-3)
    assert sweep.code_errors(hits.bits) == 0


# BINS AND EDGES

def test_bins_and_edges():
    hits = hits_of()
    assert ps(sweep.bin_widths(hits.offset, hits.bits)) == pytest.approx([50, 60, 45, 55], abs=1e-3)
    assert ps(sweep.edge_estimates(hits.offset, hits.bits)) == pytest.approx(EDGES, abs=1e-3)


def test_bins_scale_with_the_step():
    offsets = np.arange(0, 401, 2.5)
    hits = hits_of(offsets=offsets)
    assert ps(sweep.bin_widths(hits.offset, hits.bits)) == pytest.approx([50, 60, 45, 55], abs=1e-3)


def test_offsets_with_simulator_noise_keep_the_bins():
    offsets = OFFSETS + np.random.default_rng(3).uniform(-0.4, 0.4, OFFSETS.size)
    hits = hits_of(offsets=offsets)
    assert ps(sweep.bin_widths(hits.offset, hits.bits)) == pytest.approx([50, 60, 45, 55], abs=0.05)


def test_out_of_order_codes_keep_the_bins():
    # The hits at 150 and 155 ps trade codes across edge 2
    index = {offset: i for i, offset in enumerate(OFFSETS)}
    codes = {index[150]: [1, 1, 0, 0, 0], index[155]: [1, 0, 0, 0, 0]}
    hits = hits_of(codes=codes)
    assert sweep.code_errors(hits.bits) == 1
    assert ps(sweep.bin_widths(hits.offset, hits.bits)) == pytest.approx([50, 60, 45, 55], abs=1e-3)
    assert ps(sweep.edge_estimates(hits.offset, hits.bits)) == pytest.approx(EDGES, abs=1e-3)


def test_window_without_the_fifth_edge_fails():
    hits = hits_of(offsets=np.arange(0, 301, 5))
    with pytest.raises(MeasureError, match="five edges"):
        sweep.bin_widths(hits.offset, hits.bits)


def test_window_starting_after_the_first_edge_fails():
    hits = hits_of(offsets=np.arange(110, 401, 5))
    with pytest.raises(MeasureError, match="five edges"):
        sweep.bin_widths(hits.offset, hits.bits)


def test_non_uniform_step_fails():
    offsets = np.delete(OFFSETS, 40)
    hits = hits_of(offsets=offsets)
    with pytest.raises(MeasureError, match="not uniform"):
        sweep.bin_widths(hits.offset, hits.bits)


# CODE ERRORS

def levels(*counts):
    return np.array([[1] * n + [0] * (5 - n) for n in counts])


@pytest.mark.parametrize("bits, errors", [
    (levels(0, 1, 2, 3, 4, 5), 0),
    (levels(0, 0, 1, 2, 2, 3, 4, 5, 5), 0),
    (levels(0, 1, 2, 3, 2, 4, 5), 1),              # count falls once
    (levels(0, 1, 2, 4, 5), 1),                    # level 3 never seen
    (levels(0, 0, 0), 5),                          # levels 1 to 5 never seen
    (levels(5, 4, 3, 2, 1, 0), 5),                 # count falls at every step
])
def test_code_errors(bits, errors):
    assert sweep.code_errors(bits) == errors


def test_non_thermometer_code_counts():
    bits = levels(0, 1, 2, 2, 3, 4, 5)
    bits[3] = [1, 0, 1, 0, 0]
    assert sweep.code_errors(bits) == 1
    bits[2] = [0, 1, 0, 0, 0]
    assert sweep.code_errors(bits) == 3                # two bad codes and level 2 unseen


def test_no_codes_fail():
    with pytest.raises(MeasureError):
        sweep.code_errors(np.zeros((0, 5), dtype=int))


# THERM DELAY

@pytest.mark.parametrize("delays, worst", [
    ([240, 190, 265, 210, 225], 265),
    ([310, 190, 265, 210, 225], 310),
    ([190, 210, 225, 265, 330], 330),
])
def test_therm_delay_is_the_worst_bit(delays, worst):
    columns = sweep_columns(EDGES, OFFSETS, delays, VDD)
    assert ps(sweep.therm_delay(columns, VDD)) == pytest.approx(worst, abs=1e-3)


@pytest.mark.parametrize("late_hit", [150, 155, 160])
def test_therm_delay_takes_the_worst_edge_of_a_bit(late_hit):
    # therm1 switches three times as the hits at 150 and 155 ps trade codes
    index = {offset: i for i, offset in enumerate(OFFSETS)}
    codes = {index[150]: [1, 1, 0, 0, 0], index[155]: [1, 0, 0, 0, 0]}
    delays = np.tile(np.array(DELAYS, dtype=float), (OFFSETS.size, 1))
    delays[:, 1] = 150.0
    delays[index[late_hit], 1] = 330.0
    columns = sweep_columns(EDGES, OFFSETS, delays, VDD, codes)
    assert ps(sweep.therm_delay(columns, VDD)) == pytest.approx(330, abs=1e-3)


def test_therm_delay_without_therm_edges_fails():
    columns = sweep_columns([900] * 5, OFFSETS, DELAYS, VDD)
    with pytest.raises(MeasureError, match="no therm"):
        sweep.therm_delay(columns, VDD)


def test_sweep_without_hits_fails():
    columns = sweep_columns(EDGES, OFFSETS, DELAYS, VDD)
    columns["hit"] = np.zeros_like(columns["hit"])
    with pytest.raises(MeasureError, match="hit never rises"):
        sweep.hit_codes(columns, VDD)


# PLOT

def test_plot_is_written(tmp_path):
    pytest.importorskip("matplotlib")
    hits = hits_of()
    path = tmp_path / "codes.png"
    sweep.plot_codes(hits, path, sweep.edge_estimates(hits.offset, hits.bits))
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# WARM-UP HITS

def test_a_warm_up_hit_with_a_wrong_code_is_dropped():
    offsets = np.concatenate([[2], OFFSETS])
    columns = sweep_columns(EDGES, offsets, DELAYS, VDD, codes={0: [1, 0, 0, 0, 0]})
    judged = sweep.hit_codes(columns, VDD, warmup=1)
    assert ps(judged.offset) == pytest.approx(OFFSETS, abs=1e-3)
    assert sweep.code_errors(judged.bits) == 0
    assert ps(sweep.bin_widths(judged.offset, judged.bits)) == pytest.approx([50, 60, 45, 55], abs=1e-3)
    everything = sweep.hit_codes(columns, VDD)
    assert sweep.code_errors(everything.bits) > 0


def test_warm_up_drops_the_earliest_hit_in_time_not_in_offset():
    offsets = np.concatenate([[390], OFFSETS[:-2]])
    columns = sweep_columns(EDGES, offsets, DELAYS, VDD)
    judged = sweep.hit_codes(columns, VDD, warmup=1)
    assert ps(judged.offset).max() == pytest.approx(OFFSETS[-3], abs=1e-3)
    assert judged.offset.size == OFFSETS.size - 2


@pytest.mark.parametrize("warmup, message", [(-1, "negative"), (len(OFFSETS), "no hit left")])
def test_bad_warm_up_counts_fail(warmup, message):
    columns = sweep_columns(EDGES, OFFSETS, DELAYS, VDD)
    with pytest.raises(MeasureError, match=message):
        sweep.hit_codes(columns, VDD, warmup=warmup)
