import os
import re
import subprocess
from pathlib import Path

import numpy as np

from turnip.measure.errors import MeasureError
from turnip.trim import decks, fit, waves

CELLS = 5
PHASE_STEP_PS = 200.0
BIN_PS = 50.0
CODE5 = 145                   # cell 5's code, as hand set
# Path jitter (ps rms) of the extracted slice, from the datasheet's jitter table
JITTER_PS = {"tt": 1.023, "slow_cold": 1.358, "fast_hot": 0.939}

# CHARACTERISATION PLAN
FIRST_CODES = (36, 60, 88, 120, 160)          # each of cells 1 to 4 sees every one
FIRST_CODES_CELL5 = (120, 145, 170, 200, 230)
FIRST_STOP = 1.25e-9
CREEP_UNITS = 7.0            # running creep guess, in DAC units taken from the base
APERTURE_RATIO = 0.710       # hit pin to decision against out to pair-gate crossing at code 145
HIT_LAG_PS = 9.0             # hit pin after phase pin for equal source times, tt
# Widest gap between a flip-flop's nearest hits reading 1 and 0. The flip-flop run's
# thresholds only set the model's offsets, which the channel check then measures against.
FLOP_BRACKET_LIMIT_PS = 6.0
CHECK_BRACKET_LIMIT_PS = 3.0
FLOP_STEP_PS = 2.5            # first step of a search, doubled until the edge is passed
CHECK_STEP_PS = 1.0
RETRY_TURNS = 4               # search hits on each flip-flop searched a second time
FAR_PS = 40.0                 # a hit this far from an edge times the therm settling
EARLY_PS = 150.0              # the second fixed hit comes this long before the first
FLOP_TURNS = 20
CHECK_TURNS = 15
# The out edge and the detector's load bias creep together, so the flip-flop threshold
# against out is only read from this period on, where it is within about 0.4 ps of its
# running value. The searches start here too.
FIRST_READ = 2
# Share of the running creep still to come in each period from the operating point,
# from cells 1 to 4 at code 70 at tt (trim bench, nominal). Later periods take none.
CREEP_PROFILE = (1.0, 0.547, 0.356, 0.238, 0.164, 0.114, 0.080, 0.055, 0.039, 0.028, 0.016,
                 0.011, 0.006, 0.003)
ERROR_LINE = re.compile(r"^(error|.*\berror:|.*timestep too small)", re.IGNORECASE)


