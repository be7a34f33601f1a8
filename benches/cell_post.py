#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from turnip.measure import cell, post  # noqa: E402


def measure(report, folder, vdd, codes):
    report.add_run(folder)

    first_edge = cell.read_cell(folder / "cell.txt", vdd)
    code5 = report.attempt("code5_margin_ps", cell.read_param, codes, "code5")
    extra = () if code5 is None else (code5,)
    anchors = cell.read_anchors(folder / "anchors.txt", vdd, extra)

    # PERIODIC STATE
    # The sweep's first edges take the anchors' creep, the stepped supply the same creep
    # as the corner supply.
    report.add("settle_ps", cell.largest_settle, anchors)
    report.attempt("settle_ps", cell.check_settled, anchors)
    report.add("creep_max_ps", cell.largest_creep, first_edge, anchors)
    shift = cell.creep(first_edge, anchors)
    data = cell.corrected(first_edge, shift)

    report.add("span_ps", cell.span, data.rise)
    report.add("max_step_ps", cell.max_step, data.rise, cell.SPAN_WINDOW_PS)
    report.add("max_step_window_ps", cell.max_step, data.rise, cell.CAL_WINDOW_PS)
    report.add("supply_ps_per_mv", cell.supply_slope, data, cell.CAL_WINDOW_PS)
    if code5 is not None:
        report.add("code5_margin_ps", cell.code5_margin, data.rise, code5)
    report.add("fall_shift_ps", cell.fall_shift, anchors)

    # DECISION POINT
    # The model and the channel edge bench take the delay to the crossing of the
    # flip-flop's pair gates from these tables, so it must be there
    report.attempt("decision", cell.decision_delays, first_edge, anchors)


def main():
    parser = argparse.ArgumentParser(
        description="Figures of the cell bench from cell.txt and anchors.txt")
    parser.add_argument("--codes", metavar="FILE", type=Path,
                        default=post.PROJECT_ROOT / "benches" / "codes.inc",
                        help="SPICE include holding .param code5 (default: benches/codes.inc)")
    arguments = parser.parse_args()
    return post.run(measure, arguments.codes)


if __name__ == "__main__":
    sys.exit(main())
