#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from turnip.measure.errors import MeasureError  # noqa: E402
from turnip.measure.waveform import read_wrdata  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
CARRIES = (2, 4, 8, 16, 32, 64, 128)


def sample_folders(folder, bench, corner):
    base = folder / "spec" / bench
    found = sorted(base.glob(f"{corner}_*sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(found) < 2:
        raise MeasureError(f"{base}: fewer than two samples at {corner}")
    return found


def figures(run):
    log = run / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: file not found")
    values = {}
    for name, text in FIGURE.findall(log.read_text(errors="replace")):
        try:
            values[name] = float(text)
        except ValueError:
            continue
    return values


def needed(values, name, run):
    if name not in values:
        raise MeasureError(f"{run}: no figure {name}")
    return values[name]


def spread(numbers):
    numbers = np.asarray(numbers, dtype=float)
    return numbers.mean(), numbers.std(ddof=1)


# DAC

def dac_lines(folder, corner):
    runs = sample_folders(folder, "dac_mismatch", corner)
    steps = []
    for run in runs:
        current = read_wrdata(run / "dac.txt", ("current",))["current"]
        if current.size != 256:
            raise MeasureError(f"{run}/dac.txt: {current.size} codes, not 256")
        steps.append(np.diff(current) / ((current[-1] - current[0]) / 255))
    steps = np.array(steps)           # LSB, one row a sample
    dnl = steps - 1
    mean, sigma = dnl.mean(axis=0), dnl.std(axis=0, ddof=1)
    worst = np.maximum(np.abs(mean + 3 * sigma), np.abs(mean - 3 * sigma))
    lowest = mean - 3 * sigma + 1

    lines = [f"DAC at {corner}, {len(runs)} samples (LSB of each sample's own end-point line)",
             "",
             "| Carry to code | DNL mean | DNL sigma | DNL at 3 sigma |",
             "|---|---|---|---|"]
    for carry in CARRIES:
        index = carry - 1
        lines.append(f"| {carry} | {mean[index]:+.3f} | {sigma[index]:.3f} | {worst[index]:.3f} |")
    worst_code = int(np.argmax(worst)) + 1
    low_code = int(np.argmin(lowest)) + 1
    failing = int(np.sum(np.any(steps <= 0, axis=1)))
    lines += ["",
              f"- worst step at 3 sigma: DNL {worst[worst_code - 1]:.3f} LSB, into code {worst_code}",
              f"- smallest step at 3 sigma: {lowest[low_code - 1]:.3f} LSB, into code {low_code}",
              f"- smallest step in any sample: {steps.min():.3f} LSB",
              f"- non-monotonic samples: {failing} of {len(runs)}",
              ""]
    return lines


# SLICE

def slice_lines(folder, corner):
    runs = sample_folders(folder, "slice_mismatch", corner)
    table = {}
    for run in runs:
        values = figures(run)
        codes = sorted(int(name[len("delay_ps_c"):]) for name in values if name.startswith("delay_ps_c"))
        if not codes:
            raise MeasureError(f"{run}: no delay figures")
        for code in codes:
            table.setdefault(code, []).append(values[f"delay_ps_c{code}"])
    lines = [f"Slice delay at {corner}, {len(runs)} samples", "",
             "| Code | Delay mean (ps) | Sigma (ps) | Min (ps) | Max (ps) |", "|---|---|---|---|---|"]
    for code, delays in sorted(table.items()):
        if len(delays) != len(runs):
            raise MeasureError(f"code {code}: {len(delays)} of {len(runs)} samples gave a delay")
        mean, sigma = spread(delays)
        lines.append(f"| {code} | {mean:.1f} | {sigma:.2f} | {min(delays):.1f} | {max(delays):.1f} |")
    return lines + [""]


# FLIP-FLOP

def flop_lines(folder, corner):
    runs = sample_folders(folder, "flop_offset", corner)
    lines = [f"Sense flop timing offset with the slice's edges at {corner}, {len(runs)} samples", "",
             "| Code | Offset mean (ps) | Sigma (ps) | Out slew (V/ns) |", "|---|---|---|---|"]
    for label in ("bottom", "top"):
        offsets, slews, codes = [], [], set()
        for run in runs:
            values = figures(run)
            offsets.append(needed(values, f"offset_ps_{label}", run))
            slews.append(needed(values, f"slew_v_per_ns_{label}", run))
            codes.add(int(needed(values, f"code_{label}", run)))
        mean, sigma = spread(offsets)
        code_text = "/".join(str(code) for code in sorted(codes))
        lines.append(f"| {code_text} ({label} of the window) | {mean:.2f} | {sigma:.2f} | {np.mean(slews):.2f} |")
    return lines + [""]


def main():
    parser = argparse.ArgumentParser(description="Mismatch figures from the make mismatch runs")
    parser.add_argument("folder", type=Path, help="the folder holding one signoff run folder a bench and corner")
    parser.add_argument("--corners", default="tt,slow_cold")
    args = parser.parse_args()

    lines, errors = [], []
    for corner in args.corners.split(","):
        for name, section in (("dac", dac_lines), ("slice", slice_lines), ("flop", flop_lines)):
            try:
                lines += section(args.folder / f"{name}_{corner}", corner)
            except MeasureError as error:
                errors.append(f"{name} at {corner}: {error}")
    print("\n".join(lines))
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