# SIMULATION
def simulate(folder, name, text, outputs):
    """Write a deck into the run folder, run ngspice on it and check its outputs."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT)
    lines = log.read_text(errors="replace").splitlines()
    bad = [line for line in lines if ERROR_LINE.match(line.strip())]
    if result.returncode != 0 or bad:
        detail = bad[0].strip() if bad else f"exit status {result.returncode}"
        raise MeasureError(f"{name}: ngspice failed ({detail}), see {log}")
    for output in outputs:
        if not (folder / output).is_file():
            raise MeasureError(f"{name}: ngspice wrote no {output}, see {log}")


class Run:
    def __init__(self, folder, header, netlist, vdd, corner):
        self.folder, self.header, self.netlist = Path(folder), header, netlist
        self.vdd, self.corner = vdd, corner
        decks.write_spiceinit(self.folder)

    def circuit(self, codes, hit):
        return decks.circuit(self.header, self.netlist, codes, hit, self.vdd)


# STEP 1: BIT CURRENTS
def bit_currents(run, reference):
    codes = decks.swept_code_pins(reference, run.vdd)
    text = decks.render("trim_dc.sp", {"CIRCUIT": run.circuit(codes, f"dc {run.vdd:g}"),
                                       "POINTS": decks.sweep_points(), "OUTPUT": "dc.txt"})
    simulate(run.folder, "trim_dc", text, ["dc.txt"])
    table = waves.read_wrdata(run.folder / "dc.txt", ["supply"])
    return fit.bit_weights(table["supply"], reference)


# STEP 2: FIRST EDGES
def first_code_sets():
    sets = []
    for index in range(len(FIRST_CODES)):
        codes = [FIRST_CODES[(index + k) % len(FIRST_CODES)] for k in range(CELLS - 1)]
        sets.append(codes + [FIRST_CODES_CELL5[index]])
    return sets


def first_edges(run):
    sets = first_code_sets()
    runs = decks.first_edge_runs(sets, run.vdd, FIRST_STOP, "first")
    text = decks.render("trim_first.sp", {"CIRCUIT": run.circuit(decks.code_pins(sets[0], run.vdd),
                                                                 f"dc {run.vdd:g}"), "RUNS": runs})
    names = [f"first_{n}.txt" for n in range(1, len(sets) + 1)]
    simulate(run.folder, "trim_first", text, names)
    delays, gates = [], []
    for name in names:
        periods = waves.Periods(waves.read(run.folder / name, with_hits=False), run.vdd, whole=False)
        delay, gate = periods.first()
        delays.append(delay * 1e12)
        gates.append(gate * 1e12)
    return np.array(sets), np.array(delays), np.array(gates)


# STEP 3: RUNNING STATE AND FLIP-FLOPS
def creep_share(period):
    return CREEP_PROFILE[period] if period < len(CREEP_PROFILE) else 0.0


def guess_codes(first, curves, weights):
    """Codes that a calibration would choose on a first guess of the model (the first
    edges with a typical creep and aperture), with the edges, the flip-flop thresholds
    (out less hit) and each cell's creep there (ps)."""
    guess = [fit.Cell(cell.t0, cell.q, cell.i0 - CREEP_UNITS * weights[k].sum() / 255, weights[k])
             for k, cell in enumerate(first)]

    # The hit reaches the decision a nearly fixed time before the pair gates cross, and
    # that time scales with the corner as the crossing's own delay after out does.
    aperture = APERTURE_RATIO * np.mean([np.polyval(curve, cell.delay(CODE5))
                                         for curve, cell in zip(curves, first)])

    def threshold(k, code):
        return aperture - np.polyval(curves[k], guess[k].delay(code))

    def edge(k, code):
        return fit.PHASE_PS[k] + guess[k].delay(code) - threshold(k, code)

    edge5 = edge(CELLS - 1, CODE5)
    codes = []
    for k in range(CELLS - 1):
        target = edge5 - (CELLS - 1 - k) * BIN_PS
        codes.append(int(np.argmin([abs(edge(k, code) - target) for code in range(256)])))
    codes.append(CODE5)
    edges = np.array([edge(k, code) for k, code in enumerate(codes)])
    thresholds = np.array([threshold(k, code) for k, code in enumerate(codes)])
    creep = np.array([guess[k].delay(code) - first[k].delay(code) for k, code in enumerate(codes)])
    return codes, edges, thresholds, creep


def running(run, name, codes, plan, searches):
    control = decks.running_control(plan, searches, run.vdd, f"{name}.txt")
    text = decks.render("trim_running.sp", {
        "CIRCUIT": run.circuit(decks.code_pins(codes, run.vdd), decks.idle_hit(run.vdd)),
        "CONTROL": control})
    simulate(run.folder, name, text, [f"{name}.txt"])
    return waves.Periods(waves.read(run.folder / f"{name}.txt", with_hits=True), run.vdd)


def search_turns(count, start, creep_ps, cells):
    """Search turns from period start on, the searches in order (search i on flip-flop
    cells[i]), each with the creep that its cell's out is expected to add since the
    period before."""
    plan = []
    for n in range(start, start + count):
        index = (n - start) % len(cells)
        k = cells[index]
        step = creep_ps[k] * (creep_share(n - 1) - creep_share(n))
        plan.append((index, k, step * 1e-12))
    return plan


