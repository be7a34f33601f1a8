#!/usr/bin/env python3
"""Writes the sweep, cell and jitter cases of tests/cases from synthetic data."""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from conftest import sweep_columns, write_table  # noqa: E402

# Edges 100, 150, 210, 255 and 310 ps give bins of 50, 60, 45 and 55 ps
EDGES_PS = [100, 150, 210, 255, 310]
OFFSETS_PS = np.arange(0, 401, 5)
DELAYS_PS = [240, 190, 265, 210, 225]

# Cell: 1.5 ps a code with larger steps at codes 21, 101, 161 and 254, and the supply step
# adding 1.2 ps except at three codes. Every fourth code is stepped, more than the window needs.
RISE_START_PS = 553.8
RISE_STEP_PS = -1.5
RISE_JUMPS_PS = {21: -12.0, 101: -8.0, 161: -3.1, 254: -4.2}
SLOPE_PS = 1.2
SLOPE_EXCEPTIONS_PS = {8: 9.0, 120: 3.0, 252: -3.5}

# Anchors: the same 3.5 ps creep at every anchor and code5 (200), so the figures stay those
# of the first edges, and a last-period change of up to 0.12 ps. The pair gates cross 200 ps
# after out but never at code 0. The falling edge drifts 0.02 ps a code with a dip at code 32.
ANCHOR_CODES = [0, 16, 32, 48, 80, 128, 192, 200, 255]
CREEP_PS = 3.5
SETTLE_PS = [0.12, 0.1, 0.08, 0.07, 0.06, 0.05, 0.04, 0.04, 0.03]
DECISION_PS = 200.0
FALL_START_PS = 310.0
FALL_STEP_PS = 0.02
FALL_DIP = (32, -7.64)

# Jitter: flat buffer and cell densities and a 1/f output, 20 points a decade
NOISE_FREQUENCY = np.logspace(3, 10, 141)
NOISE_DENSITY = {
    "buffer": np.full(141, 5e-8),                 # V/sqrt(Hz)
    "cell": np.full(141, 2.5e-12),                # A/sqrt(Hz)
    "output": np.sqrt(1.6e-7 / NOISE_FREQUENCY),  # V/sqrt(Hz)
}


def cell_case():
    rise = [RISE_START_PS]
    for code in range(1, 256):
        rise.append(rise[-1] + RISE_JUMPS_PS.get(code, RISE_STEP_PS))
    lines = ["code vdd rise_ps"]
    lines += [f"{code} 1.2 {rise[code]:.4f}" for code in range(256)]
    lines += [f"{code} 1.21 {rise[code] + SLOPE_EXCEPTIONS_PS.get(code, SLOPE_PS):.4f}"
              for code in list(range(0, 256, 4)) + [255]]
    return "\n".join(lines) + "\n", anchor_text(rise)


def anchor_text(rise, vdd=1.2):
    lines = ["code vdd periods first_ps periodic_ps settle_ps first_decision_ps decision_ps "
             "decision_settle_ps fall_ps"]
    for code, settle in zip(ANCHOR_CODES, SETTLE_PS):
        periodic = rise[code] + CREEP_PS
        fall = FALL_START_PS + FALL_STEP_PS * code + (FALL_DIP[1] if code == FALL_DIP[0] else 0)
        if code == 0:
            decision = "-1 -1 -1"
        else:
            decision = f"{rise[code] + DECISION_PS:.4f} {periodic + DECISION_PS:.4f} {settle:.4f}"
        lines.append(f"{code} {vdd:g} 12 {rise[code]:.4f} {periodic:.4f} {settle:.4f} "
                     f"{decision} {fall:.4f}")
    return "\n".join(lines) + "\n"


def main():
    columns = sweep_columns(EDGES_PS, OFFSETS_PS, DELAYS_PS)
    write_table(HERE / "sweep" / "sweep.txt", columns)
    cell_rows, anchor_rows = cell_case()
    (HERE / "cell" / "cell.txt").write_text(cell_rows)
    (HERE / "cell" / "anchors.txt").write_text(anchor_rows)
    for stage, density in NOISE_DENSITY.items():
        write_table(HERE / "jitter" / f"noise_{stage}.txt",
                    {"frequency": NOISE_FREQUENCY, "onoise_spectrum": density}, "{:.8e}")


if __name__ == "__main__":
    main()
