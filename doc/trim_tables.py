#!/usr/bin/env python3
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from turnip.trim import params  # noqa: E402

HAND_CODES = (145, 116, 93, 75, 145)
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(folder):
    found = {}
    for line in (folder / "command.log").read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def edges(values, codes):
    result = []
    for k, code in enumerate(codes, start=1):
        current = values[f"cell{k}_i0_ua"] + sum(values[f"cell{k}_w{bit}_ua"]
                                                 for bit in range(8) if (code >> bit) & 1)
        delay = values[f"cell{k}_t0_ps"] + values[f"cell{k}_q_ps_ua"] / current
        offset = values[f"flop{k}_offset_ps"] + values[f"flop{k}_offset_slope"] * (
            delay - values[f"flop{k}_offset_ref_ps"])
        phase = values["phase_step_ps"] if k == 5 else 0.0
        result.append(phase + delay - offset)
    return result


def bins(edge_list):
    return [later - earlier for earlier, later in zip(edge_list, edge_list[1:])]


def row(cells):
    lines = [f"   * - {cells[0]}"]
    lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines)


def main(folders):
    print(".. list-table::\n   :header-rows: 1\n")
    print(row(["Run", "Bins, hand-set codes (model, ps)", "Codes 1 to 4", "Bins after trim (model, ps)",
               "Bins after trim (extracted channel, ps)", "Model against channel (ps)", "Cycles"]))
    for folder in folders:
        folder = Path(folder)
        values = params.read(folder / "trim_model.txt")
        found = figures(folder)
        before = ", ".join(f"{width:.1f}" for width in bins(edges(values, HAND_CODES)))
        codes = ", ".join(str(int(found[f"code{k}"])) for k in range(1, 5))
        model = ", ".join(f"{found[f'model_bin{k}_ps']:.1f}" for k in range(1, 5))
        channel = ", ".join(f"{found[f'channel_bin{k}_ps']:.1f}" for k in range(1, 5))
        print(row([folder.name.replace("_sample_", " seed "), before, codes, model, channel,
                   f"{found['edge_agreement_ps']:.2f}", f"{int(found['cal_cycles'])}"]))


if __name__ == "__main__":
    main(sys.argv[1:])