def search_plan(first_hit_ps, thresholds_ps, creep_ps, count, steps_ps, cells=tuple(range(CELLS))):
    """Searches on the flip-flops in cells from their expected thresholds (out less hit),
    after two fixed hits: the first where cell 1's first edge is expected, the second well
    before every edge.

    The first period after the operating point can run either way (slower than the next
    at slow_cold), so no search hit is placed from it."""
    plan = [first_hit_ps * 1e-12, (first_hit_ps - EARLY_PS) * 1e-12]
    plan += search_turns(count, FIRST_READ, creep_ps, cells)
    searches = [decks.Search(threshold * 1e-12, step * 1e-12)
                for threshold, step in zip(thresholds_ps, steps_ps)]
    return plan, searches


def hit_lag(periods):
    """Hit pin after phase_early pin less the source offset in the first period (ps)."""
    lag = periods.hit[0] - periods.early[0]
    if not np.isfinite(lag):
        raise MeasureError("no first hit to time the hit pin against the phase pin")
    return float(lag) * 1e12


def settle_times(periods, found):
    """Each flip-flop's longest hit-to-therm settling (ps) over the hits at least FAR_PS
    from its edge that toggled therm."""
    y = (periods.out - periods.hit[:, None]) * 1e12
    settle = np.where(np.abs(y - found[:, 0]) >= FAR_PS, periods.settle * 1e12, np.nan)
    missing = [k + 1 for k in range(CELLS) if not np.any(np.isfinite(settle[:, k]))]
    if missing:
        raise MeasureError(f"no hit far from the edge toggled the therm of flip-flop {missing}")
    return np.nanmax(settle, axis=0)


def search_points(*runs):
    """Each flip-flop's hits (out less hit, s) and therm bits over the periods from
    FIRST_READ on of one or more running transients of the same draw."""
    y = np.concatenate([(periods.out - periods.hit[:, None])[FIRST_READ:] for periods in runs])
    therm = np.concatenate([periods.therm[FIRST_READ:] for periods in runs])
    return y, therm


def bracket(points, k, overlap_ps=None):
    """Flip-flop k's out-less-hit threshold and bracket (ps). Ones and zeros may overlap
    by overlap_ps, which then counts as the bracket."""
    y, therm = points
    try:
        if overlap_ps is None:
            middle, gap = waves.threshold(y[:, k], therm[:, k])
        else:
            middle, gap = waves.threshold(y[:, k], therm[:, k], overlap_ps * 1e-12)
    except MeasureError as error:
        raise MeasureError(f"flip-flop {k + 1}: {error}") from None
    return middle * 1e12, gap * 1e12


def thresholds(points, limit_ps, overlap_ps=None):
    """Every flip-flop's threshold and bracket (ps), failing on a bracket over limit_ps."""
    found = [bracket(points, k, overlap_ps) for k in range(CELLS)]
    for k, (middle, gap) in enumerate(found):
        if gap > limit_ps:
            raise MeasureError(f"flip-flop {k + 1}: its nearest hits reading 1 and 0 are "
                               f"{gap:.2f} ps apart (limit {limit_ps:g} ps)")
    return np.array(found)


def settled_columns(values):
    """Running value of each column of a per-period table, and the tail added (ps)."""
    result = [waves.settled(values[:, k]) for k in range(values.shape[1])]
    return np.array([r[0] for r in result]) * 1e12, np.array([r[1] for r in result]) * 1e12


class Model:
    """The fitted model of one corner and mismatch draw, with what the fit saw."""

    def __init__(self):
        self.cells, self.offsets, self.fall = [], [], []
        self.figures = {}


