import os
import re
from pathlib import Path

from turnip.measure.errors import MeasureError

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
CELLS = 5
BITS = 8
PERIOD = 1.6e-9
PHASE_STEP = 200e-12
T_START = 100e-12             # phase_early_n starts to fall
HIT_RAMP = 40e-12

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {kit}/libs.tech/ngspice/osdi/mosvar.osdi
osdi {kit}/libs.tech/ngspice/osdi/psp103.osdi
osdi {kit}/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {kit}/libs.tech/ngspice/osdi/r3_cmc.osdi
"""


def kit_root():
    root = os.environ.get("PDK_ROOT", "").strip()
    if not root:
        raise MeasureError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise MeasureError(f"{kit} is not a folder")
    return kit


def write_spiceinit(folder):
    (Path(folder) / ".spiceinit").write_text(SPICEINIT.format(kit=kit_root()))


def render(name, fields):
    """A template from benches/ with every @FIELD@ replaced; an unknown field is an error."""
    text = (BENCHES / name).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.search(r"@[A-Z_0-9]+@", text)
    if left:
        raise MeasureError(f"{name}: field {left.group(0)} is left unfilled")
    return text


def bit_level(code, bit, vdd):
    return vdd if (int(code) >> bit) & 1 else 0.0


def check_codes(codes):
    codes = [int(code) for code in codes]
    if len(codes) != CELLS or any(not 0 <= code < 2 ** BITS for code in codes):
        raise MeasureError(f"codes {codes}: need {CELLS} codes from 0 to {2 ** BITS - 1}")
    return codes


def code_pins(codes, vdd):
    """Static code pins, each through 1 kOhm, at the levels of the given codes."""
    lines = []
    for cell, code in enumerate(check_codes(codes), start=1):
        for bit in range(BITS):
            lines.append(f"vc{cell}_{bit} c{cell}_{bit} 0 {bit_level(code, bit, vdd):g}")
    lines += _pin_resistors()
    return "\n".join(lines)


def swept_code_pins(reference, vdd):
    """Code pins for the DC sweep: the reference codes, with the bit of sweep point
    8 (cell - 1) + bit + 1 toggled."""
    lines = []
    for cell, code in enumerate(check_codes(reference), start=1):
        for bit in range(BITS):
            point = BITS * (cell - 1) + bit + 1
            level = bit_level(code, bit, vdd)
            toggled = vdd - level
            lines.append(f"bc{cell}_{bit} c{cell}_{bit} 0 v = abs(v(select) - {point}) < 0.5 ? "
                         f"{toggled:g} : {level:g}")
    lines += _pin_resistors()
    return "\n".join(lines)


def sweep_points():
    return CELLS * BITS


def _pin_resistors():
    return [f"rc{cell}_{bit} c{cell}_{bit} code{cell}_{bit} 1k"
            for cell in range(1, CELLS + 1) for bit in range(BITS)]


def circuit(header, netlist, codes, hit, vdd):
    stdcells = kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    return render("trim_circuit.sp", {
        "HEADER": header, "NETLIST": netlist, "STDCELLS": stdcells, "ROOT": ROOT,
        "T_START": f"{T_START:.6g}", "T_LATE": f"{T_START + PHASE_STEP:.6g}",
        "HIT": hit, "CODES": codes})


WAVES = (("phase", "v(phase_early)"), ("late", "v(phase_late)"), ("hit", "v(hit)"))
OUT = tuple((f"out{k}", f"v(xchannel.xslice{k}.out)") for k in range(1, CELLS + 1))
SENSE = tuple((f"sense{k}", f"v(xchannel.xslice{k}.xflop_sense_p) - v(xchannel.xslice{k}.xflop_sense_n)")
              for k in range(1, CELLS + 1))
THERM = tuple((f"therm{k}", f"v(therm{k})") for k in range(CELLS))


def write_block(path, with_hits):
    """Control lines that name the waveforms and write them to path."""
    columns = WAVES[:2] + OUT + SENSE
    if with_hits:
        columns = WAVES + OUT + SENSE + THERM
    lines = ["set wr_singlescale", "set wr_vecnames"]
    lines += [f"let {name} = {expression}" for name, expression in columns]
    lines.append(f"wrdata {path} " + " ".join(name for name, _ in columns))
    return "\n".join(lines)


def first_edge_runs(code_sets, vdd, stop, stem):
    """Control lines for one first-edge transient a code set, each written to stem_N.txt."""
    lines = []
    for number, codes in enumerate(code_sets, start=1):
        for cell, code in enumerate(check_codes(codes), start=1):
            for bit in range(BITS):
                lines.append(f"alter vc{cell}_{bit} dc = {bit_level(code, bit, vdd):g}")
        lines.append(f"tran 10p {stop:.6g} 0 10p")
        lines.append(write_block(f"{stem}_{number}.txt", with_hits=False))
        lines.append("destroy all")
    return "\n".join(lines)


# HIT PLANS
# A running transient has one hit a period, from a pulse source whose delay is altered
# while the simulation pauses before each period. A period's hit either sits at a fixed
# offset from the phase or takes the next turn of one flip-flop's search. A search holds
# a target for out's crossing less the hit (the flip-flop's threshold) and the nearest
# hits that read 1 and 0, timed as they came. It bisects between them once it has both,
# and until then steps past the one it has, doubling its step. The hit is placed from
# out's crossing in the period before, plus the creep expected over one period.
HIT_WIDTH = 600e-12
PAUSE_LEAD = 150e-12          # pause before each period's phase edge


class Search:
    def __init__(self, start, step):
        self.start, self.step = start, step


def running_control(plan, searches, vdd, output):
    """Control lines for a running transient. plan holds one entry a period: a float
    (offset of the hit source from the phase source, s) or a tuple of a search index,
    its cell (from 0) and the creep of out expected since the period before (s)."""
    if not plan:
        raise MeasureError("a running transient needs at least one period")
    if isinstance(plan[0], tuple):
        raise MeasureError("the first period has no period before it to place a search hit")
    # ngspice takes vector(1) as a scalar, which cannot be indexed, so a lone search
    # still gets two places
    size = max(len(searches), 2)
    stop = T_START + len(plan) * PERIOD + 0.2e-9
    lines = [f"let {name} = vector({size})" for name in ("target", "step", "low", "high",
                                                          "has_low", "has_high")]
    lines.append("let bits = vector(5)")
    for index, search in enumerate(searches):
        lines += [f"let target[{index}] = {search.start:.6g}", f"let step[{index}] = {search.step:.6g}",
                  f"let has_low[{index}] = 0", f"let has_high[{index}] = 0"]
    lines.append(f"let half = {vdd / 2:g}")

    previous = None
    for period, entry in enumerate(plan):
        if period > 0:
            lines.append(f"* period {period}")
            lines += [f"let bits[{k}] = v(therm{k})[length(time) - 1] gt half" for k in range(CELLS)]
            if isinstance(previous, tuple):
                lines += _search_update(previous[0], previous[1])
        if isinstance(entry, tuple):
            index, cell, creep = entry
            lines += [f"meas tran out_last when v(xchannel.xslice{cell + 1}.out) = half rise = last",
                      "meas tran hit_last when v(hit) = half rise = last",
                      f"let lag = hit_last - delay - {(period - 1) * PERIOD:.6g}",
                      f"let delay = out_last + {PERIOD + creep - period * PERIOD:.6g} "
                      f"- target[{index}] - lag"]
        else:
            lines.append(f"let delay = {T_START + entry:.6g}")
        lines.append(f"alter @vhit_n[pulse] = [ {vdd:g} 0 $&delay {HIT_RAMP:.6g} {HIT_RAMP:.6g} "
                     f"{HIT_WIDTH:.6g} {PERIOD:.6g} ]")
        if period + 1 < len(plan):
            lines.append(f"stop when time gt {T_START + (period + 1) * PERIOD - PAUSE_LEAD:.6g}")
        lines.append(f"tran 10p {stop:.6g} 0 10p" if period == 0 else "resume")
        if period + 1 < len(plan):
            lines.append("delete all")
        previous = entry
    lines.append(write_block(output, with_hits=True))
    return "\n".join(lines)


def _search_update(index, cell):
    # A 1 means the hit came after the edge, so the threshold lies above that hit's y
    i = index
    return [f"meas tran out_hit when v(xchannel.xslice{cell + 1}.out) = half rise = last",
            "meas tran hit_time when v(hit) = half rise = last",
            "let y = out_hit - hit_time",
            f"if bits[{cell}] gt 0.5",
            f"  if has_low[{i}] lt 0.5 | y gt low[{i}]",
            f"    let low[{i}] = y",
            "  end",
            f"  let has_low[{i}] = 1",
            "else",
            f"  if has_high[{i}] lt 0.5 | y lt high[{i}]",
            f"    let high[{i}] = y",
            "  end",
            f"  let has_high[{i}] = 1",
            "end",
            f"if has_low[{i}] * has_high[{i}] gt 0.5",
            f"  let target[{i}] = (low[{i}] + high[{i}]) / 2",
            "else",
            f"  if has_low[{i}] gt 0.5",
            f"    let target[{i}] = low[{i}] + step[{i}]",
            "  else",
            f"    let target[{i}] = high[{i}] - step[{i}]",
            "  end",
            f"  let step[{i}] = 2 * step[{i}]",
            "end"]


def idle_hit(vdd):
    """The hit source before the control block alters it: no pulse before the first pause."""
    return (f"pulse({vdd:g} 0 {T_START + 0.5e-9:.6g} {HIT_RAMP:.6g} {HIT_RAMP:.6g} "
            f"{HIT_WIDTH:.6g} {PERIOD:.6g})")
