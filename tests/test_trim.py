import numpy as np
import pytest

from conftest import CASES
from turnip.measure.errors import MeasureError
from turnip.trim import bench, decks, fit, params, waves

CASE = CASES / "trim"
WEIGHTS = 0.25 * 2.0 ** np.arange(8) * (1 + 0.01 * np.array([1, -2, 0, 3, -1, 2, -3, 1]))
CODES = (36, 60, 88, 120, 160, 200)


def delays(weights, t0=65.0, q=17600.0, i0=26.5, codes=CODES):
    return [t0 + q / (i0 + fit.code_current(weights, code)) for code in codes]


# BIT CURRENTS
def sweep(weights, reference):
    supply = [300e-6]
    for k in range(5):
        for bit in range(8):
            sign = -1 if (reference[k] >> bit) & 1 else 1
            supply.append(300e-6 + sign * weights[bit] * 1e-6)
    return supply


def test_bit_weights_read_back():
    reference = [96, 0, 255, 85, 170]
    found = fit.bit_weights(sweep(WEIGHTS, reference), reference)
    assert np.allclose(found, np.tile(WEIGHTS, (5, 1)))


def test_bit_weights_dead_bit_read_as_zero():
    # A bit whose switch follows another bit's line draws nothing when toggled alone
    dead = WEIGHTS.copy()
    dead[5] = 0.0
    reference = [96, 0, 255, 85, 170]
    found = fit.bit_weights(sweep(dead, reference), reference)
    assert np.allclose(found, np.tile(dead, (5, 1)))


def test_bit_weights_short_sweep_fails():
    with pytest.raises(MeasureError, match="points"):
        fit.bit_weights(sweep(WEIGHTS, [96] * 5)[:-1], [96] * 5)


def test_bit_weights_wrong_reference_fails():
    # Read against the wrong reference, the toggled-off bits come out negative
    with pytest.raises(MeasureError, match="no current"):
        fit.bit_weights(sweep(WEIGHTS, [96] * 5), [0] * 5)


def test_bit_weights_nan_fails():
    supply = sweep(WEIGHTS, [96] * 5)
    supply[7] = float("nan")
    with pytest.raises(MeasureError, match="finite"):
        fit.bit_weights(supply, [96] * 5)


# DELAY FIT
def test_fit_returns_known_cell():
    cell, residual = fit.fit_delays(WEIGHTS, CODES, delays(WEIGHTS))
    assert residual < 1e-3
    assert cell.t0 == pytest.approx(65.0, abs=0.01)
    assert cell.q == pytest.approx(17600.0, rel=1e-4)
    assert cell.i0 == pytest.approx(26.5, rel=1e-4)
    assert cell.delay(100) == pytest.approx(delays(WEIGHTS, codes=[100])[0], abs=1e-3)


def test_fit_catches_swapped_bits():
    swapped = WEIGHTS.copy()
    swapped[[5, 6]] = swapped[[6, 5]]
    _, residual = fit.fit_delays(swapped, CODES, delays(WEIGHTS))
    assert residual > 2.0


def test_fit_catches_half_weight_bit():
    half = WEIGHTS.copy()
    half[6] /= 2
    _, residual = fit.fit_delays(WEIGHTS, CODES, delays(half))
    assert residual > 2.0


def test_fit_catches_doubled_bit():
    doubled = WEIGHTS.copy()
    doubled[4] *= 2
    _, residual = fit.fit_delays(doubled, CODES, delays(WEIGHTS))
    assert residual > 2.0


def test_fit_scales_with_delays():
    cell, _ = fit.fit_delays(WEIGHTS, CODES, delays(WEIGHTS))
    doubled, residual = fit.fit_delays(WEIGHTS, CODES, 2 * np.array(delays(WEIGHTS)))
    assert residual < 1e-3
    assert doubled.delay(100) == pytest.approx(2 * cell.delay(100), rel=1e-4)


def test_fit_needs_four_codes():
    with pytest.raises(MeasureError):
        fit.fit_delays(WEIGHTS, CODES[:3], delays(WEIGHTS, codes=CODES[:3]))


