import numpy as np
from scipy.optimize import least_squares

from turnip.measure.errors import MeasureError

CELLS = 5
BITS = 8
PHASE_PS = (0.0, 0.0, 0.0, 0.0, 200.0)


def bit_weights(supply, reference):
    """Bit currents (uA, one row a cell) from the DC sweep's supply currents (A), point 0
    at the reference codes and point 8 (cell - 1) + bit + 1 with that bit toggled."""
    supply = np.asarray(supply, dtype=float)
    if supply.shape != (CELLS * BITS + 1,):
        raise MeasureError(f"DC sweep has {supply.size} points, expected {CELLS * BITS + 1}")
    if not np.all(np.isfinite(supply)):
        raise MeasureError("DC sweep holds a value that is not finite")
    change = (supply[1:] - supply[0]).reshape(CELLS, BITS) * 1e6
    sign = np.array([[-1.0 if (int(code) >> bit) & 1 else 1.0 for bit in range(BITS)]
                     for code in reference])
    weights = change * sign

    # A bit may draw less or more than its binary weight, down to nothing: that is the
    # DAC as drawn, and the model takes it. A current well below zero means the sweep was
    # read against the wrong reference codes.
    binary = 2.0 ** np.arange(BITS)
    unit = np.median(weights / binary, axis=1, keepdims=True)
    if np.any(unit <= 0):
        raise MeasureError("a cell's DAC draws no current in the DC sweep")
    misread = weights < -0.5 * unit * binary
    if np.any(misread):
        cell, bit = np.argwhere(misread)[0]
        raise MeasureError(f"cell {cell + 1} bit {bit} draws no current ({weights[cell, bit]:.4g} uA)")
    if np.any(weights[:, 0] <= 0):
        raise MeasureError("a cell's bit 0 draws no current, and the delay fit scales by it")
    return weights


def code_current(weights, code):
    """Sum of the bit currents of one cell (uA) over the bits set in code."""
    code = int(code)
    return float(sum(weights[bit] for bit in range(BITS) if (code >> bit) & 1))


class Cell:
    """D(c) = t0 + q / (i0 + W(c)), times in ps and currents in uA."""

    def __init__(self, t0, q, i0, weights):
        self.t0, self.q, self.i0 = float(t0), float(q), float(i0)
        self.weights = np.asarray(weights, dtype=float)

    def delay(self, code):
        return self.t0 + self.q / (self.i0 + code_current(self.weights, code))


def fit_delays(weights, codes, delays_ps):
    """t0, q and the base current of one cell from delays at several codes, with the
    largest residual (ps)."""
    codes = [int(code) for code in codes]
    delays = np.asarray(delays_ps, dtype=float)
    if len(set(codes)) < 4 or delays.size != len(codes) or not np.all(np.isfinite(delays)):
        raise MeasureError("a delay fit needs finite delays at four different codes or more")
    current = np.array([code_current(weights, code) for code in codes])
    unit = float(weights[0])

    # The model is linear in t0 and q for a fixed base current, so a scan of the base
    # current starts the nonlinear fit near its best point.
    def linear(base):
        matrix = np.column_stack([np.ones_like(current), 1.0 / (base + current)])
        solution, *_ = np.linalg.lstsq(matrix, delays, rcond=None)
        return solution, matrix @ solution - delays

    candidates = unit * np.geomspace(5, 2000, 400)
    errors = [np.sum(linear(base)[1] ** 2) for base in candidates]
    base = candidates[int(np.argmin(errors))]
    (t0, q), _ = linear(base)

    def residual(x):
        return x[0] + x[1] / (x[2] + current) - delays

    result = least_squares(residual, [t0, q, base], x_scale=[10.0, abs(q), base],
                           bounds=([-np.inf, 0, -current.min() + 1e-3 * unit], np.inf))
    t0, q, base = result.x
    if not np.all(np.isfinite(result.x)) or q <= 0:
        raise MeasureError("the delay fit did not converge")
    return Cell(t0, q, base, weights), float(np.max(np.abs(residual(result.x))))


def running_base(cell, code, running_ps):
    """The base current that puts the model on a running delay at one code: the creep of
    the mirror gate acts as a current taken from the DAC."""
    if running_ps <= cell.t0:
        raise MeasureError(f"running delay {running_ps:.1f} ps is below t0 {cell.t0:.1f} ps")
    return cell.q / (running_ps - cell.t0) - code_current(cell.weights, code)


class Offset:
    """offset(D) = offset + slope (D - reference), in ps."""

    def __init__(self, offset, slope, reference):
        self.offset, self.slope, self.reference = float(offset), float(slope), float(reference)

    def at(self, delay):
        return self.offset + self.slope * (delay - self.reference)


def gate_curve(delays_ps, gates_ps):
    """Quadratic of the pair-gate crossing after out against the delay (ps)."""
    delays = np.asarray(delays_ps, dtype=float)
    gates = np.asarray(gates_ps, dtype=float)
    if delays.size < 3 or not np.all(np.isfinite(gates)):
        raise MeasureError("the pair-gate curve needs three finite points or more")
    return np.polyfit(delays, gates, 2)


def offset_line(threshold_ps, late_error_ps, reference_ps, target_ps, curve):
    """The flip-flop offset through its measured point at the reference delay, with the
    slope of the pair-gate chord to the delay where calibration will put the cell.

    The hit reaches the decision a fixed time before the pair gates cross, so the offset
    moves against the gate crossing's delay after out."""
    offset = threshold_ps + late_error_ps
    if abs(target_ps - reference_ps) < 10.0:
        slope = -np.polyval(np.polyder(curve), reference_ps)
    else:
        slope = -(np.polyval(curve, target_ps) - np.polyval(curve, reference_ps)) \
            / (target_ps - reference_ps)
    return Offset(offset, slope, reference_ps)


def edge(cell, offset, k, code):
    """Edge of cell k (from 0) at a code, in hit-pin time from phase_early (ps)."""
    delay = cell.delay(code)
    return PHASE_PS[k] + delay - offset.at(delay)
