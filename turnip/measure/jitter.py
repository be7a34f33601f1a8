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
SHARED_COLUMN = "shared"      # optional: the source a stage shares with others, or "-"
KINDS = ("inverter", "ramp", "pair")
NOISE_COLUMNS = ("onoise_spectrum", "inoise_spectrum")
QUIET_TOLERANCE = 1e-3        # relative, a quiet run may exceed its full run by rounding


@dataclass
class Stage:
    name: str
    kind: str
    slew: float       # V/s, inverter and pair stages
    ramp: float       # s, ramp stage; the integration window of a pair
    current: float    # A, ramp stage
    shared: str = None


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
    if sorted(set(header) - {SHARED_COLUMN}) != sorted(STAGE_COLUMNS) or \
            len(set(header)) != len(header):
        raise MeasureError(f"{path}: header must name {' '.join(STAGE_COLUMNS)}, "
                           f"and may add {SHARED_COLUMN}")
    position = {name: header.index(name) for name in header}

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
                  "ramp": {"ramp_s": ramp, "current_a": current},
                  "pair": {"slew_v_per_s": slew, "ramp_s": ramp}}[kind]
        for key, value in needed.items():
            if not (np.isfinite(value) and value > 0):
                raise MeasureError(f"{path}:{number}: stage {name} of kind {kind} "
                                   f"needs a nonzero {key}")
        if kind in ("ramp", "pair") and ramp > MAX_RAMP:
            raise MeasureError(f"{path}:{number}: ramp of {ramp:g} s is too long "
                               f"(ramp_s is in seconds)")
        shared = fields[position[SHARED_COLUMN]] if SHARED_COLUMN in position else "-"
        if shared != "-" and not re.fullmatch(r"[A-Za-z]\w*", shared):
            raise MeasureError(f"{path}:{number}: shared source '{shared}' is not a plain word")
        stages.append(Stage(name, kind, slew, ramp, current, None if shared == "-" else shared))

    if not stages:
        raise MeasureError(f"{path}: no stages")
    names = [stage.name for stage in stages]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a stage name appears twice")
    sources = [stage.shared for stage in stages if stage.shared]
    for source in set(sources):
        if sources.count(source) < 2:
            raise MeasureError(f"{path}: shared source '{source}' names only one stage")
    return stages


def read_noise(path):
    """Frequency (Hz) and noise density (per square-root hertz) from a .noise wrdata file.

    The density is the output noise, or the input-referred noise where the file holds
    that instead.
    """
    columns = read_wrdata(path, ("frequency",))
    found = [name for name in NOISE_COLUMNS if name in columns]
    if len(found) != 1:
        raise MeasureError(f"{path}: needs exactly one of the columns {' '.join(NOISE_COLUMNS)}")
    frequency = columns["frequency"]
    density = columns[found[0]]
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


def pair_jitter(frequency, density, window, slew):
    """Jitter (s rms) of a differential pair that integrates its input over a window.

    density is the pair's input-referred noise. A shift dt of the input crossing
    moves the integrated input by slew dt over the whole window, so the noise is
    weighted as a ramp's and divided by window times slew.
    """
    return ramp_jitter(frequency, density, window, window * abs(slew))


def stage_jitter(stage, frequency, density):
    if stage.kind == "inverter":
        return inverter_jitter(frequency, density, stage.slew)
    if stage.kind == "pair":
        return pair_jitter(frequency, density, stage.ramp, stage.slew)
    return ramp_jitter(frequency, density, stage.ramp, stage.current)


def root_sum_square(values):
    return float(np.sqrt(np.sum(np.square(values))))


def shared_part(full, quiet):
    """The part of a stage's jitter that comes from its shared source.

    full is the stage's jitter, and quiet the same with that source shorted. The two
    parts are independent, so they add in quadrature.
    """
    if not (np.isfinite(full) and np.isfinite(quiet) and full > 0 and quiet >= 0):
        raise MeasureError(f"jitter {full:g} and quiet jitter {quiet:g} must be positive")
    if quiet > full * (1 + QUIET_TOLERANCE):
        raise MeasureError(f"quiet jitter {quiet:g} exceeds the full jitter {full:g}")
    return float(np.sqrt(max(full ** 2 - quiet ** 2, 0.0)))


def path_jitter(values, shared=None):
    """Jitter of a path from its stages' jitter.

    values maps stage to jitter. shared maps a stage to (source, part), the part of
    its jitter driven by a source it shares with other stages. Those parts move the
    edge in one direction, so they add linearly for each source, and the rest adds
    in quadrature.
    """
    shared = shared or {}
    unknown = set(shared) - set(values)
    if unknown:
        raise MeasureError(f"shared parts for unknown stages: {' '.join(sorted(unknown))}")
    own = []
    sources = {}
    for stage, value in values.items():
        if stage in shared:
            source, part = shared[stage]
            if part > value * (1 + QUIET_TOLERANCE):
                raise MeasureError(f"stage {stage}: shared part {part:g} exceeds its jitter {value:g}")
            own.append(np.sqrt(max(value ** 2 - part ** 2, 0.0)))
            sources[source] = sources.get(source, 0.0) + part
        else:
            own.append(value)
    return root_sum_square(own + list(sources.values()))
