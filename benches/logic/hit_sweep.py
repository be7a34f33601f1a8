import argparse
import concurrent.futures
import pathlib
import random
import subprocess
import sys

CORNERS = ("tt", "slow_cold", "fast_hot")
PERIOD_PS = 1600.0
PHASES_PS = (430.0, 1230.0)
BIN_LIMIT_PS = 12.0
CYCLE_LIMIT = 1048576

# Simple fractions of 625 MHz from 250 to 625 MHz, as numerator and denominator
FRACTIONS = ((2, 5), (7, 15), (1, 2), (3, 5), (2, 3), (4, 5), (1, 1))


def clocks(step_ppm, top_ppm):
    """Periodic hit clocks near the fractions, kept inside 250 to 625 MHz."""
    result = []
    for numerator, denominator in FRACTIONS:
        period = PERIOD_PS * denominator / numerator
        for ppm in range(step_ppm, top_ppm + 1, step_ppm):
            for sign in (1, -1):
                hit_period = period * (1 + sign * ppm * 1e-6)
                if not PERIOD_PS <= hit_period <= 2.5 * PERIOD_PS:
                    continue
                megahertz = 625.0 * numerator / denominator
                label = f"{megahertz:.1f} MHz {'less' if sign > 0 else 'plus'} {ppm} ppm"
                for phase in PHASES_PS:
                    result.append((label, hit_period, phase))
    return result


def locked_clocks(largest):
    """Hits locked to 625 MHz by q/(q + 1), at two phases half a comb step apart."""
    result = []
    for denominator in range(9, largest + 1):
        hit_period = PERIOD_PS * (1 + 1 / denominator)
        for phase in (PHASES_PS[0], PHASES_PS[0] + PERIOD_PS / denominator / 2):
            result.append((f"locked {denominator}/{denominator + 1}", hit_period, phase))
    return result


def random_clocks(count, seed):
    """Periodic hits drawn evenly from 250 to 625 MHz in period."""
    draw = random.Random(seed)
    result = []
    for index in range(count):
        hit_period = draw.uniform(PERIOD_PS, 2.5 * PERIOD_PS)
        result.append((f"drawn {index}", hit_period, draw.choice(PHASES_PS)))
    return result


def run_one(bench, params, seed, hit_period, phase, state=0):
    """One calibration; state N > 0 draws the power-up values of the registers without a reset."""
    command = [bench, f"+params={params}", "+hits=periodic", f"+hit_period_ps={hit_period:.6f}",
               f"+hit_phase_ps={phase}", f"+seed={seed}", "+expect=any"]
    if state:
        command[1:1] = ["+verilator+rand+reset+2", f"+verilator+seed+{state}"]
    finished = subprocess.run(command, capture_output=True, text=True)
    values = {}
    for line in finished.stdout.splitlines():
        words = line.split(" = ")
        if len(words) == 2:
            values[words[0]] = words[1]
    if finished.returncode != 0 or "case_pass" not in values:
        return {"ran": False}
    return {
        "ran": True,
        "done": values["done"] == "1",
        "cal_error": values["cal_error"] == "1",
        "bin_error": float(values["model_bin_error_ps"]),
        "cycles": int(values["cal_cycles"]),
        "codes": " ".join(values[f"code{k}"] for k in range(1, 5)),
    }


def main():
    parser = argparse.ArgumentParser(description="Calibration with periodic hits: near simple fractions of "
                                     "625 MHz, locked to it by q/(q + 1), or drawn from 250 to 625 MHz")
    parser.add_argument("--bench", required=True)
    parser.add_argument("--clocks", choices=("fractions", "locked", "drawn"), default="fractions")
    parser.add_argument("--largest", type=int, default=200, help="largest q of the locked hits")
    parser.add_argument("--count", type=int, default=400, help="number of drawn hits")
    parser.add_argument("--step-ppm", type=int, default=5)
    parser.add_argument("--top-ppm", type=int, default=300)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--seed", type=int, default=107)
    parser.add_argument("--power-up-states", type=int, nargs="+", default=[0],
                        help="power-up states of the registers without a reset, 0 for all at 0")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/hit_sweep")
    arguments = parser.parse_args()

    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    misses = 0
    for corner in arguments.corners:
        params = f"model/params/{corner}.txt"
        if arguments.clocks == "locked":
            sweep = locked_clocks(arguments.largest)
        elif arguments.clocks == "drawn":
            sweep = random_clocks(arguments.count, 2026)
        else:
            sweep = clocks(arguments.step_ppm, arguments.top_ppm)
        sweep = [clock + (state,) for clock in sweep for state in arguments.power_up_states]
        with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
            results = list(pool.map(
                lambda clock: run_one(arguments.bench, params, arguments.seed, *clock[1:]), sweep))

        # OUTCOMES
        rows = ["clock,hit_period_ps,hit_phase_ps,power_up_state,outcome,model_bin_error_ps,cal_cycles,codes"]
        done = [r for r in results if r["ran"] and r["done"] and not r["cal_error"]]
        errors = [r for r in results if r["ran"] and r["cal_error"] and not r["done"]]
        corner_misses = 0
        for (label, hit_period, phase, state), result in zip(sweep, results):
            if not result["ran"]:
                outcome = "did not run"
            elif result["done"] == result["cal_error"]:
                outcome = "no end"
            else:
                outcome = "done" if result["done"] else "cal_error"
            bad = (outcome not in ("done", "cal_error")
                   or (outcome == "done" and (result["bin_error"] > BIN_LIMIT_PS or result["cycles"] > CYCLE_LIMIT)))
            if bad:
                corner_misses += 1
                print(f"miss sweep {corner} {label} first hit {phase:.1f} ps"
                      + (f" state {state}" if state else "") + f": {outcome}"
                      + (f", bin error {result['bin_error']:.2f} ps, {result['cycles']} cycles" if result["ran"] else ""))
            if result["ran"]:
                rows.append(f"{label},{hit_period:.6f},{phase:.1f},{state},{outcome},{result['bin_error']:.3f},"
                            f"{result['cycles']},{result['codes']}")
            else:
                rows.append(f"{label},{hit_period:.6f},{phase:.1f},{state},{outcome},,,")
        (out / f"{corner}.csv").write_text("\n".join(rows) + "\n")

        worst = max((r["bin_error"] for r in done), default=float("nan"))
        longest = max((r["cycles"] for r in done), default=0)
        print(f"sweep {corner}: runs {len(sweep)}, done {len(done)} with worst bin error {worst:.2f} ps "
              f"and at most {longest} cycles, cal_error {len(errors)}, misses {corner_misses}")
        misses += corner_misses

    print(f"sweep_misses = {misses}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