def characterise(run):
    model = Model()
    reference = [96] * CELLS
    weights = bit_currents(run, reference)
    sets, delays, gates = first_edges(run)
    # A code whose ramp outlasts the phase's high time has no first edge. Such a code is
    # left out of that cell's fit, which still needs four codes.
    seen = np.isfinite(delays) & np.isfinite(gates)
    first, residuals, curves = [], [], []
    for k in range(CELLS):
        cell, residual = fit.fit_delays(weights[k], sets[seen[:, k], k], delays[seen[:, k], k])
        first.append(cell)
        residuals.append(residual)
        curves.append(fit.gate_curve(delays[seen[:, k], k], gates[seen[:, k], k]))
    model.first_delay5 = float(delays[list(sets[:, 4]).index(CODE5), 4])
    if not np.isfinite(model.first_delay5):
        raise MeasureError(f"cell 5 has no first edge at code {CODE5}")
    model.figures["first_edges_missing"] = int(np.sum(~seen))

    codes, predicted, guessed, creep = guess_codes(first, curves, weights)
    # The first hit goes where cell 1's first edge is expected
    first_hit = predicted[0] - creep[0] - HIT_LAG_PS
    plan, searches = search_plan(first_hit, guessed, creep, FLOP_TURNS, [FLOP_STEP_PS] * CELLS)
    periods = running(run, "trim_flops", codes, plan, searches)
    points = search_points(periods)
    # A flip-flop whose threshold lay far from its guess ends its search with a wide
    # bracket. A second run of the same draw searches it again from that bracket.
    first_found = [bracket(points, k, FLOP_BRACKET_LIMIT_PS) for k in range(CELLS)]
    wide = [k for k in range(CELLS) if first_found[k][1] > FLOP_BRACKET_LIMIT_PS]
    model.figures["flop_searches_repeated"] = len(wide)
    if wide:
        plan, searches = search_plan(first_hit, [first_found[k][0] for k in wide], creep,
                                     RETRY_TURNS * len(wide),
                                     [first_found[k][1] / 4 for k in wide], wide)
        points = search_points(periods, running(run, "trim_flops_again", codes, plan, searches))
    model.lag_ps = hit_lag(periods) - plan[0] * 1e12
    delay, tail = settled_columns(periods.delay())
    # The characterisation takes an overlap of ones and zeros as its bracket, because a
    # slow out edge far from the calibrated codes can decide a few ps either way. Its
    # error then shows in the agreement with the check, which keeps the tight overlap.
    found = thresholds(points, FLOP_BRACKET_LIMIT_PS, FLOP_BRACKET_LIMIT_PS)
    late_ps, _ = waves.settled(periods.late - periods.early)
    late_error = [0.0] * (CELLS - 1) + [PHASE_STEP_PS - late_ps * 1e12]

    gate_last = (periods.sense - periods.out)[-1] * 1e12
    fall_last = (periods.sense_fall - periods.early[:, None])[-1] * 1e12
    model.first, model.late_error = first, late_error
    model.settle = settle_times(periods, found)
    for k in range(CELLS):
        base = fit.running_base(first[k], codes[k], delay[k])
        model.cells.append(fit.Cell(first[k].t0, first[k].q, base, weights[k]))
        model.offsets.append(fit.offset_line(found[k, 0], late_error[k], delay[k], delay[k], curves[k]))
        model.fall.append(fall_last[k] - found[k, 0] - gate_last[k])
    if not np.all(np.isfinite(model.fall)):
        raise MeasureError("a falling edge is missing in the last period of the flip-flop run")

    figures = model.figures
    figures["fit_residual_ps"] = max(residuals)
    figures["flop_run_tail_ps"] = float(np.max(np.abs(tail)))
    figures["flop_bracket_ps"] = float(np.max(found[:, 1]))
    for k in range(CELLS):
        figures[f"guess_code{k + 1}"] = codes[k]
    return model


