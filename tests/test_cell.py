import shutil

import numpy as np
import pytest

from conftest import run_post
from turnip.measure import MeasureError
from turnip.measure import cell

STEPPED = list(range(0, 256, 4)) + [255]


def delays(special_steps):
    """Rising delay against code: 150 ps at code 255 and 1.5 ps a code, but for special_steps.

    special_steps maps code c to the step between codes c and c + 1.
    """
    steps = np.full(255, 1.5)
    for code, step in special_steps.items():
        steps[code] = step
    return 150.0 + np.concatenate([np.cumsum(steps[::-1])[::-1], [0.0]])


# Step 4.2 ps at the last pair of the 160 ps window or at its first (codes 152 and 153),
# 8 ps inside the 260 ps window only, 12 ps outside both
LOW_END = {254: 4.2, 152: 3.1, 100: 8.0, 20: 12.0}
HIGH_END = {254: 3.1, 152: 4.2, 100: 8.0, 20: 12.0}


def sweep_of(rise, slopes=None, vdd=1.2):
    stepped = {code: rise[code] + 10 * (slopes or {}).get(code, 0.12) for code in STEPPED}
    return cell.CellSweep(rise=rise, stepped=stepped, vdd=vdd)


def cell_text(rise, stepped, vdd=1.2, step=0.010):
    lines = ["code vdd rise_ps"]
    lines += [f"{code} {vdd:g} {rise[code]:.4f}" for code in range(256)]
    lines += [f"{code} {vdd + step:g} {delay:.4f}" for code, delay in sorted(stepped.items())]
    return "\n".join(lines) + "\n"


# SPAN AND STEPS

def test_span():
    assert cell.span(delays(LOW_END)) == pytest.approx(255 * 1.5 + 2.7 + 1.6 + 6.5 + 10.5)


@pytest.mark.parametrize("special", [LOW_END, HIGH_END])
def test_largest_step_at_either_end_of_the_window(special):
    rise = delays(special)
    assert rise[152] <= rise.min() + 160 < rise[151]
    assert cell.max_step(rise, 160) == pytest.approx(4.2)
    assert cell.max_step(rise, 260) == pytest.approx(8.0)


def test_step_up_in_delay_counts():
    rise = delays({})
    rise[200:] += 5.0                       # delay rises by 3.5 ps from code 199 to 200
    assert cell.max_step(rise, 160) == pytest.approx(3.5)


def test_step_needs_two_codes_in_the_window():
    rise = 150.0 + 200.0 * (np.arange(256) % 2)
    with pytest.raises(MeasureError):
        cell.max_step(rise, 160)


# SUPPLY SLOPE

@pytest.mark.parametrize("slopes, worst", [
    ({252: -0.35, 120: 0.30}, 0.35),        # worst negative, at the low-delay end
    ({252: 0.35, 120: -0.30}, 0.35),        # worst positive
    ({92: 0.38, 252: -0.2}, 0.38),          # worst at the high-delay end of the window
    ({92: -0.38, 88: 0.9}, 0.38),           # code 88 lies outside the 260 ps window
])
def test_supply_slope(slopes, worst):
    data = sweep_of(delays(LOW_END), slopes)
    assert data.rise[92] <= data.rise.min() + 260 < data.rise[88]
    assert cell.supply_slope(data) == pytest.approx(worst)


def test_supply_slope_needs_every_window_code():
    data = sweep_of(delays(LOW_END))
    for code in range(0, 92, 4):
        del data.stepped[code]              # outside the window, not needed
    assert cell.supply_slope(data) == pytest.approx(0.12)
    del data.stepped[92]
    with pytest.raises(MeasureError, match="first 92"):
        cell.supply_slope(data)


# CODE5 MARGIN AND FALL SHIFT

def test_code5_margin(cases):
    code5 = cell.read_param(cases / "cell" / "codes.inc", "code5")
    assert code5 == 200
    assert cell.code5_margin(delays(LOW_END), code5) == pytest.approx(55 * 1.5 + 2.7)


