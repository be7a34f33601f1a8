import numpy as np

from turnip.measure.errors import MeasureError
from turnip.measure.waveform import crossings, read_wrdata

CELLS = 5
PERIOD = 1.6e-9
EDGE_WINDOW = (-160e-12, 40e-12)   # out crossing less hit, hits that decide a rising edge
SAMPLE_BEFORE_PHASE = 200e-12      # therm is read this long before the next phase edge
OVERLAP_LIMIT = 0.5e-12            # largest overlap of ones and zeros taken as one edge (s)
UNDECIDED = (0.25, 0.75)           # therm between these fractions of vdd is no decision
BALANCED_SPREAD = 0.25e-12         # an undecided hit is this close to the edge (s)
SETTLE_LEVEL = 0.9                 # therm settled at this fraction of its swing


def read(path, with_hits):
    names = ["time", "phase", "late"] + [f"out{k}" for k in range(1, CELLS + 1)] \
        + [f"sense{k}" for k in range(1, CELLS + 1)]
    if with_hits:
        names += ["hit"] + [f"therm{k}" for k in range(CELLS)]
    return read_wrdata(path, names)


def _after(times, start, end):
    """First time in times at or after start and before end, or nan."""
    index = np.searchsorted(times, start)
    if index < times.size and times[index] < end:
        return times[index]
    return np.nan


class Periods:
    """Crossings of one transient, one row a phase_early period (s): the phase pins, each
    cell's out and pair gates after its own phase pin, and the hit pin."""

    def __init__(self, columns, vdd, whole=True):
        time = columns["time"]
        half = vdd / 2
        self.vdd = vdd
        self.early = crossings(time, columns["phase"], half, "rise")
        if whole:
            self.early = self.early[self.early + PERIOD <= time[-1]]
        if self.early.size == 0:
            raise MeasureError(f"{columns.source}: phase_early never rises a period before the end")
        count = self.early.size
        ends = np.append(self.early[1:], np.inf)
        late = crossings(time, columns["late"], half, "rise")
        self.late = np.array([_after(late, start, end) for start, end in zip(self.early, ends)])
        shape = (count, CELLS)
        self.out = np.full(shape, np.nan)
        self.out_fall = np.full(shape, np.nan)
        self.sense = np.full(shape, np.nan)
        self.sense_fall = np.full(shape, np.nan)
        self.own_phase = np.column_stack([self.early] * (CELLS - 1) + [self.late])
        for k in range(CELLS):
            rise = crossings(time, columns[f"out{k + 1}"], half, "rise")
            fall = crossings(time, columns[f"out{k + 1}"], half, "fall")
            sense_rise = crossings(time, columns[f"sense{k + 1}"], 0.0, "rise")
            sense_fall = crossings(time, columns[f"sense{k + 1}"], 0.0, "fall")
            for n in range(count):
                start = self.own_phase[n, k]
                if np.isnan(start):
                    continue
                end = start + PERIOD
                self.out[n, k] = _after(rise, start, end)
                if not np.isnan(self.out[n, k]):
                    self.sense[n, k] = _after(sense_rise, self.out[n, k], end)
                    self.out_fall[n, k] = _after(fall, self.out[n, k], end)
                    self.sense_fall[n, k] = _after(sense_fall, self.sense[n, k], end + PERIOD / 2) \
                        if not np.isnan(self.sense[n, k]) else np.nan
        self.hit = None
        if "hit" in columns:
            self._hits(columns, time, half, ends)

    def _hits(self, columns, time, half, ends):
        rise = crossings(time, columns["hit"], half, "rise")
        self.hit = np.array([_after(rise, start, end) for start, end in zip(self.early, ends)])
        count = self.early.size
        self.therm = np.full((count, CELLS), np.nan)
        self.settle = np.full((count, CELLS), np.nan)
        for n in range(count):
            if np.isnan(self.hit[n]):
                continue
            # A hit within a fraction of a picosecond of an edge can leave the latch
            # balanced for the whole high time, and q then settles during precharge, so
            # therm is read at the end of the period.
            sample = self.early[n] + PERIOD - SAMPLE_BEFORE_PHASE
            if sample > time[-1]:
                continue
            for k in range(CELLS):
                level = np.interp(sample, time, columns[f"therm{k}"]) / self.vdd
                if level > UNDECIDED[1]:
                    self.therm[n, k] = 1
                elif level < UNDECIDED[0]:
                    self.therm[n, k] = 0
                before = np.interp(self.hit[n], time, columns[f"therm{k}"]) / self.vdd
                if abs(level - before) > 0.8:
                    target = SETTLE_LEVEL if level > before else 1 - SETTLE_LEVEL
                    edge = "rise" if level > before else "fall"
                    found = crossings(time, columns[f"therm{k}"], target * self.vdd, edge)
                    found = found[(found > self.hit[n]) & (found <= sample)]
                    if found.size:
                        self.settle[n, k] = found[0] - self.hit[n]

    def delay(self):
        """Each cell's out crossing after its own phase pin (s), one row a period."""
        return self.out - self.own_phase

    def first(self):
        """First edge of each cell (s) and its pair-gate crossing after out (s), NaN where a
        cell has none inside the run."""
        return self.delay()[0], (self.sense - self.out)[0]


def settled(series, group=3, largest_ratio=0.85):
    """Running value of a creeping per-period series: the mean of its last group of periods
    plus the rest of a geometric tail fitted to the means of the last three groups.
    Returns the value and the tail added (s).

    A hit near a cell's own edge moves its out crossing by a few tenths of a picosecond,
    so single periods are too noisy to extrapolate from."""
    values = np.asarray(series, dtype=float)
    if values.size < 3 * group or np.any(np.isnan(values[-3 * group:])):
        raise MeasureError(f"fewer than {3 * group} periods to settle a value")
    first, middle, last = (np.mean(values[values.size - (3 - n) * group:][:group]) for n in range(3))
    earlier_step, last_step = middle - first, last - middle
    ratio = 0.0
    if earlier_step != 0 and np.sign(last_step) == np.sign(earlier_step):
        ratio = min(abs(last_step / earlier_step), largest_ratio)
    tail = last_step * ratio / (1 - ratio)
    return float(last + tail), float(tail)


def threshold(y, bits, overlap_limit=OVERLAP_LIMIT):
    """Flip-flop threshold in out-less-hit time (s): midway between the largest y that
    read 1 and the smallest that read 0, with the gap between them. A hit that left the
    latch undecided (bit nan) lies within BALANCED_SPREAD of the threshold."""
    y = np.asarray(y, dtype=float)
    bits = np.asarray(bits, dtype=float)
    keep = ~np.isnan(y) & (y > EDGE_WINDOW[0]) & (y < EDGE_WINDOW[1])
    y, bits = y[keep], bits[keep]
    balanced = y[np.isnan(bits)]
    ones = np.concatenate([y[bits == 1], balanced - BALANCED_SPREAD])
    zeros = np.concatenate([y[bits == 0], balanced + BALANCED_SPREAD])
    if ones.size == 0 or zeros.size == 0:
        raise MeasureError("hits on one side of the edge only")
    low, high = ones.max(), zeros.min()

    # Residual creep of the pair gates against out moves the edge by a few tenths of a
    # picosecond over the run, so ones and zeros may overlap by that much.
    if low - high > overlap_limit:
        raise MeasureError(f"a hit {low * 1e12:.2f} ps from out reads 1 and one at "
                           f"{high * 1e12:.2f} ps reads 0")
    return 0.5 * (low + high), abs(high - low)