def test_running_base_puts_model_on_running_delay():
    cell, _ = fit.fit_delays(WEIGHTS, CODES, delays(WEIGHTS))
    base = fit.running_base(cell, 70, 480.0)
    assert fit.Cell(cell.t0, cell.q, base, WEIGHTS).delay(70) == pytest.approx(480.0)
    with pytest.raises(MeasureError):
        fit.running_base(cell, 70, cell.t0 - 1)


def test_offset_line_follows_gate_chord():
    curve = np.array([1e-5, 0.08, 150.0])
    line = fit.offset_line(-50.0, 0.8, 500.0, 350.0, curve)
    assert line.at(500.0) == pytest.approx(-49.2)
    gate_change = np.polyval(curve, 350.0) - np.polyval(curve, 500.0)
    assert line.at(350.0) == pytest.approx(-49.2 - gate_change)


# EDGE FINDER
def test_threshold_brackets_edge():
    rng = np.random.default_rng(3)
    edge = -48.3e-12
    y = edge + rng.uniform(-6e-12, 6e-12, 40)
    bits = (y < edge).astype(float)
    middle, gap = waves.threshold(y, bits)
    assert abs(middle - edge) <= gap / 2 + 1e-18
    assert gap < 1e-12


def test_threshold_ignores_far_hits():
    y = np.array([-52, -50, -47, -45, -600]) * 1e-12
    bits = np.array([1, 1, 0, 0, 0])
    middle, gap = waves.threshold(y, bits)
    assert middle == pytest.approx(-48.5e-12)
    assert gap == pytest.approx(3e-12)


def test_threshold_takes_undecided_hit_as_edge():
    y = np.array([-105.2, -104.3, -103.2, -53.5]) * 1e-12
    bits = np.array([1, 1, np.nan, 0])
    middle, gap = waves.threshold(y, bits)
    assert middle == pytest.approx(-103.2e-12 + 0.5 * (0.25e-12 - 0.0), abs=0.6e-12)
    assert gap < 1.2e-12


def test_threshold_one_side_fails():
    with pytest.raises(MeasureError, match="one side"):
        waves.threshold(np.array([-52, -51]) * 1e-12, np.array([1, 1]))


def test_threshold_out_of_order_fails():
    with pytest.raises(MeasureError, match="reads 1"):
        waves.threshold(np.array([-52, -49, -50]) * 1e-12, np.array([0, 1, 1]))


def test_threshold_takes_overlap_within_its_limit():
    middle, gap = waves.threshold(np.array([-52, -49, -50]) * 1e-12, np.array([0, 1, 1]), 6e-12)
    assert middle == pytest.approx(-50.5e-12)
    assert gap == pytest.approx(3e-12)


def test_threshold_takes_small_overlap():
    middle, gap = waves.threshold(np.array([-52, -50.2, -50.4, -48]) * 1e-12, np.array([1, 1, 0, 0]))
    assert middle == pytest.approx(-50.3e-12)
    assert gap == pytest.approx(0.2e-12)


def test_settled_adds_geometric_tail():
    series = 400 - 12 * 0.8 ** np.arange(12)
    value, tail = waves.settled(series)
    assert value == pytest.approx(400.0, abs=0.01)
    assert tail > 0


def test_settled_ignores_noise_when_settled():
    series = 400 + 0.2 * np.array([1, -1, 0, 1, -1, 0, 1, 0, -1, 1, -1, 0])
    value, tail = waves.settled(series)
    assert abs(value - 400) < 0.1 and abs(tail) < 0.1


def test_settled_needs_periods():
    with pytest.raises(MeasureError):
        waves.settled([1.0, 2.0, 3.0, 4.0])