def test_fall_shift(tmp_path):
    rise = delays(LOW_END)
    fall = {code: 310 + 0.02 * code for code in ANCHORS}
    fall[32] = 303.0
    anchors = anchors_of(tmp_path, rise, rise + 3, fall=fall)
    assert cell.fall_shift(anchors) == pytest.approx(315.1 - 303.0)


@pytest.mark.parametrize("text", [
    "* no codes\n",
    ".param code5 = {code4 + 3}\n",
    ".param code5 = 256\n",
    ".param code5 = 40\n.param code5 = 41\n",
])
def test_bad_code5_fails(tmp_path, text):
    path = tmp_path / "codes.inc"
    path.write_text(text)
    with pytest.raises(MeasureError):
        cell.read_param(path, "code5")


# CELL.TXT

def test_read_cell(tmp_path):
    rise = delays(LOW_END)
    path = tmp_path / "cell.txt"
    stepped = {code: rise[code] + 1 for code in STEPPED}
    path.write_text(cell_text(rise, stepped))
    data = cell.read_cell(path, 1.2)
    assert data.rise == pytest.approx(rise, abs=1e-4)
    assert data.stepped[255] == pytest.approx(151.0)


def good_rows():
    rise = delays(LOW_END)
    stepped = {code: rise[code] + 1 for code in STEPPED}
    return cell_text(rise, stepped).splitlines()


def drop(rows, prefix, supply):
    return [row for row in rows if not row.startswith(f"{prefix} {supply} ")]


@pytest.mark.parametrize("edit, message", [
    (lambda rows: drop(rows, "17", "1.2"), "codes missing at 1.2"),
    (lambda rows: rows + ["17 1.2 400"], "twice"),
    (lambda rows: rows + ["252 1.21 160"], "twice at the stepped supply"),
    (lambda rows: [row.replace(" 1.21 ", " 1.22 ") for row in rows], "neither"),
    (lambda rows: rows[:5] + ["5 1.2 failed"] + rows[6:], "non-numeric"),
    (lambda rows: [rows[0].replace(" rise_ps", " fall_ps")] + rows[1:], "no column 'rise_ps'"),
    (lambda rows: rows[:1], "no data rows"),
    (lambda rows: rows[:5] + ["5 1.2 -1"] + rows[6:], "negative"),
])
def test_garbled_cell_file_fails(tmp_path, edit, message):
    path = tmp_path / "cell.txt"
    path.write_text("\n".join(edit(good_rows())) + "\n")
    with pytest.raises(MeasureError, match=message):
        cell.read_cell(path, 1.2)


def test_cell_file_at_another_supply_fails(tmp_path):
    path = tmp_path / "cell.txt"
    path.write_text("\n".join(good_rows()) + "\n")
    with pytest.raises(MeasureError):
        cell.read_cell(path, 1.08)


# ANCHORS AND CREEP

ANCHORS = [0, 16, 32, 48, 80, 128, 192, 200, 255]


def linear_creep(rise):
    """A creep of 2 ps at 150 ps, growing 0.05 ps for every ps of first-edge delay."""
    return 2.0 + 0.05 * (np.asarray(rise) - 150.0)


def anchor_text(rise, periodic, settle=0.05, vdd=1.2, codes=ANCHORS, decision=200.0,
                undecided=(), fall=None):
    """Anchors whose pair gates cross decision ps after out, except at the undecided codes."""
    lines = ["code vdd periods first_ps periodic_ps settle_ps first_decision_ps decision_ps "
             "decision_settle_ps fall_ps"]
    for code in codes:
        offset = decision(code) if callable(decision) else decision
        if code in undecided:
            decided = "-1 -1 -1"
        else:
            decided = f"{rise[code] + offset:.4f} {periodic[code] + offset:.4f} {settle:.4f}"
        falling = 310.0 if fall is None else fall[code]
        lines.append(f"{code} {vdd:g} 12 {rise[code]:.4f} {periodic[code]:.4f} {settle:.4f} "
                     f"{decided} {falling:.4f}")
    return "\n".join(lines) + "\n"


