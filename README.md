# TURNIP

TURNIP is a self-calibrating fine-time interpolator for an on-die clock-skew and jitter
monitor, in IHP SG13G2 on sg13_lv devices. It places four 50 ps bins between two DLL phases
that are 200 ps apart at 625 MHz. Four current-starved delay cells take the early phase and a
fifth, matched cell takes the late phase at a fixed code. Each cell has its own 8-bit
cascoded PMOS current DAC fed from one shared mirror. Five StrongARM flip-flops, clocked by
the hit, sample the five delayed phases into a thermometer code. A code-density search in
SystemVerilog (`turnip_cal`), clocked by the hit, trims cells 1 to 4 so that cell k sits
(k - 1) x 50 ps before the fifth cell's edge at every corner.

```
 phase_early ─▶ phase_buffer ─┬─▶ delay_cell 1 ─▶ sense_flop 1 ─▶ therm0
                              ├─▶ delay_cell 2 ─▶ sense_flop 2 ─▶ therm1
                              ├─▶ delay_cell 3 ─▶ sense_flop 3 ─▶ therm2
                              └─▶ delay_cell 4 ─▶ sense_flop 4 ─▶ therm3
 phase_late  ─▶ phase_buffer ───▶ delay_cell 5 ─▶ sense_flop 5 ─▶ therm4
                (1 cell + 3 dummy cell inputs)        ▲
 ibias ─▶ bias_mirror ─▶ vbp, vbc ─▶ current_dac k    │
                                   (code k, 8 bits)   │
 hit ─────────────────────────▶ hit_tree ─▶ clk1..clk5, hit_clk
```

## Results

