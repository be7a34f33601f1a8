#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from turnip.measure import jitter, post  # noqa: E402


def stage_jitter(stage, folder, suffix=""):
    frequency, density = jitter.read_noise(folder / f"noise_{stage.name}{suffix}.txt")
    return jitter.stage_jitter(stage, frequency, density)


def shared_part(stage, folder, full):
    return jitter.shared_part(full, stage_jitter(stage, folder, "_quiet"))


def measure(report, folder, vdd):
    report.add_run(folder)

    stages = jitter.read_stages(folder / "stages.txt")
    values = {}
    shared = {}
    for stage in stages:
        value = report.add(f"jitter_{stage.name}_ps", stage_jitter, stage, folder, scale=1e12)
        if value is None:
            continue
        values[stage.name] = value
        if stage.shared:
            part = report.add(f"jitter_{stage.name}_{stage.shared}_ps", shared_part,
                              stage, folder, value, scale=1e12)
            if part is not None:
                shared[stage.name] = (stage.shared, part)

    if len(values) < len(stages) or len(shared) < sum(1 for stage in stages if stage.shared):
        report.fail("jitter_ps: not every stage was measured")
    else:
        report.add("jitter_ps", jitter.path_jitter, values, shared, scale=1e12)


if __name__ == "__main__":
    sys.exit(post.run(measure))
