#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from turnip.measure import cell, edges, post  # noqa: E402


def measure(report, folder, vdd, settle_hits, cell_folder, codes_path):
    report.add_run(folder)
    columns = edges.read_edges(folder / "edges.txt")

    # CHANNEL EDGES
    # Offsets are the hit pin's rising crossing after phase_early's, leaves the flip-flop
    # clocks' crossings after the hit pin's
    hits = edges.stepped_hits(columns, vdd, settle_hits)
    found = [report.attempt(f"edge{k + 1}_ps", edges.edge_time, hits, k)
             for k in range(edges.CELLS)]
    for k, edge in enumerate(found):
        if edge is not None:
            report.figure(f"edge{k + 1}_ps", edge, scale=1e12)
    found = None if any(edge is None for edge in found) else np.array(found)
    leaves = report.attempt("leaves", edges.leaf_delays, columns, hits, vdd)
    late = report.add("late_ps", edges.late_offset, columns, vdd, scale=1e12)
    crossings = edges.decisions(columns, vdd)
    settled = report.attempt("decisions", edges.settled_decisions, crossings, settle_hits)
    if settled is not None:
        report.figure("decision_settle_ps", settled[1], scale=1e12)
    for k in range(edges.CELLS):
        if leaves is not None:
            report.figure(f"leaf{k + 1}_ps", leaves[k], scale=1e12)
        if settled is not None:
            report.figure(f"decision{k + 1}_ps", settled[0][k], scale=1e12)

    # The pair gates cross this long after the flip-flop's clock at its edge
    if found is not None and leaves is not None and settled is not None:
        aperture = settled[0] - (found + leaves)
        for k in range(edges.CELLS):
            report.figure(f"aperture{k + 1}_ps", aperture[k], scale=1e12)
        report.figure("aperture_spread_ps", np.ptp(aperture), scale=1e12)

    # AGAINST THE CELL BENCH
    if cell_folder is None:
        return
    delays = report.attempt("cell", edges.cell_decisions, cell_folder, vdd, codes_path)
    hand_codes = [report.attempt("codes", cell.read_param, codes_path, f"code{k}")
                  for k in range(1, edges.CELLS + 1)]
    if delays is None or found is None or late is None or None in hand_codes:
        report.fail("agreement: an input is missing, see above")
        return
    late_s = late
    apart = report.attempt("agreement", edges.agreement, found, delays, hand_codes, late_s)
    if apart is not None:
        for k in range(1, edges.CELLS):
            report.figure(f"agreement{k + 1}_ps", apart[k], scale=1e12)
        report.figure("agreement_ps", np.max(np.abs(apart)), scale=1e12)
    if leaves is not None:
        apart = report.attempt("agreement", edges.agreement, found + leaves, delays,
                               hand_codes, late_s)
        if apart is not None:
            report.figure("agreement_leaf_ps", np.max(np.abs(apart)), scale=1e12)
    if settled is not None:
        apart = report.attempt("agreement", edges.agreement, settled[0], delays, hand_codes,
                               late_s)
        if apart is not None:
            report.figure("agreement_decision_ps", np.max(np.abs(apart)), scale=1e12)


def main():
    parser = argparse.ArgumentParser(description="Channel edges from edges.txt, against the "
                                     "cell bench's decision delays")
    parser.add_argument("--settle", type=int, default=16, metavar="N",
                        help="settling periods before the stepped hits (default 16)")
    parser.add_argument("--cell", type=Path, metavar="FOLDER",
                        help="cell bench run folder at the same corner")
    parser.add_argument("--codes", metavar="FILE", type=Path,
                        default=post.PROJECT_ROOT / "benches" / "codes.inc",
                        help="SPICE include holding the hand-set codes (default: benches/codes.inc)")
    arguments = parser.parse_args()
    return post.run(measure, arguments.settle, arguments.cell, arguments.codes)


if __name__ == "__main__":
    sys.exit(main())
