#!/usr/bin/env python3
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from turnip.measure import post  # noqa: E402
from turnip.measure.errors import MeasureError  # noqa: E402
from turnip.trim import bench, params  # noqa: E402

BINARY = post.PROJECT_ROOT / "build" / "logic" / "turnip_bench"


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    sys.stdout.flush()


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    folder = post.run_folder()
    vdd = post.supply(folder)
    corner = post.environment("SIGNOFF_CORNER")
    seed = int(os.environ.get("SIGNOFF_SEED", "0") or 0) + 1
    run = bench.Run(folder, post.environment("SIGNOFF_HEADER"), post.environment("SIGNOFF_NETLIST"),
                    vdd, corner)

    model = bench.characterise(run)
    show(model.figures)
    parameter_file = folder / "trim_model.txt"
    params.write(parameter_file, bench.parameters(model, corner),
                 [f"trim bench fit at {corner}, seed {os.environ.get('SIGNOFF_SEED', 'none')}"])

    result = bench.calibrate(BINARY, parameter_file, seed, folder / "calibration.log")
    show({name: int(result[name]) for name in ("code1", "code2", "code3", "code4", "done",
                                               "cal_error", "cal_cycles")})
    show({name: result[name] for name in [f"model_bin{k}_ps" for k in range(1, 5)]
          + ["model_bin_error_ps"]})
    # A calibration that ends in cal_error has no codes to check, so the channel figures are
    # left unprinted and their rows fail as not measured
    if result["cal_error"] == 1 and result["done"] == 0:
        print("trim: the calibration ended in cal_error, so the channel is not checked",
              file=sys.stderr)
        show({"cpu_s": cpu_seconds()})
        return 0
    if result["done"] != 1 or result["cal_error"] != 0:
        raise MeasureError("the calibration ended without done or cal_error")

    codes = [int(result[f"code{k}"]) for k in range(1, 5)] + [bench.CODE5]
    show(bench.check(run, model, codes))
    show({"cpu_s": cpu_seconds()})
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