# WAVEFORMS
def write_running(path, out_ps, hits_ps, therm_bits, periods=3, vdd=1.2, drop=None):
    """Piecewise-linear running waveforms: phase_early rising 130 ps after each period
    start, out k rising out_ps[k] after its phase pin and the pair gates 180 ps later."""
    period = 1600.0
    times = np.arange(0.0, periods * period + 400.0, 0.5)
    early = 130.0 + period * np.arange(periods)

    def square(rises, width):
        level = np.zeros_like(times)
        for rise in rises:
            level += np.clip((times - rise) / 10.0 + 0.5, 0, 1)
            level -= np.clip((times - rise - width) / 10.0 + 0.5, 0, 1)
        return level * vdd

    columns = {"phase": square(early, 800.0), "late": square(early + 200.0, 800.0)}
    for k in range(5):
        start = early + (200.0 if k == 4 else 0.0) + out_ps[k]
        columns[f"out{k + 1}"] = square(start, 400.0)
        columns[f"sense{k + 1}"] = square(start + 180.0, 400.0) - vdd / 2
    hits = early + np.array(hits_ps)
    columns["hit"] = square(hits, 600.0)
    for k in range(5):
        level = np.zeros_like(times)
        for n, hit in enumerate(hits):
            level = np.where(times > hit + 100.0, vdd * therm_bits[n][k], level)
        columns[f"therm{k}"] = level
    names = ["time"] + list(columns)
    if drop:
        names.remove(drop)
    data = np.column_stack([times * 1e-12] + [columns[name] for name in names[1:]])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, data, fmt="%.9e")


def test_periods_read_delays_and_decisions(tmp_path):
    path = tmp_path / "run.txt"
    bits = [[1, 1, 0, 0, 0], [0, 0, 0, 0, 0], [1, 1, 1, 1, 1]]
    write_running(path, [350, 400, 450, 500, 350], [420, 100, 700], bits)
    periods = waves.Periods(waves.read(path, with_hits=True), 1.2)
    assert np.allclose(periods.delay() * 1e12, [350, 400, 450, 500, 350], atol=0.01)
    assert np.allclose((periods.sense - periods.out) * 1e12, 180, atol=0.01)
    assert np.allclose((periods.late - periods.early) * 1e12, 200, atol=0.01)
    assert np.allclose((periods.hit - periods.early) * 1e12, [420, 100, 700], atol=0.01)
    assert np.array_equal(periods.therm, np.array(bits, dtype=float))


def test_periods_missing_column_fails(tmp_path):
    path = tmp_path / "run.txt"
    write_running(path, [350, 400, 450, 500, 350], [420, 100, 700], [[0] * 5] * 3, drop="therm2")
    with pytest.raises(MeasureError, match="therm2"):
        waves.read(path, with_hits=True)


def test_garbled_output_fails(tmp_path):
    path = tmp_path / "run.txt"
    write_running(path, [350, 400, 450, 500, 350], [420, 100, 700], [[0] * 5] * 3)
    lines = path.read_text().splitlines()
    lines[200] = lines[200][:40]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        waves.read(path, with_hits=True)


def test_first_edge_missing_is_nan(tmp_path):
    path = tmp_path / "first.txt"
    write_running(path, [350, 400, 450, 5000, 350], [420], [[0] * 5], periods=1)
    periods = waves.Periods(waves.read(path, with_hits=False), 1.2, whole=False)
    delay, gate = periods.first()
    assert np.isnan(delay[3]) and np.all(np.isfinite(np.delete(delay, 3)))


def test_fit_without_enough_edges_fails():
    # Two of the six codes lost their first edge, which leaves too few for the fit
    with pytest.raises(MeasureError, match="four different codes"):
        fit.fit_delays(WEIGHTS, CODES[:3], delays(WEIGHTS)[:3])


# PARAMETER FILE
def some_values():
    return {name: float(index) + 0.5 for index, name in enumerate(params.keys())}


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "model.txt"
    params.write(path, some_values(), ["fit at tt"])
    assert params.read(path) == some_values()
    assert path.read_text().startswith("# fit at tt\n")


