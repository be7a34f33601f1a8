from dataclasses import dataclass

import numpy as np

from turnip.measure.errors import MeasureError
from turnip.measure.waveform import crossings, read_wrdata

CELLS = 5
THERM = tuple(f"therm{k}" for k in range(CELLS))
COLUMNS = ("time", "phase", "hit") + THERM
STEP_TOLERANCE = 0.2  # of the hit step


@dataclass
class Hits:
    """Hits of a sweep in order of their offset from the phase."""

    time: np.ndarray    # rising crossing of hit (s)
    offset: np.ndarray  # that crossing less the latest rising crossing of phase (s)
    bits: np.ndarray    # therm0 to therm4 at the following falling crossing of hit, one row a hit

    @property
    def ones(self):
        return self.bits.sum(axis=1)


def read_sweep(path):
    return read_wrdata(path, COLUMNS)


def hit_codes(columns, vdd, warmup=0):
    """Offset and sampled thermometer code of every complete hit in a sweep.

    The first warmup hits in time are dropped: the flip-flops' first decisions after the
    operating point are not judged.
    """
    level = vdd / 2
    time = columns["time"]
    phase_rises = crossings(time, columns["phase"], level, "rise")
    hit_rises = crossings(time, columns["hit"], level, "rise")
    hit_falls = crossings(time, columns["hit"], level, "fall")
    if phase_rises.size == 0:
        raise MeasureError("phase never rises through vdd/2")
    if hit_rises.size == 0:
        raise MeasureError("hit never rises through vdd/2")

    # Hits before the first phase edge or cut off by the end of the run are dropped
    phase_index = np.searchsorted(phase_rises, hit_rises, side="right") - 1
    fall_index = np.searchsorted(hit_falls, hit_rises, side="right")
    keep = (phase_index >= 0) & (fall_index < hit_falls.size)
    if not np.any(keep):
        raise MeasureError("no hit has both a preceding phase edge and a falling edge")
    if warmup < 0:
        raise MeasureError(f"warm-up hit count {warmup} is negative")
    if np.count_nonzero(keep) <= warmup:
        raise MeasureError(f"no hit left after the {warmup} warm-up hits")
    keep[np.flatnonzero(keep)[:warmup]] = False
    rises = hit_rises[keep]
    offsets = rises - phase_rises[phase_index[keep]]
    samples = hit_falls[fall_index[keep]]

    bits = np.column_stack([np.interp(samples, time, columns[name]) > level for name in THERM])
    order = np.argsort(offsets, kind="stable")
    return Hits(time=rises[order], offset=offsets[order], bits=bits[order].astype(int))


def is_thermometer(bits):
    """True for each code whose ones fill the low bits without a gap."""
    bits = np.asarray(bits, dtype=int)
    ones = bits.sum(axis=1)
    expected = np.arange(bits.shape[1])[None, :] < ones[:, None]
    return np.all(bits == expected, axis=1)


def code_errors(bits):
    """Non-thermometer codes, falls of the count of ones, and levels never seen.

    bits must be in order of increasing hit offset.
    """
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 2 or bits.shape[0] == 0:
        raise MeasureError("no hit codes to judge")
    valid = is_thermometer(bits)
    ones = bits.sum(axis=1)
    falls = np.count_nonzero(np.diff(ones) < 0)
    seen = set(ones[valid].tolist())
    missing = sum(1 for level in range(bits.shape[1] + 1) if level not in seen)
    return int(np.count_nonzero(~valid) + falls + missing)


def hit_step(offsets):
    """The uniform step between sorted hit offsets (s)."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < 2:
        raise MeasureError("fewer than two hits, no hit step")
    steps = np.diff(offsets)
    step = float((offsets[-1] - offsets[0]) / (offsets.size - 1))
    if step <= 0:
        raise MeasureError("hits share one offset, no hit step")
    worst = steps[np.argmax(np.abs(steps - step))]
    if abs(worst - step) > STEP_TOLERANCE * step:
        raise MeasureError(f"hit step is not uniform: mean {step * 1e12:.3f} ps, "
                           f"worst step {worst * 1e12:.3f} ps")
    return step


def _check_window(bits):
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 2 or bits.shape[0] == 0:
        raise MeasureError("no hit codes")
    if np.any(bits[0]) or not np.all(bits[-1]):
        raise MeasureError("sweep does not hold all five edges "
                           "(the earliest hit must read 00000 and the latest 11111)")


def bin_widths(offsets, bits):
    """Bins 1 to 4 (s) by counting hits between each edge and the fifth.

    Counting keeps the result right when a code near an edge is out of order.
    """
    step = hit_step(offsets)
    _check_window(bits)
    bits = np.asarray(bits, dtype=int)
    before_fifth = bits[:, CELLS - 1] == 0
    counts = np.array([np.count_nonzero((bits[:, k] == 1) & before_fifth)
                       for k in range(CELLS - 1)])
    return np.append(-np.diff(counts), counts[-1]) * step


def edge_estimates(offsets, bits):
    """Edges 1 to 5 as hit offsets (s), each midway between its last 0 and first 1."""
    offsets = np.asarray(offsets, dtype=float)
    step = hit_step(offsets)
    _check_window(bits)
    zeros = np.count_nonzero(np.asarray(bits, dtype=int) == 0, axis=0)
    return offsets[0] + (zeros - 0.5) * step


def therm_delay(columns, vdd):
    """Largest time from a hit's rising crossing to a therm crossing before the next hit (s)."""
    level = vdd / 2
    time = columns["time"]
    hit_rises = crossings(time, columns["hit"], level, "rise")
    if hit_rises.size == 0:
        raise MeasureError("hit never rises through vdd/2")

    worst = None
    for name in THERM:
        edges = crossings(time, columns[name], level, "both")
        edges = edges[edges > hit_rises[0]]
        if edges.size == 0:
            continue
        delays = edges - hit_rises[np.searchsorted(hit_rises, edges, side="left") - 1]
        largest = float(delays.max())
        worst = largest if worst is None else max(worst, largest)
    if worst is None:
        raise MeasureError("no therm output crosses vdd/2 after a hit")
    return worst


def plot_codes(hits, path, edges=None):
    """Write a PNG of the count of ones against hit offset."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise MeasureError("matplotlib is not installed, no plot") from None

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.step(hits.offset * 1e12, hits.ones, where="mid", color="tab:blue")
    axes.plot(hits.offset * 1e12, hits.ones, ".", color="tab:blue", markersize=3)
    if edges is not None:
        for edge in edges:
            axes.axvline(edge * 1e12, color="tab:gray", linewidth=0.6, linestyle="--")
    axes.set_xlabel("hit offset from phase_early (ps)")
    axes.set_ylabel("therm count of ones")
    axes.set_yticks(range(CELLS + 1))
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
