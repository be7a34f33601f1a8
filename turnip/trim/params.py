import math
from pathlib import Path

from turnip.measure.errors import MeasureError

CELLS = 5
BITS = 8


def keys():
    names = ["period_ps", "phase_step_ps", "jitter_ps"]
    for k in range(1, CELLS + 1):
        names += [f"cell{k}_t0_ps", f"cell{k}_q_ps_ua", f"cell{k}_i0_ua"]
        names += [f"cell{k}_w{bit}_ua" for bit in range(BITS)]
        names += [f"cell{k}_fall_ps", f"flop{k}_offset_ps", f"flop{k}_offset_slope",
                  f"flop{k}_offset_ref_ps", f"flop{k}_settle_ps"]
    return names


def write(path, values, comments=()):
    missing = [name for name in keys() if name not in values]
    extra = [name for name in values if name not in keys()]
    if missing or extra:
        raise MeasureError(f"parameters: missing {missing}, unknown {extra}")
    lines = [f"# {line}" for line in comments]
    for name in keys():
        value = float(values[name])
        if not math.isfinite(value):
            raise MeasureError(f"parameter {name} is not finite")
        lines.append(f"{name} {value:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected 'name value'")
        name, value = fields
        if name not in keys():
            raise MeasureError(f"{path}:{number}: unknown key {name}")
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} given twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: '{value}' is not a number") from None
        if not math.isfinite(values[name]):
            raise MeasureError(f"{path}:{number}: {name} is not finite")
    missing = [name for name in keys() if name not in values]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return values