def test_parameters_have_every_key():
    names = params.keys()
    assert len(names) == len(set(names)) == 3 + 5 * 16
    assert "cell5_w7_ua" in names and "flop3_offset_ref_ps" in names


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("cell2_t0_ps", "cell2_t1_ps"), "unknown key"),
    (lambda text: text + "jitter_ps 1.0\n", "twice"),
    (lambda text: text.replace("period_ps 0.5\n", ""), "missing"),
    (lambda text: text.replace("phase_step_ps 1.5", "phase_step_ps 1.5ps"), "not a number"),
    (lambda text: text.replace("phase_step_ps 1.5", "phase_step_ps 1.5 2"), "name value"),
])
def test_parameters_bad_file_fails(tmp_path, change, message):
    path = tmp_path / "model.txt"
    params.write(path, some_values())
    path.write_text(change(path.read_text()))
    with pytest.raises(MeasureError, match=message):
        params.read(path)


def test_parameters_missing_value_not_written(tmp_path):
    values = some_values()
    del values["flop1_settle_ps"]
    with pytest.raises(MeasureError, match="missing"):
        params.write(tmp_path / "model.txt", values)


# DECKS
def test_code_pins_follow_codes():
    lines = decks.code_pins([1, 2, 128, 255, 0], 1.2).splitlines()
    assert "vc1_0 c1_0 0 1.2" in lines and "vc1_1 c1_1 0 0" in lines
    assert "vc3_7 c3_7 0 1.2" in lines and "vc5_7 c5_7 0 0" in lines
    with pytest.raises(MeasureError):
        decks.code_pins([1, 2, 3, 256, 0], 1.2)


def test_running_control_pauses_before_every_hit():
    plan = [100e-12, 500e-12, (0, 2, 1e-12), (1, 3, 0.0)]
    searches = [decks.Search(-50e-12, 2e-12), decks.Search(-60e-12, 2e-12)]
    text = decks.running_control(plan, searches, 1.2, "run.txt")
    assert text.count("resume") == 3 and text.count("stop when time gt") == 3
    assert text.count("alter @vhit_n[pulse]") == 4
    assert "if bits[2] gt 0.5" in text and "let target[0] = (low[0] + high[0]) / 2" in text
    assert "when v(xchannel.xslice4.out) = half rise = last" in text
    assert text.strip().splitlines()[-1].startswith("wrdata run.txt")


def test_running_control_indexes_a_lone_search():
    text = decks.running_control([400e-12, (0, 2, 0.0)], [decks.Search(-50e-12, 2e-12)], 1.2, "run.txt")
    assert "let target = vector(2)" in text and "let target[0] = -5e-11" in text


def test_running_control_needs_a_placed_first_hit():
    with pytest.raises(MeasureError, match="first period"):
        decks.running_control([(0, 0, 0.0)], [decks.Search(-50e-12, 2e-12)], 1.2, "run.txt")


def test_render_leaves_no_field():
    with pytest.raises(MeasureError, match="@POINTS@"):
        decks.render("trim_dc.sp", {"CIRCUIT": "", "OUTPUT": "dc.txt"})


# CALIBRATION
def test_calibration_read(tmp_path):
    found = bench.calibrate(CASE / "calibration_ok.sh", tmp_path / "model.txt", 1, tmp_path / "log")
    assert found["code3"] == 86 and found["model_bin_error_ps"] == pytest.approx(1.659)


@pytest.mark.parametrize("script, message", [
    ("calibration_short.sh", "printed no"),
    ("calibration_fails.sh", "could not run"),
    ("no_such_binary", "missing"),
])
def test_calibration_faults(tmp_path, script, message):
    with pytest.raises(MeasureError, match=message):
        bench.calibrate(CASE / script, tmp_path / "model.txt", 1, tmp_path / "log")


