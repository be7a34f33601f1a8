import shutil

import numpy as np
import pytest

from conftest import FIRST_PHASE, PERIOD, run_post, sweep_columns, write_table
from turnip.measure import MeasureError
from turnip.measure import edges, sweep

VDD = 1.2
SETTLE = 3
EDGES_PS = [422.3, 467.8, 512.1, 557.6, 622.4]
LEAVES_PS = [80.0, 80.4, 80.8, 81.2, 81.6]
APERTURE_PS = 60.0
LATE_PS = 200.3
STEP = 1e-12


def stepped_offsets():
    """Settling hits at 300 ps, then four hits 1 ps apart around each edge."""
    offsets = [300.0] * SETTLE
    for edge in EDGES_PS:
        offsets += [edge - 1.5, edge - 0.5, edge + 0.5, edge + 1.5]
    return offsets


def ramp(grid, rises, falls, ramp_s=20e-12, low=0.0, high=VDD):
    """A signal on grid that crosses mid-level at each rise and fall time."""
    points_t, points_v = [0.0], [low]
    for rise, fall in zip(rises, falls):
        points_t += [rise - ramp_s / 2, rise + ramp_s / 2, fall - ramp_s / 2, fall + ramp_s / 2]
        points_v += [low, high, high, low]
    return np.interp(grid, points_t, points_v)


def channel_columns(decision_moves_ps=0.0):
    """Edge bench waveforms with known edges, leaves, pair-gate crossings and late offset."""
    offsets = stepped_offsets()
    base = sweep_columns(EDGES_PS, offsets, [240] * 5, vdd=VDD)
    grid = np.arange(0.0, base["time"][-1], 1e-12)
    columns = {"time": grid}
    for name in ("phase", "hit") + sweep.THERM:
        columns[name] = np.interp(grid, base["time"], base[name])

    periods = len(offsets) + 1
    phase = FIRST_PHASE + PERIOD * np.arange(periods)
    columns["late"] = ramp(grid, phase + LATE_PS * 1e-12, phase + LATE_PS * 1e-12 + PERIOD / 2)
    hit = FIRST_PHASE + PERIOD * np.arange(len(offsets)) + np.array(offsets) * 1e-12
    for k in range(5):
        leaf = LEAVES_PS[k] * 1e-12
        columns[f"clk{k + 1}"] = ramp(grid, hit + leaf, hit + leaf + PERIOD / 2)

        # The crossing moves by decision_moves_ps in the last settling period only
        decision = np.full(periods, (EDGES_PS[k] + LEAVES_PS[k] + APERTURE_PS) * 1e-12)
        decision[:SETTLE - 1] += decision_moves_ps * 1e-12
        columns[f"sense{k + 1}"] = ramp(grid, phase + decision, phase + decision + 300e-12,
                                        low=-VDD, high=VDD)
    return columns


@pytest.fixture(scope="module")
def channel():
    return channel_columns()


def hits_of(columns):
    return edges.stepped_hits(columns, VDD, SETTLE)


# EDGES

def test_edges_midway_between_hits(channel):
    hits = hits_of(channel)
    found = [edges.edge_time(hits, k) for k in range(5)]
    assert np.array(found) * 1e12 == pytest.approx(EDGES_PS, abs=0.02)


@pytest.mark.parametrize("k, flip, message", [
    (0, lambda bits: bits.__setitem__((0, 0), 1), "reads 1 and a later one"),
    (2, lambda bits: bits.__setitem__((slice(None), 2), 0), "no stepped hit on one side"),
])
def test_edge_out_of_order_or_unbracketed_fails(channel, k, flip, message):
    hits = hits_of(channel)
    bits = hits.bits.copy()
    flip(bits)
    with pytest.raises(MeasureError, match=message):
        edges.edge_time(sweep.Hits(time=hits.time, offset=hits.offset, bits=bits), k)


def test_wide_bracket_fails(channel):
    hits = hits_of(channel)
    keep = np.abs(hits.offset * 1e12 - EDGES_PS[3]) > 1.0     # drop the two nearest hits
    with pytest.raises(MeasureError, match="edge 4: its nearest hits are 3.00 ps apart"):
        edges.edge_time(sweep.Hits(time=hits.time[keep], offset=hits.offset[keep],
                                   bits=hits.bits[keep]), 3)


def test_leaves_and_late_phase(channel):
    leaves = edges.leaf_delays(channel, hits_of(channel), VDD)
    assert leaves * 1e12 == pytest.approx(LEAVES_PS, abs=0.02)
    assert edges.late_offset(channel, VDD) * 1e12 == pytest.approx(LATE_PS, abs=0.02)


# PAIR-GATE CROSSINGS

def test_decisions_in_the_last_settling_period(channel):
    last, change = edges.settled_decisions(edges.decisions(channel, VDD), SETTLE)
    expected = np.add(EDGES_PS, LEAVES_PS) + APERTURE_PS
    assert last * 1e12 == pytest.approx(expected, abs=0.02)
    assert change * 1e12 == pytest.approx(0.0, abs=0.02)


