import argparse
import concurrent.futures
import math
import pathlib
import random
import subprocess
import sys

CELLS = range(1, 6)
BITS = range(8)
DAC_BASE_UNITS = 96
DAC_UNIT_SIGMA = 0.02
QUANTILES = (0.01, 0.5, 0.99)

# Slice delay sigma at codes 48 and 255 and the flip-flop offset sigma at the bottom and
# top of the calibrated window, in ps, from the datasheet's mismatch section (schematic).
# fast_hot has no mismatch run and takes the tt spreads.
SPREADS = {
    "tt": {"delay_48": 9.4, "delay_255": 3.7, "offset": (3.32, 1.51)},
    "slow_cold": {"delay_48": 13.1, "delay_255": 3.7, "offset": (2.07, 2.35)},
}
SPREADS["fast_hot"] = SPREADS["tt"]


def parameter_keys():
    keys = ["period_ps", "phase_step_ps", "jitter_ps"]
    for k in CELLS:
        keys += [f"cell{k}_t0_ps", f"cell{k}_q_ps_ua", f"cell{k}_i0_ua"]
        keys += [f"cell{k}_w{b}_ua" for b in BITS]
        keys += [f"cell{k}_fall_ps", f"flop{k}_offset_ps", f"flop{k}_offset_slope",
                 f"flop{k}_offset_ref_ps", f"flop{k}_settle_ps"]
    return keys


def read_params(path):
    keys = set(parameter_keys())
    values = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise ValueError(f"{path}:{number}: not a name and a value")
        name, text = words
        if name not in keys:
            raise ValueError(f"{path}:{number}: unknown key {name}")
        if name in values:
            raise ValueError(f"{path}:{number}: repeated key {name}")
        values[name] = float(text)
    missing = keys - values.keys()
    if missing:
        raise ValueError(f"{path}: missing keys {', '.join(sorted(missing))}")
    return values


def write_params(values, path, comment):
    lines = [f"# {comment}"] + [f"{name} {values[name]!r}" for name in parameter_keys()]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def delay_ps(values, cell, code):
    current = values[f"cell{cell}_i0_ua"]
    current += sum(values[f"cell{cell}_w{b}_ua"] for b in BITS if code >> b & 1)
    return values[f"cell{cell}_t0_ps"] + values[f"cell{cell}_q_ps_ua"] / current


def draw(values, spread, generator):
    """One mismatch draw: DAC units, the cell's fixed and starved delay, the flop offset.

    The fixed delay t0 takes the slice's spread at code 255, and Q takes the rest of the
    spread at code 48, as a relative error of the starved part of the delay there.
    """
    drawn = dict(values)
    for k in CELLS:
        base = values[f"cell{k}_i0_ua"]
        drawn[f"cell{k}_i0_ua"] = base * (1 + generator.gauss(0, DAC_UNIT_SIGMA / math.sqrt(DAC_BASE_UNITS)))
        for b in BITS:
            weight = values[f"cell{k}_w{b}_ua"]
            drawn[f"cell{k}_w{b}_ua"] = weight * (1 + generator.gauss(0, DAC_UNIT_SIGMA / math.sqrt(2 ** b)))

        starved = delay_ps(values, k, 48) - values[f"cell{k}_t0_ps"]
        rest = math.sqrt(max(spread["delay_48"] ** 2 - spread["delay_255"] ** 2, 0.0))
        drawn[f"cell{k}_t0_ps"] = values[f"cell{k}_t0_ps"] + generator.gauss(0, spread["delay_255"])
        drawn[f"cell{k}_q_ps_ua"] = values[f"cell{k}_q_ps_ua"] * (1 + generator.gauss(0, rest / starved))
        drawn[f"flop{k}_offset_ps"] = values[f"flop{k}_offset_ps"] + generator.gauss(0, max(spread["offset"]))
    return drawn


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        if separator and name.replace("_", "").isalnum():
            figures[name] = float(value)
    for name in ("done", "cal_error", "cal_cycles", "model_bin_error_ps",
                 "model_bin1_ps", "model_bin2_ps", "model_bin3_ps", "model_bin4_ps"):
        if name not in figures:
            raise ValueError(f"trim output lacks {name}")
    return figures