Figures from `bash .ci/run` on a clean clone at commit 4eb72cf (`signoff run` on
`signoff/slice.toml` and `signoff/turnip.toml`). The slice (delay cell, DAC and flip-flop) is
drawn, and every channel bench simulates its extracted netlist in all five positions. The
phase buffers, bias mirror and hit tree are schematics with estimated wire loads, which is
why `signoff` labels the channel's rows "on the schematic". Model rows come from the
real-number model fitted to that run's own simulations of the channel. The worst corner or
sample is given where a row holds at every one. The drawn slice passes DRC, LVS and
extraction, and `signoff run signoff/slice.toml` ends SIGNOFF PASS with both of its planted
faults caught.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| Monotone thermometer codes, all levels seen, typical (function_typical) | 0 errors | 0 | tt | met |
| The same at every corner (function) | 0 errors | 0 | all three | met |
| Channel power, 625 MHz, a hit every cycle (power) | at most 2 mW | 2.22 mW | tt | missed (pending, three attempts) |
| Delay-cell span above its minimum (cell_span) | at least 160 ps | 512 ps | tt | met |
| Largest code step within that span (cell_step) | at most 6 ps | 2.05 ps | slow_cold | met |
| Cell 4 delay against supply, calibrated window (cell_supply) | at most 0.4 ps/mV | 0.282 ps/mV | fast_hot | met |
| Added jitter on the latest sub-phase (jitter) | at most 1.5 ps rms | 1.36 ps rms | slow_cold | met |
| Jitter stretch goal | at most 0.8 ps rms | 1.36 ps rms | slow_cold | missed, stretch |
| Calibrated bins, model, every corner (trim_model_bins) | within 12 ps of 50 ps | 2.24 ps | slow_cold | met |
| The same, eight mismatch seeds (trim_model_bins_mismatch) | within 12 ps | 4.24 ps | seed 2 | met |
| Calibrated bins stretch goal (model) | within 6 ps | 2.24 ps | slow_cold | met, stretch |
| Calibration length at 250 MHz hits (trim_cycles) | at most 1,048,576 cycles | 923,279 | all three | met |
| Bins on the extracted channel at the model's codes (trim_channel_bins) | within 18 ps of 50 ps | 3.10 ps | slow_cold | met |
| The same, eight mismatch seeds (trim_channel_bins_mismatch) | within 18 ps | 5.03 ps | seed 7 | met |
| Model against transistors on bin edges at equal codes (trim_agreement) | at most 3 ps | 0.98 ps | slow_cold | met |
| Verilator bench of the calibration logic (logic_bench) | 0 failed checks | 0 of 45 case runs and 864 periodic-hit runs | | met |
| Icarus reset test (logic_reset) | 0 unknown outputs | 0 | | met |
| Flow: hit clock period, derate (flow_period, flow_derate) | 1.6 ns, at least 5 % | 1.6 ns, 5 % | | met |
| Flow: setup and hold slack, slow and fast, 40 and 60 % high (flow_setup, flow_hold) | at least 0 | 0.060 ns, 0.097 ns | slow, fast | met |
| Flow: routing violations (flow_route) | 0 | 0 | | met |
| Drawn slice alone, span (slice_span) | at least 160 ps | 511 ps | tt | met |
| Drawn slice alone, step across six DAC carries (slice_carry_step, the project's own) | at most 6 ps | 2.18 ps | slow_cold | met |

With the hand-set codes (145, 116, 93, 75) the sweep reads bins of 40, 45, 40 and 75 ps at tt,
in 5 ps steps. Calibration moves the codes to 146, 112, 87 and 67 at tt and brings every bin
within 0.9 ps of 50 ps on the extracted channel. The run caught all four planted faults: the
slice's DAC fault, the layout fault, the logic fault, and the channel's DAC fault (bit 5's
switch on the bit 6 line), where calibration ended in cal_error with a model bin 61 to 69 ps
off at the three corners. The run ends `SIGNOFF OPEN` on the power row alone.
`signoff/pending` lists every row not met, with its reason.

## Running it

Two commands do everything on a fresh machine with the IHP kit, ngspice and `signoff`:

```
make sweep        # the channel at typical with the hand-set codes: bin edges and build/sweep_codes_tt.png
bash .ci/run      # installs what the project uses, runs the tests, signoff and prints the pending list
```

`make sweep` first makes its own Python venv in `build/venv` (numpy, scipy, matplotlib), then
simulates the channel for 15 to 25 minutes on one core, printing a line each minute. It prints
the figures and the five bin edges and writes the plot whether or not a row is met. Its exit
status is non-zero when `signoff sim` reported a missed row or a failed run, or when a figure
could not be measured. `make sweep CORNER=slow_cold` runs another corner.

`.ci/run` runs the test command `make check`, which runs the measurement tests (pytest),
draws and extracts the slice (`make extract`, with Magic), builds the Verilator bench of the
calibration logic (`make logic-build`), then runs `signoff run` on each configuration in
`signoff/` and prints `signoff/pending`. It then prints the CPU seconds of every run, bench
by bench, and their sum (109 CPU minutes at commit 4eb72cf, against a ceiling of 200). It
needs Verilator, Icarus Verilog, Yosys, OpenROAD and the OpenROAD flow scripts (`FLOW_HOME`)
as installed on the machine.

The calibration has its own targets. `make trim CORNER=tt` runs one trim run (the channel
characterised, the model fitted, calibrated in Verilator and checked on the channel), `make
logic` the Verilator bench's cases in `tests/cases/logic` and periodic hits every 50 ppm
near simple fractions of 625 MHz, `make hit-sweep` the same hits every 5 ppm, `make reset`
the Icarus reset test, and `make flow` the OpenROAD flow with its timing. `make model-params` fits the
model's parameters at the three corners into `model/params`, and `make model-seeds`
calibrates 200 mismatch draws of the model at each corner. `make cell`, `make jitter`,
`make blocks`, `make bias-settle`, `make crossings` and `make mismatch` run the other
benches, `make edges` finds the running channel's edges to 1 ps and compares them with the
cell bench, `make power` gives the channel's power block by block, and `make layout-png`
draws the layout picture (with `PYTHON_EXE` set to a Python that has the klayout module).

The project needs `signoff`, the sign-off tool installed on the project's machines, which
runs the benches at the specification's corners and holds each figure to its limit. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. While rows of the specification
are not met or not built, the run ends `SIGNOFF OPEN` and `signoff/pending` lists each of them
with its reason.

## Contents

| Path | What it holds |
|---|---|
| `circuits/` | One SPICE subcircuit a block: `phase_buffer`, `bias_mirror`, `current_dac`, `delay_cell`, `cell_load`, `hit_tree`, `sense_flop`, and the levels `turnip_slice` and `turnip_channel` |
| `layout/` | The Magic script that draws `turnip_slice` from the kit's device generators (`make layout`), and the configuration that extracts it (`make extract`) |
| `benches/` | ngspice decks (`sweep`, `cell`, `jitter`, `slice`, `trim`, block, crossing and mismatch benches), their Python post-processing, the trim command, the Verilator logic bench with its periodic-hit sweep, the Icarus reset test and the main job `sweep_job.py` |
| `rtl/` | `turnip_cal`, the code-density calibration logic |
| `model/` | The real-number SystemVerilog model of the channel and its fitted parameters at the three corners |
| `flow/` | The script and settings that take `turnip_cal` through the stock OpenROAD flow and time it |
| `mk/` | Make targets of the logic, flow and trim benches, included by the Makefile |
| `turnip/` | The measurement package (sweep, cell and jitter analysis, netlist device count), the trim bench's characterisation, fit and edge search, the folding of the extracted slice's parallel fingers, and the sum of the runs' CPU seconds |
| `tests/` | pytest tests of the measurements, their cases, and planted faults |
| `signoff/` | The sign-off configurations of the channel and the drawn slice, the locked limits and the pending list |
| `doc/` | Datasheet, design review, design failures, crossed corners, run cost, plots and their generators |
