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
ANCHOR_CODES = (0, 16, 32, 48, 80, 128, 192, 255)    # and code5
SETTLE_LIMIT_PS = 0.2         # last-period change that counts as periodic
FIRST_EDGE_TOLERANCE_PS = 0.5  # anchor run against the sweep, same code and supply


@dataclass
class CellSweep:
    """Delays of one delay cell against code, from the cell bench."""

    rise: np.ndarray          # rising delay (ps) at the corner's supply, index = code
    fall: np.ndarray          # falling delay (ps) at the corner's supply, index = code
    stepped: dict             # code -> rising delay (ps) at the supply plus one step
    vdd: float                # corner's supply (V)


def read_cell(path, vdd):
    """Read cell.txt and check it holds every code at vdd and the stepped codes one step above."""
    columns = read_table(path, ("code", "vdd", "rise_ps", "fall_ps"))
    codes = columns["code"]
    supplies = columns["vdd"]
    if np.any(np.abs(codes - np.round(codes)) > 1e-9) or np.any((codes < 0) | (codes >= CODES)):
        raise MeasureError(f"{path}: codes must be whole numbers from 0 to {CODES - 1}")
    codes = np.round(codes).astype(int)
    if np.any(columns["rise_ps"] <= 0) or np.any(columns["fall_ps"] <= 0):
        raise MeasureError(f"{path}: a delay is zero or negative, so a crossing was not found")

    at_vdd = np.abs(supplies - vdd) <= SUPPLY_TOLERANCE
    above = np.abs(supplies - (vdd + SUPPLY_STEP)) <= SUPPLY_TOLERANCE
    stray = ~(at_vdd | above)
    if np.any(stray):
        raise MeasureError(f"{path}: supply {supplies[stray][0]:g} V is neither {vdd:g} V "
                           f"nor one {SUPPLY_STEP * 1e3:g} mV step above it")

    rise = np.full(CODES, np.nan)
    fall = np.full(CODES, np.nan)
    for code, rise_ps, fall_ps in zip(codes[at_vdd], columns["rise_ps"][at_vdd],
                                      columns["fall_ps"][at_vdd]):
        if not np.isnan(rise[code]):
            raise MeasureError(f"{path}: code {code} appears twice at {vdd:g} V")
        rise[code], fall[code] = rise_ps, fall_ps
    missing = np.nonzero(np.isnan(rise))[0]
    if missing.size:
        raise MeasureError(f"{path}: {missing.size} codes missing at {vdd:g} V "
                           f"(first {missing[0]})")

    stepped = {}
    for code, rise_ps in zip(codes[above], columns["rise_ps"][above]):
        if code in stepped:
            raise MeasureError(f"{path}: code {code} appears twice at the stepped supply")
        stepped[int(code)] = float(rise_ps)
    absent = [code for code in STEPPED_CODES if code not in stepped]
    if absent:
        raise MeasureError(f"{path}: {len(absent)} stepped codes missing at "
                           f"{vdd + SUPPLY_STEP:g} V (first {absent[0]})")

    return CellSweep(rise=rise, fall=fall, stepped=stepped, vdd=vdd)


@dataclass
class Anchors:
    """Anchor codes run into the periodic state, sorted by code."""

    codes: np.ndarray
    first: np.ndarray         # first rising delay (ps) of the anchor's own run
    periodic: np.ndarray      # rising delay (ps) in the last period
    settle: np.ndarray        # change (ps) from the period before the last


def read_anchors(path, vdd, extra=()):
    """Read anchors.txt and check it holds each of ANCHOR_CODES and extra once, at vdd."""
    columns = read_table(path, ("code", "vdd", "first_ps", "periodic_ps", "settle_ps"))
    codes = columns["code"]
    if np.any(np.abs(codes - np.round(codes)) > 1e-9) or np.any((codes < 0) | (codes >= CODES)):
        raise MeasureError(f"{path}: codes must be whole numbers from 0 to {CODES - 1}")
    codes = np.round(codes).astype(int)
    stray = np.abs(columns["vdd"] - vdd) > SUPPLY_TOLERANCE
    if np.any(stray):
        raise MeasureError(f"{path}: anchor supply {columns['vdd'][stray][0]:g} V is not {vdd:g} V")
    if np.any(columns["first_ps"] <= 0) or np.any(columns["periodic_ps"] <= 0):
        raise MeasureError(f"{path}: a delay is zero or negative, so a crossing was not found")
    if np.any(columns["settle_ps"] < 0):
        raise MeasureError(f"{path}: a settling change is negative")

    unique, counts = np.unique(codes, return_counts=True)
    if np.any(counts > 1):
        raise MeasureError(f"{path}: anchor code {unique[counts > 1][0]} appears twice")
    wanted = set(ANCHOR_CODES) | {int(code) for code in extra}
    absent = sorted(wanted - set(unique.tolist()))
    if absent:
        raise MeasureError(f"{path}: {len(absent)} anchor codes missing (first {absent[0]})")

    order = np.argsort(codes)
    return Anchors(codes=codes[order], first=columns["first_ps"][order],
                   periodic=columns["periodic_ps"][order], settle=columns["settle_ps"][order])


def largest_settle(anchors):
    return float(np.max(anchors.settle))


def check_settled(anchors):
    """Fail unless every anchor moved less than SETTLE_LIMIT_PS over its last period."""
    worst = int(np.argmax(anchors.settle))
    if anchors.settle[worst] > SETTLE_LIMIT_PS:
        raise MeasureError(f"anchor code {anchors.codes[worst]} still moved "
                           f"{anchors.settle[worst]:.3g} ps in its last period "
                           f"(limit {SETTLE_LIMIT_PS:g} ps), so it is not periodic")


def creep(cell, anchors):
    """Creep (ps) of every code: periodic minus first-edge delay at the anchors, linear in
    the first-edge delay between them and held at the end values beyond them."""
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
    shift = anchors.periodic - swept
    return np.interp(cell.rise, swept[order], shift[order])


def largest_creep(cell, anchors):
    shift = anchors.periodic - cell.rise[anchors.codes]
    return float(shift[np.argmax(np.abs(shift))])


def corrected(cell, shift):
    """The sweep with the creep added to the rising delays at both supplies."""
    stepped = {code: delay + shift[code] for code, delay in cell.stepped.items()}
    return CellSweep(rise=cell.rise + shift, fall=cell.fall, stepped=stepped, vdd=cell.vdd)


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
    """Worst |D(vdd + step) - D(vdd)| per mV over the stepped codes inside the window (ps/mV)."""
    limit = np.min(cell.rise) + window_ps
    slopes = [abs(delay - cell.rise[code]) / (SUPPLY_STEP * 1e3)
              for code, delay in cell.stepped.items() if cell.rise[code] <= limit]
    if not slopes:
        raise MeasureError(f"no stepped code lies within {window_ps:g} ps of the minimum")
    return float(max(slopes))


def code5_margin(rise, code5):
    return float(rise[code5] - np.min(rise))


def fall_shift(fall):
    return float(np.max(fall) - np.min(fall))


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
