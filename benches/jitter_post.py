#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from turnip.measure import jitter, post  # noqa: E402


def stage_jitter(stage, folder):
    frequency, density = jitter.read_noise(folder / f"noise_{stage.name}.txt")
    return jitter.stage_jitter(stage, frequency, density)


def measure(report, folder, vdd):
    report.add_run(folder)

    stages = jitter.read_stages(folder / "stages.txt")
    values = [report.add(f"jitter_{stage.name}_ps", stage_jitter, stage, folder, scale=1e12)
              for stage in stages]
    if any(value is None for value in values):
        report.fail("jitter_ps: not every stage was measured")
    else:
        report.figure("jitter_ps", jitter.root_sum_square(values), scale=1e12)


if __name__ == "__main__":
    sys.exit(post.run(measure))
