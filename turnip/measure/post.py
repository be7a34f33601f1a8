import math
import os
import re
import sys
from pathlib import Path

from turnip.measure.errors import MeasureError
from turnip.measure.netlist import count_devices, cpu_seconds

PROJECT_ROOT = Path(__file__).resolve().parents[2]
VDD_PARAM = re.compile(r"^\s*\.param\s+vdd\s*=\s*([^\s{}]+)\s*$", re.IGNORECASE | re.MULTILINE)


def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def run_folder():
    folder = Path(environment("SIGNOFF_DIR"))
    if not folder.is_dir():
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def supply(folder):
    """The run's supply (V): SIGNOFF_VDD, or else the last .param vdd of the run's deck."""
    text = os.environ.get("SIGNOFF_VDD", "").strip()
    source = "SIGNOFF_VDD"
    if not text:
        deck = folder / "run.sp"
        source = f"{deck} .param vdd"
        if not deck.is_file():
            raise MeasureError(f"SIGNOFF_VDD is not set and {deck} is missing")
        found = VDD_PARAM.findall(deck.read_text(errors="replace"))
        if not found:
            raise MeasureError(f"SIGNOFF_VDD is not set and {deck} has no .param vdd")
        text = found[-1]
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"{source} '{text}' is not a number") from None
    if not 0 < vdd < 10:
        raise MeasureError(f"{source} {vdd} V is not a supply")
    return vdd


def _format(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


class Report:
    """Figures of one post, printed as 'name = number', and what could not be measured."""

    def __init__(self):
        self.figures = []
        self.errors = []

    def fail(self, message):
        self.errors.append(message)

    def attempt(self, label, compute, *args):
        try:
            return compute(*args)
        except MeasureError as error:
            self.fail(f"{label}: {error}")
            return None

    def figure(self, name, value, scale=1):
        if isinstance(value, int) and scale == 1:
            self.figures.append((name, value))
        elif value is None or not math.isfinite(value * scale):
            self.fail(f"{name}: no finite value")
        else:
            self.figures.append((name, float(value * scale)))

    def add(self, name, compute, *args, scale=1):
        value = self.attempt(name, compute, *args)
        if value is not None:
            self.figure(name, value, scale)
        return value

    def add_run(self, folder):
        self.add("cpu_s", cpu_seconds, folder / "run.log")
        self.add("devices", count_devices, folder / "run.sp", PROJECT_ROOT)

    def finish(self, out=None, err=None):
        out = out or sys.stdout
        err = err or sys.stderr
        for name, value in self.figures:
            print(f"{name} = {_format(value)}", file=out)
        for message in self.errors:
            print(f"error: {message}", file=err)
        return 1 if self.errors else 0


def run(measure, *args):
    """Run measure(report, folder, vdd, *args) and return the exit status.

    A MeasureError that escapes measure stops it, but the figures already taken
    are still printed.
    """
    report = Report()
    try:
        folder = run_folder()
        measure(report, folder, supply(folder), *args)
    except MeasureError as error:
        report.fail(str(error))
    return report.finish()
