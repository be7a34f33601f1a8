#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from turnip.measure import post, sweep  # noqa: E402


def measure(report, folder, vdd, plot, show_edges, warmup):
    report.add_run(folder)

    columns = sweep.read_sweep(folder / "sweep.txt")
    hits = sweep.hit_codes(columns, vdd, warmup)
    report.add("code_errors", sweep.code_errors, hits.bits)

    bins = report.attempt("bins", sweep.bin_widths, hits.offset, hits.bits)
    if bins is not None:
        for k, width in enumerate(bins, start=1):
            report.figure(f"bin{k}_ps", width, scale=1e12)

    report.add("therm_delay_ps", sweep.therm_delay, columns, vdd, scale=1e12)

    edges = None
    if show_edges or plot:
        edges = report.attempt("edges", sweep.edge_estimates, hits.offset, hits.bits)
    if edges is not None and show_edges:
        for k, edge in enumerate(edges, start=1):
            report.figure(f"edge{k}_ps", edge, scale=1e12)

    if plot:
        report.attempt("plot", sweep.plot_codes, hits, plot, edges)


def main():
    parser = argparse.ArgumentParser(description="Figures of the sweep bench from sweep.txt")
    parser.add_argument("--plot", metavar="FILE", help="write a PNG of the code against hit offset")
    parser.add_argument("--edges", action="store_true", help="also print edge1_ps to edge5_ps")
    parser.add_argument("--warmup", type=int, default=0, metavar="N",
                        help="drop the first N hits in time, which come before the window")
    arguments = parser.parse_args()
    return post.run(measure, arguments.plot, arguments.edges, arguments.warmup)


if __name__ == "__main__":
    sys.exit(main())