# HIT PLANS
def test_search_plan_takes_every_flip_flop_in_turn():
    creep = np.array([10.0, 12.0, 14.0, 16.0, 4.0])
    plan, searches = bench.search_plan(400.0, [-50, -55, -60, -65, -50], creep, 15, [1.0] * 5)
    assert plan[0] == pytest.approx(400e-12) and plan[1] == pytest.approx(250e-12)
    assert [entry[1] for entry in plan[2:]] == [0, 1, 2, 3, 4] * 3
    assert searches[3].start == pytest.approx(-65e-12) and searches[3].step == pytest.approx(1e-12)
    # The creep expected from one period to the next shrinks towards the running state
    steps = [entry[2] for entry in plan[2:] if entry[1] == 3]
    assert all(a > b for a, b in zip(steps, steps[1:])) and steps[-1] >= 0


def test_search_plan_repeats_the_wide_flip_flops_only():
    creep = np.array([10.0, 12.0, 14.0, 16.0, 4.0])
    plan, searches = bench.search_plan(400.0, [-40.0, -70.0], creep, 8, [2.0, 1.5], [1, 3])
    assert [entry[:2] for entry in plan[2:]] == [(0, 1), (1, 3)] * 4
    assert len(searches) == 2 and searches[1].start == pytest.approx(-70e-12)
    assert searches[0].step == pytest.approx(2e-12)
    # Each search hit takes the creep of its own flip-flop's cell
    assert plan[2][2] == pytest.approx(12.0 * (bench.creep_share(1) - bench.creep_share(2)) * 1e-12)


def test_threshold_takes_the_hits_of_both_searches(tmp_path):
    first, again = tmp_path / "first.txt", tmp_path / "again.txt"
    bits = [[1] * 5] * 6
    # Every out rises 350 ps after phase_early: hits at 380 ps read 1, at 340 ps read 0
    write_running(first, [350, 350, 350, 350, 150], [380] * 6, bits, periods=6)
    write_running(again, [350, 350, 350, 350, 150], [340] * 6, [[0] * 5] * 6, periods=6)
    runs = [waves.Periods(waves.read(path, with_hits=True), 1.2) for path in (first, again)]
    with pytest.raises(MeasureError, match="one side"):
        bench.thresholds(bench.search_points(runs[0]), 6.0)
    found = bench.thresholds(bench.search_points(*runs), 60.0)
    middle, gap = bench.bracket(bench.search_points(*runs), 0)
    assert gap == pytest.approx(40.0, abs=1.0) and found[0, 0] == pytest.approx(middle)


def test_settle_times_use_far_hits_only(tmp_path):
    path = tmp_path / "run.txt"
    bits = [[0] * 5, [1] * 5, [0] * 5, [1] * 5, [0] * 5, [1] * 5, [0] * 5, [1] * 5, [0] * 5, [1] * 5]
    hits = [300, 500] * 5
    write_running(path, [350, 400, 450, 500, 350], hits, bits, periods=10)
    periods = waves.Periods(waves.read(path, with_hits=True), 1.2)
    found = np.array([[-50.0, 0.5]] * 5)
    settle = bench.settle_times(periods, found)
    assert np.all(settle > 0) and np.all(settle < 200)
    with pytest.raises(MeasureError, match="far from the edge"):
        bench.settle_times(periods, np.full((5, 2), np.nan))


# CHARACTERISATION PLAN
def test_first_code_sets_give_every_cell_each_code():
    sets = np.array(bench.first_code_sets())
    for k in range(4):
        assert sorted(sets[:, k]) == sorted(bench.FIRST_CODES)
    assert sorted(sets[:, 4]) == sorted(bench.FIRST_CODES_CELL5)
    assert bench.CODE5 in sets[:, 4]


def test_guessed_codes_space_edges_by_a_bin():
    first = [fit.Cell(65.0, 17600.0, 26.5, WEIGHTS) for _ in range(5)]
    curves = [np.array([0.0, 0.09, 145.0])] * 5
    codes, edges, thresholds, creep = bench.guess_codes(first, curves, np.tile(WEIGHTS, (5, 1)))
    assert codes[4] == bench.CODE5
    assert codes[0] > codes[1] > codes[2] > codes[3]
    assert np.all(np.abs(np.diff(edges) - 50.0) < 3.0)
    assert np.all(creep > 0) and np.all(thresholds < 0)
