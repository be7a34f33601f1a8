import argparse
import sys
from pathlib import Path

from turnip.measure.errors import MeasureError

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def _parse_mos(line, number):
    fields = line.split()
    if len(fields) < 7:
        raise MeasureError(f"line {number}: MOS instance with too few fields: {line.strip()}")
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals or not key or not value:
            raise MeasureError(f"line {number}: unreadable parameter '{field}'")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise MeasureError(f"line {number}: MOS instance {name} has no {key}")
    return name, drain, gate, source, bulk, model, params


def _oriented(drain, source, params):
    # Source and drain of a finger are interchangeable, so each pair is kept in name order
    if drain <= source:
        return drain, source, params
    swapped = {SWAPPED.get(key, key): value for key, value in params.items()}
    return source, drain, swapped


def _multiplier(params, number):
    text = params.pop("m", "1")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"line {number}: m={text} is not a number") from None
    if value <= 0 or value != int(value):
        raise MeasureError(f"line {number}: m={text} is not a whole count")
    return int(value)


def merge_parallel(text):
    """Return (netlist text, MOS instances before, after)."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise MeasureError("continuation lines are not handled; expected one instance a line")

    out = []
    groups = {}
    order = []
    before = 0
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "Xx" and fields[5] in MOS_MODELS:
            before += 1
            name, drain, gate, source, bulk, model, params = _parse_mos(line, number)
            count = _multiplier(params, number)
            if drain == source == gate == bulk:
                continue  # a dummy with every terminal on one net carries nothing
            drain, source, params = _oriented(drain, source, params)
            key = (model, drain, gate, source, bulk, tuple(sorted(params.items())))
            if key not in groups:
                groups[key] = [name, 0]
                order.append(key)
                out.append(key)
            groups[key][1] += count
        else:
            out.append(line)

    result = []
    for item in out:
        if isinstance(item, tuple):
            model, drain, gate, source, bulk, params = item
            name, count = groups[item]
            fields = [name, drain, gate, source, bulk, model]
            fields += [f"{key}={value}" for key, value in params]
            if count > 1:
                fields.append(f"m={count}")
            result.append(" ".join(fields))
        else:
            result.append(item)
    if before == 0:
        raise MeasureError("no MOS instance found")
    return "\n".join(result) + "\n", before, len(order)


def main():
    parser = argparse.ArgumentParser(description="Fold parallel MOS fingers of an extracted netlist")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    try:
        text, before, after = merge_parallel(arguments.netlist.read_text())
    except (OSError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(f"{arguments.netlist}: {before} MOS instances folded into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