def parameters(model, corner):
    if corner not in JITTER_PS:
        raise MeasureError(f"no path jitter known at corner {corner}")
    values = {"period_ps": waves.PERIOD * 1e12, "phase_step_ps": PHASE_STEP_PS,
              "jitter_ps": JITTER_PS[corner]}
    for k in range(CELLS):
        cell, offset = model.cells[k], model.offsets[k]
        name = f"cell{k + 1}"
        values[f"{name}_t0_ps"] = cell.t0
        values[f"{name}_q_ps_ua"] = cell.q
        values[f"{name}_i0_ua"] = cell.i0
        for bit in range(fit.BITS):
            values[f"{name}_w{bit}_ua"] = cell.weights[bit]
        values[f"{name}_fall_ps"] = model.fall[k]
        values[f"flop{k + 1}_offset_ps"] = offset.offset
        values[f"flop{k + 1}_offset_slope"] = offset.slope
        values[f"flop{k + 1}_offset_ref_ps"] = offset.reference
        values[f"flop{k + 1}_settle_ps"] = model.settle[k]
    return values


# STEP 4: CALIBRATION IN VERILATOR
CAL_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def calibrate(binary, parameter_file, seed, log):
    binary = Path(binary)
    if not binary.is_file() or not os.access(binary, os.X_OK):
        raise MeasureError(f"{binary} is missing; build it with make logic-build")
    command = [str(binary), "+trim", f"+params={parameter_file}", f"+seed={seed}", "+hit_mhz=250",
               f"+code5={CODE5}"]
    result = subprocess.run(command, capture_output=True, text=True)
    Path(log).write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"the calibration could not run (exit {result.returncode}), see {log}")
    found = {}
    for line in result.stdout.splitlines():
        match = CAL_LINE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"calibration printed '{line.strip()}'") from None
    wanted = ["code1", "code2", "code3", "code4", "done", "cal_error", "cal_cycles",
              "model_bin_error_ps"] + [f"model_bin{k}_ps" for k in range(1, CELLS)]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise MeasureError(f"the calibration printed no {', '.join(missing)}, see {log}")
    return found


# STEP 5: CHANNEL CHECK
def model_edges(model, codes):
    return np.array([fit.edge(model.cells[k], model.offsets[k], k, codes[k]) for k in range(CELLS)])


def check(run, model, codes):
    codes = decks.check_codes(codes)
    predicted = model_edges(model, codes)
    creep = np.array([model.cells[k].delay(code) - model.first[k].delay(code)
                      for k, code in enumerate(codes)])
    thresholds_ps = [model.offsets[k].at(model.cells[k].delay(code)) - model.late_error[k]
                     for k, code in enumerate(codes)]
    first_hit = predicted[0] - creep[0] - model.lag_ps
    plan, searches = search_plan(first_hit, thresholds_ps, creep, CHECK_TURNS, [CHECK_STEP_PS] * CELLS)
    periods = running(run, "trim_channel", codes, plan, searches)

    found = thresholds(search_points(periods), CHECK_BRACKET_LIMIT_PS)
    crossing, tail = settled_columns(periods.out - periods.early[:, None])
    edges = crossing - found[:, 0]
    bins = np.diff(edges)
    figures = {}
    for k in range(CELLS):
        figures[f"channel_edge{k + 1}_ps"] = edges[k]
        figures[f"model_edge{k + 1}_ps"] = predicted[k]
    for k in range(CELLS - 1):
        figures[f"channel_bin{k + 1}_ps"] = bins[k]
    figures["channel_bin_error_ps"] = float(np.max(np.abs(bins - BIN_PS)))
    figures["edge_agreement_ps"] = float(np.max(np.abs(predicted - edges)))
    figures["channel_bracket_ps"] = float(np.max(found[:, 1]))
    figures["channel_tail_ps"] = float(np.max(np.abs(tail)))
    first5 = periods.delay()[0, 4] * 1e12
    if not np.isfinite(first5):
        raise MeasureError("cell 5 has no first edge in the channel check")
    figures["draw_check_ps"] = first5 - model.first_delay5
    figures["min_code_margin"] = int(min(min(code, 255 - code) for code in codes))
    return figures