def test_moving_decision_fails():
    found = edges.decisions(channel_columns(decision_moves_ps=0.3), VDD)
    with pytest.raises(MeasureError, match="still moved 0.3 ps"):
        edges.settled_decisions(found, SETTLE)


# AGREEMENT

@pytest.mark.parametrize("error_ps", [1.7, -1.7])
def test_agreement_against_cell_delays(error_ps):
    cell_delays = np.full(256, np.nan)
    codes = [145, 116, 93, 75, 145]
    cell_delays[[145, 116, 93, 75]] = np.array([600.0, 645.0, 690.0, 735.0]) * 1e-12
    found = np.array([400.0, 445.0, 490.0 + error_ps, 535.0 - 0.4, 600.2]) * 1e-12
    apart = edges.agreement(found, cell_delays, codes, 200.0e-12)
    assert apart * 1e12 == pytest.approx([0.0, 0.0, error_ps, -0.4, 0.2], abs=1e-9)


def test_agreement_needs_a_decision_at_every_code():
    cell_delays = np.full(256, 600e-12)
    cell_delays[:80] = np.nan
    with pytest.raises(MeasureError, match="code 75"):
        edges.agreement(np.zeros(5), cell_delays, [145, 116, 93, 75, 145], 200e-12)


# POST

def run_folder(cases, tmp_path):
    folder = tmp_path / "edges"
    folder.mkdir()
    for name in ("run.log", "run.sp"):
        shutil.copy(cases / "cell" / name, folder / name)
    return folder

def test_edges_post(cases, tmp_path, channel):
    folder = run_folder(cases, tmp_path)
    write_table(folder / "edges.txt", channel)
    result = run_post("edges", folder, "--settle", str(SETTLE))
    assert result.returncode == 0, result.stderr
    for k in range(5):
        assert result.figures[f"edge{k + 1}_ps"] == pytest.approx(EDGES_PS[k], abs=0.02)
        assert result.figures[f"aperture{k + 1}_ps"] == pytest.approx(APERTURE_PS, abs=0.02)
    assert result.figures["aperture_spread_ps"] == pytest.approx(0.0, abs=0.02)
    assert "agreement_ps" not in result.figures


def test_edges_post_reports_the_bracketed_edges(cases, tmp_path):
    columns = channel_columns()
    folder = run_folder(cases, tmp_path)

    # Edge 5 moves 3 ps past its last hit
    offsets = np.array(stepped_offsets()) * 1e-12
    hits = FIRST_PHASE + PERIOD * np.arange(offsets.size) + offsets
    therm = columns["therm4"].copy()
    for rise in hits[-4:]:
        therm[(columns["time"] > rise) & (columns["time"] < rise + PERIOD)] = 0.0
    columns["therm4"] = therm
    write_table(folder / "edges.txt", columns)
    result = run_post("edges", folder, "--settle", str(SETTLE))
    assert result.returncode != 0
    assert "edge 5: no stepped hit on one side" in result.stderr
    assert result.figures["edge4_ps"] == pytest.approx(EDGES_PS[3], abs=0.02)
    assert "edge5_ps" not in result.figures
    assert "aperture_spread_ps" not in result.figures


def test_edges_post_without_waveforms_fails(cases, tmp_path):
    folder = tmp_path / "edges"
    shutil.copytree(cases / "cell", folder)
    result = run_post("edges", folder)
    assert result.returncode != 0
    assert "edges.txt" in result.stderr


def test_edges_post_against_the_cell_bench(cases, tmp_path, channel):
    folder = run_folder(cases, tmp_path)
    write_table(folder / "edges.txt", channel)
    codes = tmp_path / "codes.inc"
    codes.write_text(".param code1 = 200\n.param code2 = 150\n.param code3 = 100\n"
                     ".param code4 = 50\n.param code5 = 200\n")
    result = run_post("edges", folder, "--settle", str(SETTLE), "--cell", str(cases / "cell"),
                      "--codes", str(codes))
    assert result.returncode == 0, result.stderr

    # The case's decisions sit a fixed time after its first edges
    rise = {}
    for line in (cases / "cell" / "cell.txt").read_text().splitlines()[1:]:
        code, supply, delay = line.split()
        if supply == "1.2":
            rise[int(code)] = float(delay)
    spacing = np.array([rise[code] - rise[200] for code in (200, 150, 100, 50, 200)])
    spacing[4] += LATE_PS
    expected = (np.array(EDGES_PS) - EDGES_PS[0]) - spacing
    for k in range(1, 5):
        assert result.figures[f"agreement{k + 1}_ps"] == pytest.approx(expected[k], abs=0.02)
    assert result.figures["agreement_ps"] == pytest.approx(np.max(np.abs(expected)), abs=0.02)
