import numpy as np

from turnip.measure import cell, sweep
from turnip.measure.errors import MeasureError
from turnip.measure.waveform import crossings, read_wrdata

CELLS = sweep.CELLS
COLUMNS = (("time", "phase", "late", "hit") + sweep.THERM
           + tuple(f"clk{k}" for k in range(1, CELLS + 1))
           + tuple(f"sense{k}" for k in range(1, CELLS + 1)))
BRACKET_LIMIT = 1.5e-12       # widest step between the last 0 and the first 1 of an edge (s)
SETTLE_LIMIT = 0.2e-12        # last-period change of a pair-gate crossing that counts as periodic (s)


def read_edges(path):
    return read_wrdata(path, COLUMNS)


def stepped_hits(columns, vdd, settle_hits):
    """Hits after the settling ones, with their offsets and sampled codes."""
    return sweep.hit_codes(columns, vdd, settle_hits)


def edge_time(hits, k):
    """Flip-flop k's edge (s, k from 0): midway between its latest hit reading 0 and its
    earliest reading 1, which must be no more than BRACKET_LIMIT apart with no hit out of order."""
    bits = hits.bits[:, k]
    zeros = hits.offset[bits == 0]
    ones = hits.offset[bits == 1]
    if zeros.size == 0 or ones.size == 0:
        raise MeasureError(f"edge {k + 1}: no stepped hit on one side of it")
    last_zero, first_one = zeros.max(), ones.min()
    if last_zero > first_one:
        raise MeasureError(f"edge {k + 1}: a hit at {first_one * 1e12:.2f} ps reads 1 and a "
                           f"later one at {last_zero * 1e12:.2f} ps reads 0")
    if first_one - last_zero > BRACKET_LIMIT:
        raise MeasureError(f"edge {k + 1}: its nearest hits are {(first_one - last_zero) * 1e12:.2f} "
                           f"ps apart, over {BRACKET_LIMIT * 1e12:g} ps")
    return 0.5 * (last_zero + first_one)


def leaf_delays(columns, hits, vdd):
    """Mean delay (s) from the hit pin's rising crossing to each flip-flop clock's."""
    time = columns["time"]
    delays = []
    for k in range(1, CELLS + 1):
        rises = crossings(time, columns[f"clk{k}"], vdd / 2, "rise")
        index = np.searchsorted(rises, hits.time)
        if np.any(index >= rises.size):
            raise MeasureError(f"clk{k} does not rise after every stepped hit")
        delays.append(np.mean(rises[index] - hits.time))
    return np.array(delays)


def late_offset(columns, vdd):
    """Mean delay (s) from each rising crossing of phase_early to the next of phase_late."""
    time = columns["time"]
    early = crossings(time, columns["phase"], vdd / 2, "rise")
    late = crossings(time, columns["late"], vdd / 2, "rise")
    index = np.searchsorted(late, early)
    keep = index < late.size
    if not np.any(keep):
        raise MeasureError("phase_late never rises after phase_early")
    return float(np.mean(late[index[keep]] - early[keep]))


def decisions(columns, vdd):
    """Crossing (s) of each slice's pair gates after every rising crossing of phase_early,
    one row a phase edge and one column a slice, nan where none comes before the next edge."""
    time = columns["time"]
    phase = crossings(time, columns["phase"], vdd / 2, "rise")
    if phase.size < 2:
        raise MeasureError("phase_early rises fewer than twice")
    delay = np.full((phase.size, CELLS), np.nan)
    for k in range(CELLS):
        cross = crossings(time, columns[f"sense{k + 1}"], 0.0, "rise")
        index = np.searchsorted(cross, phase)
        for n, start in enumerate(phase):
            if index[n] < cross.size:
                end = phase[n + 1] if n + 1 < phase.size else np.inf
                if cross[index[n]] < end:
                    delay[n, k] = cross[index[n]] - start
    return delay


def settled_decisions(delay, settle_periods):
    """Crossings (s) in the last settling period, and the largest change from the one before."""
    if delay.shape[0] < settle_periods or settle_periods < 2:
        raise MeasureError(f"fewer than {settle_periods} phase edges, or too few to settle")
    last = delay[settle_periods - 1]
    change = np.abs(last - delay[settle_periods - 2])
    if np.any(np.isnan(last)) or np.any(np.isnan(change)):
        raise MeasureError("a slice's pair gates do not cross in the last settling periods")
    worst = float(np.max(change))
    if worst > SETTLE_LIMIT:
        raise MeasureError(f"a pair-gate crossing still moved {worst * 1e12:.3g} ps in the last "
                           f"settling period (limit {SETTLE_LIMIT * 1e12:g} ps)")
    return last, worst


def cell_decisions(folder, vdd, codes_path):
    """Periodic decision delays (s) by code from a cell bench run folder, nan if none."""
    first_edge = cell.read_cell(folder / "cell.txt", vdd)
    code5 = cell.read_param(codes_path, "code5")
    anchors = cell.read_anchors(folder / "anchors.txt", vdd, (code5,))
    cell.check_settled(anchors)
    return cell.decision_delays(first_edge, anchors) * 1e-12


def agreement(edges, cell_delays, codes, late):
    """Each edge's distance (s) from the cell bench, spacings taken from edge 1.

    Cell 5 sits on the late net, so the late phase's offset is added to its delay.
    """
    codes = list(codes)
    delays = np.array([cell_delays[code] for code in codes])
    if np.any(np.isnan(delays)):
        code = codes[int(np.flatnonzero(np.isnan(delays))[0])]
        raise MeasureError(f"the cell bench has no decision delay at code {code}")
    delays[CELLS - 1] += late
    return (edges - edges[0]) - (delays - delays[0])
