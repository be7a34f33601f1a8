import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from turnip.measure.errors import MeasureError
from turnip.measure.waveform import read_table

CODES = 256
SUPPLY_STEP = 0.010           # V
SUPPLY_TOLERANCE = 20e-6      # V, for supplies printed with few digits
STEPPED_CODES = tuple(range(0, CODES, 4)) + (CODES - 1,)
SPAN_WINDOW_PS = 160.0
CAL_WINDOW_PS = 260.0
ANCHOR_CODES = (0, 48, 192, 255)    # and code5
SETTLE_LIMIT_PS = 0.2         # last-period change that counts as periodic
FIRST_EDGE_TOLERANCE_PS = 0.5  # anchor run against the sweep, same code and supply
NO_DECISION = -1.0            # marker the bench writes when the pair gates never cross


@dataclass
class CellSweep:
    """Rising delays of one delay cell against code, from the cell bench."""

    rise: np.ndarray          # rising delay (ps) at the corner's supply, index = code
    stepped: dict             # code -> rising delay (ps) at the supply plus one step
    vdd: float                # corner's supply (V)


def _codes(path, values):
    if np.any(np.abs(values - np.round(values)) > 1e-9) or np.any((values < 0) | (values >= CODES)):
        raise MeasureError(f"{path}: codes must be whole numbers from 0 to {CODES - 1}")
    return np.round(values).astype(int)


def read_cell(path, vdd):
    """Read cell.txt: every code at vdd, and some codes one supply step above it."""
    columns = read_table(path, ("code", "vdd", "rise_ps"))
    codes = _codes(path, columns["code"])
    supplies = columns["vdd"]
    if np.any(columns["rise_ps"] <= 0):
        raise MeasureError(f"{path}: a delay is zero or negative, so a crossing was not found")

    at_vdd = np.abs(supplies - vdd) <= SUPPLY_TOLERANCE
    above = np.abs(supplies - (vdd + SUPPLY_STEP)) <= SUPPLY_TOLERANCE
    stray = ~(at_vdd | above)
    if np.any(stray):
        raise MeasureError(f"{path}: supply {supplies[stray][0]:g} V is neither {vdd:g} V "
                           f"nor one {SUPPLY_STEP * 1e3:g} mV step above it")

    rise = np.full(CODES, np.nan)
    for code, rise_ps in zip(codes[at_vdd], columns["rise_ps"][at_vdd]):
        if not np.isnan(rise[code]):
            raise MeasureError(f"{path}: code {code} appears twice at {vdd:g} V")
        rise[code] = rise_ps
    missing = np.nonzero(np.isnan(rise))[0]
    if missing.size:
        raise MeasureError(f"{path}: {missing.size} codes missing at {vdd:g} V "
                           f"(first {missing[0]})")

    stepped = {}
    for code, rise_ps in zip(codes[above], columns["rise_ps"][above]):
        if code in stepped:
            raise MeasureError(f"{path}: code {code} appears twice at the stepped supply")
        stepped[int(code)] = float(rise_ps)
    return CellSweep(rise=rise, stepped=stepped, vdd=vdd)


@dataclass
class Anchors:
    """Anchor codes run into the periodic state, sorted by code."""

    codes: np.ndarray
    first: np.ndarray             # first rising delay (ps) at out of the anchor's own run
    periodic: np.ndarray          # rising delay (ps) at out in the last period
    settle: np.ndarray            # its change (ps) from the period before the last
    first_decision: np.ndarray    # first crossing (ps) of the pair gates, nan if none
    decision: np.ndarray          # that crossing in the last period, nan if none
    decision_settle: np.ndarray   # its change from the period before, nan if none
    fall: np.ndarray              # falling delay (ps) at out in the last period


ANCHOR_COLUMNS = ("code", "vdd", "periods", "first_ps", "periodic_ps", "settle_ps",
                  "first_decision_ps", "decision_ps", "decision_settle_ps", "fall_ps")
DECISION_COLUMNS = ("first_decision_ps", "decision_ps", "decision_settle_ps")


