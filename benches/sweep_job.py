#!/usr/bin/env python3
import argparse
import os
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/turnip.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")
HEARTBEAT_S = 60


def say(text):
    print(f"sweep: {text}", flush=True)


def missing_tools():
    missing = [tool for tool in ("signoff", "ngspice") if shutil.which(tool) is None]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not kit.is_dir():
        missing.append(f"the IHP SG13G2 kit ({kit})")
    return missing


def heartbeat(started, done, corner):
    while not done.wait(HEARTBEAT_S):
        minutes = (time.monotonic() - started) / 60
        say(f"{corner} still simulating, {minutes:.0f} min so far "
            "(the channel takes 15 to 25 min on one core)")


def simulate(corner, out):
    command = ["signoff", "sim", CONFIG, "sweep", "--corner", corner, "--out", str(out)]
    say("running " + " ".join(command))
    # The bench's post runs as python3, which must be this interpreter with its packages
    environment = dict(os.environ)
    environment["PATH"] = str(Path(sys.executable).parent) + os.pathsep + environment.get("PATH", "")
    started = time.monotonic()
    done = threading.Event()
    ticker = threading.Thread(target=heartbeat, args=(started, done, corner), daemon=True)
    ticker.start()
    try:
        status = subprocess.run(command, cwd=ROOT, env=environment).returncode
    finally:
        done.set()
    say(f"simulation ended after {(time.monotonic() - started) / 60:.1f} min, exit {status}")
    return status


def post(folder, corner, plot, warmup):
    # The post takes the supply from the run's own deck
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner)
    environment.pop("SIGNOFF_VDD", None)
    command = [sys.executable, str(ROOT / "benches" / "sweep_post.py"), "--edges", "--plot", str(plot),
               "--warmup", str(warmup)]
    return subprocess.run(command, cwd=ROOT, env=environment).returncode


def main():
    parser = argparse.ArgumentParser(
        description="Channel sweep at one corner: simulate, print the bin edges, plot the codes")
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--out", type=Path, help="run folder (default build/sweep/CORNER)")
    parser.add_argument("--plot", type=Path, help="PNG to write (default build/sweep_codes_CORNER.png)")
    parser.add_argument("--warmup", type=int, default=1, metavar="N",
                        help="warm-up hits ahead of the window, as the sweep deck has (default 1)")
    parser.add_argument("--from-run", type=Path, metavar="FOLDER",
                        help="skip the simulation and measure the record in FOLDER")
    arguments = parser.parse_args()

    corner = arguments.corner
    plot = arguments.plot or ROOT / "build" / f"sweep_codes_{corner}.png"
    plot.parent.mkdir(parents=True, exist_ok=True)

    sim_status = 0
    if arguments.from_run:
        folder = arguments.from_run
    else:
        missing = missing_tools()
        if missing:
            say("cannot run, missing " + ", ".join(missing))
            return 2
        out = arguments.out or ROOT / "build" / "sweep" / corner
        sim_status = simulate(corner, out)
        folder = out / "spec" / "sweep" / corner

    # The edges and the plot are made whether or not a row was met
    if not (folder / "sweep.txt").is_file():
        say(f"no sweep record in {folder}, so no edges or plot")
        return sim_status or 1
    post_status = post(folder, corner, plot, arguments.warmup)
    if plot.is_file():
        say(f"plot: {plot}")

    if sim_status:
        say("signoff sim reported a failed row or run (see its table above)")
    if post_status:
        say("the measurement reported an error (see above)")
    return sim_status or post_status


if __name__ == "__main__":
    sys.exit(main())
