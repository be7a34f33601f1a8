#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from turnip.measure import post  # noqa: E402
from turnip.measure.errors import MeasureError  # noqa: E402

CODES = (0, 255)


def read_by_code(path, columns):
    """Numbers after the code on each line of a bench table, by code."""
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    rows = {}
    for line in path.read_text().splitlines()[1:]:
        words = line.split()
        if len(words) != columns:
            raise MeasureError(f"{path}: unreadable line '{line}'")
        try:
            rows[int(words[0])] = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"{path}: code {words[0]} has no delay") from None
    return rows


def read_delays(path):
    """Delay of the last rise and of the one before, by code, from slice.txt."""
    delays = {code: (row[0], row[1]) for code, row in read_by_code(path, 4).items()}
    missing = [code for code in CODES if code not in delays]
    if missing:
        raise MeasureError(f"{path}: no delay for code {missing}")
    return delays


def read_carries(path):
    """Single-edge delay by code from carry.txt, in pairs of a carry's two sides."""
    delays = {code: row[0] for code, row in read_by_code(path, 2).items()}
    carries = [code for code in delays if code - 1 in delays]
    if not carries:
        raise MeasureError(f"{path}: no carry with both of its codes")
    lone = [code for code in delays if code not in carries and code + 1 not in delays]
    if lone:
        raise MeasureError(f"{path}: codes {lone} have no neighbour")
    return delays, sorted(carries)


def carry_step(path):
    """Largest delay change across a carry (ps), either sign."""
    delays, carries = read_carries(path)
    return max(abs(delays[code - 1] - delays[code]) for code in carries)


def measure(report, folder, vdd):
    report.add_run(folder)
    delays = report.attempt("slice.txt", read_delays, folder / "slice.txt")
    if delays is not None:
        report.figure("delay0_ps", delays[0][0])
        report.figure("delay255_ps", delays[255][0])
        report.figure("span_ps", delays[0][0] - delays[255][0])
        report.figure("settle_ps", max(abs(last - previous) for last, previous in delays.values()))
    report.add("carry_step_ps", carry_step, folder / "carry.txt")


if __name__ == "__main__":
    sys.exit(post.run(measure))