def read_anchors(path, vdd, extra=()):
    """Read anchors.txt and check it holds each of ANCHOR_CODES and extra once, at vdd."""
    columns = read_table(path, ANCHOR_COLUMNS)
    codes = _codes(path, columns["code"])
    stray = np.abs(columns["vdd"] - vdd) > SUPPLY_TOLERANCE
    if np.any(stray):
        raise MeasureError(f"{path}: anchor supply {columns['vdd'][stray][0]:g} V is not {vdd:g} V")
    for name in ("first_ps", "periodic_ps", "fall_ps"):
        if np.any(columns[name] <= 0):
            raise MeasureError(f"{path}: a delay is zero or negative, so a crossing was not found")
    if np.any(columns["settle_ps"] < 0):
        raise MeasureError(f"{path}: a settling change is negative")

    # The decision columns hold the marker together or not at all
    marked = [columns[name] == NO_DECISION for name in DECISION_COLUMNS]
    if np.any(marked[0] != marked[1]) or np.any(marked[0] != marked[2]):
        raise MeasureError(f"{path}: a decision is marked missing in only some of its columns")
    decisions = {}
    for name, missing in zip(DECISION_COLUMNS, marked):
        values = columns[name].copy()
        kept = values[~missing]
        bad = kept < 0 if name == "decision_settle_ps" else kept <= 0
        if np.any(bad):
            raise MeasureError(f"{path}: {name} holds a value other than the marker at or below zero")
        values[missing] = np.nan
        decisions[name] = values

    unique, counts = np.unique(codes, return_counts=True)
    if np.any(counts > 1):
        raise MeasureError(f"{path}: anchor code {unique[counts > 1][0]} appears twice")
    wanted = set(ANCHOR_CODES) | {int(code) for code in extra}
    absent = sorted(wanted - set(unique.tolist()))
    if absent:
        raise MeasureError(f"{path}: {len(absent)} anchor codes missing (first {absent[0]})")

    order = np.argsort(codes)
    return Anchors(codes=codes[order], first=columns["first_ps"][order],
                   periodic=columns["periodic_ps"][order], settle=columns["settle_ps"][order],
                   first_decision=decisions["first_decision_ps"][order],
                   decision=decisions["decision_ps"][order],
                   decision_settle=decisions["decision_settle_ps"][order],
                   fall=columns["fall_ps"][order])


def largest_settle(anchors):
    return float(np.nanmax(np.concatenate([anchors.settle, anchors.decision_settle])))


def check_settled(anchors):
    """Fail unless every anchor moved less than SETTLE_LIMIT_PS over its last period,
    at out and at the pair gates."""
    for name, settle in (("out", anchors.settle), ("pair gates", anchors.decision_settle)):
        worst = int(np.nanargmax(np.nan_to_num(settle, nan=-1.0)))
        if settle[worst] > SETTLE_LIMIT_PS:
            raise MeasureError(f"anchor code {anchors.codes[worst]} still moved "
                               f"{settle[worst]:.3g} ps at {name} in its last period "
                               f"(limit {SETTLE_LIMIT_PS:g} ps), so it is not periodic")


def _check_first_edges(cell, anchors):
    swept = cell.rise[anchors.codes]
    apart = np.abs(anchors.first - swept)
    if np.any(apart > FIRST_EDGE_TOLERANCE_PS):
        worst = int(np.argmax(apart))
        raise MeasureError(f"anchor code {anchors.codes[worst]}: first edge "
                           f"{anchors.first[worst]:.4g} ps against {swept[worst]:.4g} ps in the "
                           f"sweep, more than {FIRST_EDGE_TOLERANCE_PS:g} ps apart")
    order = np.argsort(swept)
    if np.any(np.diff(swept[order]) <= 0):
        raise MeasureError("two anchor codes have the same first-edge delay")
    return swept


def creep(cell, anchors):
    """Creep (ps) of every code: periodic minus first-edge delay at the anchors, linear in
    the first-edge delay between them and held at the end values beyond them."""
    swept = _check_first_edges(cell, anchors)
    order = np.argsort(swept)
    shift = anchors.periodic - swept
    return np.interp(cell.rise, swept[order], shift[order])