def run_trim(binary, params_path, seed, hit_mhz, code5):
    result = subprocess.run(
        [binary, "+trim", f"+params={params_path}", f"+seed={seed}", f"+hit_mhz={hit_mhz}", f"+code5={code5}"],
        capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{binary} failed on {params_path}: {result.stdout[-400:]}{result.stderr[-400:]}")
    return parse_figures(result.stdout)


def quantile(values, fraction):
    ordered = sorted(values)
    if not ordered:
        raise ValueError("no values")
    position = fraction * (len(ordered) - 1)
    low = math.floor(position)
    high = min(low + 1, len(ordered) - 1)
    return ordered[low] + (ordered[high] - ordered[low]) * (position - low)


def worst_error(bins):
    return max(abs(width - 50.0) for width in bins)


def summarise(corner, runs):
    lines = [f"corner = {corner}", f"samples = {len(runs)}",
             f"done = {sum(run['done'] == 1 for run in runs)}",
             f"cal_error = {sum(run['cal_error'] == 1 for run in runs)}",
             f"cal_cycles_max = {max(run['cal_cycles'] for run in runs):.0f}"]
    for k in range(1, 5):
        errors = [run[f"model_bin{k}_ps"] - 50.0 for run in runs]
        for fraction in QUANTILES:
            lines.append(f"bin{k}_error_q{fraction * 100:g}_ps = {quantile(errors, fraction):.3f}")
    worst = [worst_error([run[f"model_bin{k}_ps"] for k in range(1, 5)]) for run in runs]
    lines.append(f"bin_error_q99_ps = {quantile(worst, 0.99):.3f}")
    lines.append(f"bin_error_max_ps = {max(worst):.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Calibrate mismatch draws of a corner's model parameters and print per-bin error quantiles")
    parser.add_argument("--binary", default="build/logic/turnip_bench")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--params")
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--hit-mhz", type=float, default=250.0)
    parser.add_argument("--code5", type=int, default=145)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/model_seeds")
    arguments = parser.parse_args(argv)

    if arguments.corner not in SPREADS:
        parser.error(f"no mismatch spreads for corner {arguments.corner}")
    params = read_params(arguments.params or f"model/params/{arguments.corner}.txt")
    out = pathlib.Path(arguments.out) / arguments.corner
    out.mkdir(parents=True, exist_ok=True)

    # Draws and runs, with one seed per sample for both
    paths = []
    for sample in range(1, arguments.samples + 1):
        generator = random.Random(f"{arguments.corner}-{sample}")
        path = out / f"sample{sample}.txt"
        write_params(draw(params, SPREADS[arguments.corner], generator), path,
                     f"mismatch draw {sample} of the {arguments.corner} set")
        paths.append((sample, path))

    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        runs = list(pool.map(lambda item: run_trim(arguments.binary, item[1], item[0],
                                                   arguments.hit_mhz, arguments.code5), paths))

    with open(out / "runs.csv", "w") as table:
        names = ["code1", "code2", "code3", "code4", "done", "cal_error", "cal_cycles",
                 "model_bin1_ps", "model_bin2_ps", "model_bin3_ps", "model_bin4_ps", "model_bin_error_ps"]
        table.write("sample," + ",".join(names) + "\n")
        for (sample, _), run in zip(paths, runs):
            table.write(f"{sample}," + ",".join(f"{run[name]:g}" for name in names) + "\n")

    summary = summarise(arguments.corner, runs)
    (pathlib.Path(arguments.out) / f"{arguments.corner}.txt").write_text("\n".join(summary) + "\n")
    print("\n".join(summary))
    return 0


if __name__ == "__main__":
    sys.exit(main())
