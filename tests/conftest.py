import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

PERIOD = 1.6e-9
FIRST_PHASE = 1.0e-9    # first rising crossing of phase
PHASE_RAMP = 40e-12
THERM_RAMP = 20e-12


def _edge(times, levels, crossing, old, new, ramp):
    times += [crossing - ramp / 2, crossing + ramp / 2]
    levels += [old, new]


def sweep_columns(edges_ps, offsets_ps, delays_ps, vdd=1.2, codes=None):
    """Piecewise-linear sweep waveforms, as the sweep bench would write them.

    Hit i rises offsets_ps[i] after the i-th rising crossing of phase. Its code
    is bit k = 1 when the offset lies past edges_ps[k], unless codes gives the
    bits of that hit, and therm k settles delays_ps[k] after the hit (or
    delays_ps[i][k] when a row is given for every hit).
    """
    offsets = np.asarray(offsets_ps, dtype=float) * 1e-12
    edges = np.asarray(edges_ps, dtype=float) * 1e-12
    codes = codes or {}
    hits = len(offsets)
    delays = np.broadcast_to(np.asarray(delays_ps, dtype=float) * 1e-12, (hits, 5))

    phase_t, phase_v = [0.0], [0.0]
    for n in range(hits + 1):
        rise = FIRST_PHASE + n * PERIOD
        _edge(phase_t, phase_v, rise, 0.0, vdd, PHASE_RAMP)
        _edge(phase_t, phase_v, rise + PERIOD / 2, vdd, 0.0, PHASE_RAMP)

    hit_t, hit_v = [0.0], [0.0]
    therm_t = [[0.0] for _ in range(5)]
    therm_v = [[0.0] for _ in range(5)]
    state = [0] * 5
    for i, offset in enumerate(offsets):
        rise = FIRST_PHASE + i * PERIOD + offset
        _edge(hit_t, hit_v, rise, 0.0, vdd, PHASE_RAMP)
        _edge(hit_t, hit_v, rise + PERIOD / 2, vdd, 0.0, PHASE_RAMP)
        bits = codes.get(i, [int(offset > edge) for edge in edges])
        for k in range(5):
            if bits[k] != state[k]:
                _edge(therm_t[k], therm_v[k], rise + delays[i, k],
                      state[k] * vdd, bits[k] * vdd, THERM_RAMP)
                state[k] = bits[k]

    end = FIRST_PHASE + (hits + 1) * PERIOD
    time = np.unique(np.concatenate([phase_t, hit_t, *therm_t, [end]]))
    columns = {"time": time,
               "phase": np.interp(time, phase_t, phase_v),
               "hit": np.interp(time, hit_t, hit_v)}
    for k in range(5):
        columns[f"therm{k}"] = np.interp(time, therm_t[k], therm_v[k])
    return columns


def write_table(path, columns, number_format="{:.10g}"):
    """Write columns the way ngspice wrdata does: a header of names, then rows."""
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(number_format.format(value) for value in row) + " " for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def cell_text(rise, fall, stepped, vdd=1.2, step=0.010):
    lines = ["code vdd rise_ps fall_ps"]
    lines += [f"{code} {vdd:g} {rise[code]:.4f} {fall[code]:.4f}" for code in range(256)]
    lines += [f"{code} {vdd + step:g} {delay:.4f} {fall[code]:.4f}"
              for code, delay in sorted(stepped.items())]
    return "\n".join(lines) + "\n"


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    return figures


def run_post(name, folder, *arguments, vdd="1.2"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt",
                       SIGNOFF_TEMP="27", SIGNOFF_SEED="1")
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    result = subprocess.run([sys.executable, str(ROOT / "benches" / f"{name}_post.py"), *arguments],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    result.figures = parse_figures(result.stdout)
    return result


@pytest.fixture
def cases():
    return CASES
