import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from turnip.measure.errors import MeasureError
from turnip.measure.waveform import read_wrdata

BAND = (1e3, 10e9)            # Hz
BAND_TOLERANCE = 1e-6         # relative, for sweep end points printed with rounding
POINTS_PER_DECADE = 1000
POINTS_PER_PERIOD = 64        # of the ramp weight's ripple in frequency
MAX_RAMP = 1e-6               # s
STAGE_COLUMNS = ("stage", "kind", "slew_v_per_s", "ramp_s", "current_a")
KINDS = ("inverter", "ramp")


@dataclass
class Stage:
    name: str
    kind: str
    slew: float       # V/s, inverter stages
    ramp: float       # s, ramp stage
    current: float    # A, ramp stage


def read_stages(path):
    """Read stages.txt: a header line, then one row a stage."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    lines = [(number, line.split()) for number, line in
             enumerate(path.read_text(errors="replace").splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")
    header = lines[0][1]
    if sorted(header) != sorted(STAGE_COLUMNS):
        raise MeasureError(f"{path}: header must name {' '.join(STAGE_COLUMNS)}")
    position = {name: header.index(name) for name in STAGE_COLUMNS}

    stages = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        name = fields[position["stage"]]
        kind = fields[position["kind"]]
        if not re.fullmatch(r"[A-Za-z]\w*", name):
            raise MeasureError(f"{path}:{number}: stage name '{name}' is not a plain word")
        if kind not in KINDS:
            raise MeasureError(f"{path}:{number}: kind '{kind}' is not one of {' '.join(KINDS)}")
        try:
            slew, ramp, current = (float(fields[position[key]])
                                   for key in ("slew_v_per_s", "ramp_s", "current_a"))
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field in "
                               f"'{' '.join(fields)}'") from None

        # Signs follow the bench's probe direction, so magnitudes are used
        slew, ramp, current = abs(slew), abs(ramp), abs(current)
        needed = {"inverter": {"slew_v_per_s": slew},
                  "ramp": {"ramp_s": ramp, "current_a": current}}[kind]
        for key, value in needed.items():
            if not (np.isfinite(value) and value > 0):
                raise MeasureError(f"{path}:{number}: stage {name} of kind {kind} "
                                   f"needs a nonzero {key}")
        if kind == "ramp" and ramp > MAX_RAMP:
            raise MeasureError(f"{path}:{number}: ramp of {ramp:g} s is too long "
                               f"(ramp_s is in seconds)")
        stages.append(Stage(name, kind, slew, ramp, current))

    if not stages:
        raise MeasureError(f"{path}: no stages")
    names = [stage.name for stage in stages]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a stage name appears twice")
    return stages


def read_noise(path):
    """Frequency (Hz) and noise density (per square-root hertz) from a .noise wrdata file."""
    columns = read_wrdata(path, ("frequency", "onoise_spectrum"))
    frequency = columns["frequency"]
    density = columns["onoise_spectrum"]
    if frequency.size < 2:
        raise MeasureError(f"{path}: fewer than two frequencies")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies must be positive and ascending")
    if np.any(density <= 0):
        raise MeasureError(f"{path}: noise density is zero or negative")
    return frequency, density


def _psd_on_grid(frequency, density, grid):
    low, high = BAND
    if frequency[0] > low * (1 + BAND_TOLERANCE) or frequency[-1] < high * (1 - BAND_TOLERANCE):
        raise MeasureError(f"noise data span {frequency[0]:g} to {frequency[-1]:g} Hz "
                           f"and do not cover {low:g} to {high:g} Hz")
    psd = np.asarray(density, dtype=float) ** 2
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(psd)))


def _log_grid():
    low, high = BAND
    points = int(round(np.log10(high / low) * POINTS_PER_DECADE)) + 1
    return np.geomspace(low, high, points)


def inverter_jitter(frequency, density, slew):
    """Jitter (s rms) of a plain stage: integrated output noise voltage over the edge's slew."""
    grid = _log_grid()
    psd = _psd_on_grid(frequency, density, grid)
    return float(np.sqrt(np.trapezoid(psd, grid)) / abs(slew))


def ramp_jitter(frequency, density, ramp, current):
    """Jitter (s rms) of a starved stage from the noise current of its starving branch.

    The charge noise over a ramp of length T is the current noise weighted by
    |sin(pi f T) / (pi f)|^2, which ripples with period 1/T in frequency, so a
    linear grid fine against 1/T is merged into the log grid.
    """
    if not 0 < ramp <= MAX_RAMP:
        raise MeasureError(f"ramp time {ramp:g} s is outside 0 to {MAX_RAMP:g} s")
    low, high = BAND
    ripple = np.arange(low, high, 1.0 / (ramp * POINTS_PER_PERIOD))
    grid = np.union1d(_log_grid(), ripple)
    psd = _psd_on_grid(frequency, density, grid)
    weight = (ramp * np.sinc(grid * ramp)) ** 2
    charge = np.sqrt(np.trapezoid(psd * weight, grid))
    return float(charge / abs(current))


def stage_jitter(stage, frequency, density):
    if stage.kind == "inverter":
        return inverter_jitter(frequency, density, stage.slew)
    return ramp_jitter(frequency, density, stage.ramp, stage.current)


def root_sum_square(values):
    return float(np.sqrt(np.sum(np.square(values))))