def decision_delays(cell, anchors):
    """Periodic delay (ps) to the crossing of the pair gates at every code, nan where none.

    The anchors' decision less their first edge at out is interpolated over the first-edge
    delay, as the creep is. Codes slower than the slowest anchor with a decision get none.
    """
    swept = _check_first_edges(cell, anchors)
    decided = ~np.isnan(anchors.decision)
    if np.count_nonzero(decided) < 2:
        raise MeasureError("fewer than two anchors reach a decision, so no decision delays")
    slowest = np.max(swept[decided])
    if np.any(~decided & (swept < slowest)):
        code = anchors.codes[~decided & (swept < slowest)][0]
        raise MeasureError(f"anchor code {code} has no decision though a slower anchor has one")
    order = np.argsort(swept[decided])
    offset = (anchors.decision - swept)[decided][order]
    delays = cell.rise + np.interp(cell.rise, swept[decided][order], offset)
    delays[cell.rise > slowest] = np.nan
    return delays


def largest_creep(cell, anchors):
    shift = anchors.periodic - cell.rise[anchors.codes]
    return float(shift[np.argmax(np.abs(shift))])


def corrected(cell, shift):
    """The sweep with the creep added to the rising delays at both supplies."""
    stepped = {code: delay + shift[code] for code, delay in cell.stepped.items()}
    return CellSweep(rise=cell.rise + shift, stepped=stepped, vdd=cell.vdd)


def span(rise):
    return float(np.max(rise) - np.min(rise))


def max_step(rise, window_ps):
    """Largest delay change between adjacent codes both within window_ps of the minimum."""
    rise = np.asarray(rise, dtype=float)
    inside = rise <= np.min(rise) + window_ps
    pairs = inside[:-1] & inside[1:]
    if not np.any(pairs):
        raise MeasureError(f"no two adjacent codes lie within {window_ps:g} ps of the minimum")
    return float(np.max(np.abs(np.diff(rise))[pairs]))


def supply_slope(cell, window_ps=CAL_WINDOW_PS):
    """Worst |D(vdd + step) - D(vdd)| per mV over the stepped codes inside the window (ps/mV).

    Every code of STEPPED_CODES inside the window must have been stepped.
    """
    limit = np.min(cell.rise) + window_ps
    inside = [code for code in STEPPED_CODES if cell.rise[code] <= limit]
    absent = [code for code in inside if code not in cell.stepped]
    if absent:
        raise MeasureError(f"{len(absent)} codes of the {window_ps:g} ps window missing at "
                           f"the stepped supply (first {absent[0]})")
    if not inside:
        raise MeasureError(f"no stepped code lies within {window_ps:g} ps of the minimum")
    slopes = [abs(cell.stepped[code] - cell.rise[code]) / (SUPPLY_STEP * 1e3) for code in inside]
    return float(max(slopes))


def code5_margin(rise, code5):
    return float(rise[code5] - np.min(rise))


def fall_shift(anchors):
    """Spread of the periodic falling delay over the anchor codes (ps)."""
    return float(np.max(anchors.fall) - np.min(anchors.fall))


def read_param(path, name):
    """An integer .param from a SPICE include such as benches/codes.inc."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    values = set()
    for line in path.read_text(errors="replace").splitlines():
        line = line.split(";", 1)[0].strip()
        if not line.lower().startswith(".param"):
            continue
        for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
            if key.lower() == name.lower():
                values.add(value.strip("{}'\""))
    if not values:
        raise MeasureError(f"{path}: no .param {name}")
    if len(values) > 1:
        raise MeasureError(f"{path}: .param {name} is set to several values {sorted(values)}")
    text = values.pop()
    if not re.fullmatch(r"\d+", text):
        raise MeasureError(f"{path}: .param {name} = {text} is not a whole number")
    value = int(text)
    if value >= CODES:
        raise MeasureError(f"{path}: .param {name} = {value} is outside 0 to {CODES - 1}")
    return value