def anchors_of(tmp_path, rise, periodic, **options):
    path = tmp_path / "anchors.txt"
    path.write_text(anchor_text(rise, periodic, **options))
    return cell.read_anchors(path, 1.2, (200,))


def test_creep_is_added_back(tmp_path):
    rise = delays(LOW_END)
    anchors = anchors_of(tmp_path, rise, rise + linear_creep(rise))
    first_edge = sweep_of(rise)
    shift = cell.creep(first_edge, anchors)
    data = cell.corrected(first_edge, shift)

    # A creep linear in delay comes back exactly between the anchors
    assert shift == pytest.approx(linear_creep(rise), abs=1e-3)
    assert data.rise == pytest.approx(rise + linear_creep(rise), abs=1e-3)
    assert data.stepped[100] == pytest.approx(first_edge.stepped[100] + linear_creep(rise[100]),
                                              abs=1e-3)
    assert cell.largest_creep(first_edge, anchors) == pytest.approx(linear_creep(rise[0]),
                                                                     abs=1e-3)

    # Every delay above the minimum grows by 5 %, so code 152 leaves the 160 ps window
    assert cell.span(data.rise) == pytest.approx(1.05 * cell.span(rise), abs=1e-3)
    assert cell.max_step(data.rise, 160) == pytest.approx(1.05 * 4.2, abs=1e-3)
    assert cell.code5_margin(data.rise, 200) == pytest.approx(1.05 * (55 * 1.5 + 2.7), abs=1e-3)
    assert cell.supply_slope(data) == pytest.approx(cell.supply_slope(first_edge))


def test_creep_is_linear_in_delay_between_anchors(tmp_path):
    rise = delays(LOW_END)
    periodic = rise.copy()
    periodic[128] += 4.0
    periodic[192] += 2.0
    anchors = anchors_of(tmp_path, rise, periodic)
    shift = cell.creep(sweep_of(rise), anchors)
    fraction = (rise[160] - rise[192]) / (rise[128] - rise[192])
    assert shift[160] == pytest.approx(2.0 + 2.0 * fraction, abs=1e-3)
    assert shift[150] > 2.0 + 2.0 * 42 / 64     # the 3.1 ps step at code 152 counts as two codes
    assert shift[60] == pytest.approx(0.0, abs=1e-3)


def test_settling_beyond_the_limit_fails(tmp_path):
    rise = delays(LOW_END)
    cell.check_settled(anchors_of(tmp_path, rise, rise + 3, settle=0.2))
    anchors = anchors_of(tmp_path, rise, rise + 3, settle=0.25)
    assert cell.largest_settle(anchors) == pytest.approx(0.25)
    with pytest.raises(MeasureError, match="not periodic"):
        cell.check_settled(anchors)


def test_settling_at_the_pair_gates_counts(tmp_path):
    rise = delays(LOW_END)
    path = tmp_path / "anchors.txt"
    rows = anchor_text(rise, rise + 3, settle=0.1).splitlines()
    rows[4] = rows[4].rsplit(" ", 2)[0] + " 0.3000 310.0000"     # code 48 at the pair gates
    path.write_text("\n".join(rows) + "\n")
    anchors = cell.read_anchors(path, 1.2, (200,))
    assert cell.largest_settle(anchors) == pytest.approx(0.3)
    with pytest.raises(MeasureError, match="code 48 .* at pair gates"):
        cell.check_settled(anchors)


# DECISION DELAYS

def test_decision_follows_the_anchors(tmp_path):
    rise = delays(LOW_END)

    # The pair gates cross 200 ps after out at 150 ps, 0.1 ps later for every ps of delay
    def offset(code):
        return 200.0 + 0.1 * (rise[code] + 3 - 150.0)

    anchors = anchors_of(tmp_path, rise, rise + 3, decision=offset, undecided=(0,))
    decision = cell.decision_delays(sweep_of(rise), anchors)
    expected = rise + 3 + 200.0 + 0.1 * (rise + 3 - 150.0)
    decided = rise <= rise[16]
    assert decision[decided] == pytest.approx(expected[decided], abs=1e-3)
    assert np.all(np.isnan(decision[~decided]))
    assert decision[200] - decision[255] == pytest.approx(1.1 * (rise[200] - rise[255]), abs=1e-3)


def test_decision_missing_at_a_fast_anchor_fails(tmp_path):
    rise = delays(LOW_END)
    anchors = anchors_of(tmp_path, rise, rise + 3, undecided=(0, 128))
    with pytest.raises(MeasureError, match="code 128"):
        cell.decision_delays(sweep_of(rise), anchors)


def test_decision_needs_two_anchors(tmp_path):
    rise = delays(LOW_END)
    anchors = anchors_of(tmp_path, rise, rise + 3, undecided=tuple(ANCHORS[:-1]))
    with pytest.raises(MeasureError, match="fewer than two"):
        cell.decision_delays(sweep_of(rise), anchors)


def good_anchor_rows():
    rise = delays(LOW_END)
    return anchor_text(rise, rise + 3).splitlines()


@pytest.mark.parametrize("edit, message", [
    (lambda rows: [row for row in rows if not row.startswith("48 ")], "anchor codes missing"),
    (lambda rows: [row for row in rows if not row.startswith("200 ")], "anchor codes missing"),
    (lambda rows: rows + [rows[3]], "twice"),
    (lambda rows: rows[:3] + [rows[3].replace(" 1.2 ", " 1.21 ")] + rows[4:], "supply"),
    (lambda rows: rows[:3] + ["32 1.2 12" + " failed" * 7] + rows[4:], "non-numeric"),
    (lambda rows: rows[:3] + ["32 1.2 12 -1 400 0.1 600 600 0.1 310"] + rows[4:], "negative"),
    (lambda rows: rows[:3] + ["32.5 1.2 12 400 403 0.1 600 603 0.1 310"] + rows[4:],
     "whole numbers"),
    (lambda rows: rows[:3] + ["32 1.2 12 400 403 0.1 600 -1 0.1 310"] + rows[4:],
     "only some of its columns"),
    (lambda rows: rows[:3] + ["32 1.2 12 400 403 0.1 600 603 -0.1 310"] + rows[4:],
     "decision_settle_ps"),
    (lambda rows: rows[:3] + ["32 1.2 12 400 403 0.1 600 603 0.1 0"] + rows[4:], "zero"),
    (lambda rows: [rows[0].replace(" fall_ps", "")] + [row.rsplit(" ", 1)[0] for row in rows[1:]],
     "fall_ps"),
    (lambda rows: rows[:1], "no data rows"),
])
def test_garbled_anchor_file_fails(tmp_path, edit, message):
    path = tmp_path / "anchors.txt"
    path.write_text("\n".join(edit(good_anchor_rows())) + "\n")
    with pytest.raises(MeasureError, match=message):
        cell.read_anchors(path, 1.2, (200,))


def test_anchor_from_another_run_fails(tmp_path):
    rise = delays(LOW_END)
    first = rise.copy()
    first[80] += 0.8
    path = tmp_path / "anchors.txt"
    lines = anchor_text(first, rise + 3).splitlines()
    path.write_text("\n".join(lines) + "\n")
    anchors = cell.read_anchors(path, 1.2, (200,))
    with pytest.raises(MeasureError, match="anchor code 80"):
        cell.creep(sweep_of(rise), anchors)


@pytest.mark.parametrize("garble", ["remove", "failed"])
def test_post_without_good_anchors_fails(cases, tmp_path, garble):
    folder = tmp_path / "cell"
    shutil.copytree(cases / "cell", folder)
    anchors = folder / "anchors.txt"
    if garble == "remove":
        anchors.unlink()
    else:
        rows = anchors.read_text().splitlines()
        rows[2] = " ".join(rows[2].split()[:2] + ["failed"] * 3)
        anchors.write_text("\n".join(rows) + "\n")
    result = run_post("cell", folder, "--codes", str(folder / "codes.inc"))
    assert result.returncode != 0
    assert "anchors.txt" in result.stderr
    assert "span_ps" not in result.figures
