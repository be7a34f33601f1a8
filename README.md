# TURNIP

TURNIP is a self-calibrating fine-time interpolator for an on-die clock-skew and jitter
monitor, in IHP SG13G2 on sg13_lv devices. It places four 50 ps bins between two DLL phases
that are 200 ps apart at 625 MHz. Four current-starved delay cells take the early phase and a
fifth, matched cell takes the late phase at a fixed code. Each cell has its own 8-bit
cascoded PMOS current DAC fed from one shared mirror. Five StrongARM flip-flops, clocked by
the hit, sample the five delayed phases into a thermometer code. A code-density search (not
built yet) trims cells 1 to 4 so that cell k sits (k - 1) x 50 ps after the fifth cell's edge
at every corner.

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

Figures from `signoff run` on `signoff/slice.toml` and `signoff/turnip.toml` at commit
cd9482c, with the sweep at tt and slow_cold run again at commit 1cd9db8 after its window moved
(`signoff sim signoff/turnip.toml sweep`). The slice (delay cell, DAC and flip-flop) is
drawn, and every channel bench simulates its extracted netlist in all five positions. The
phase buffers, bias mirror and hit tree are schematics with estimated wire loads, which is
why `signoff` labels the channel's rows "on the schematic". The worst corner is given where a
row holds at every corner. The drawn slice passes DRC, LVS and extraction, and
`signoff run signoff/slice.toml` ends SIGNOFF PASS with both of its planted faults caught.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| Monotone thermometer codes, all levels seen, typical (function_typical) | 0 errors | 0 | tt | met |
| The same at every corner (function) | 0 errors | 0 | all three | met |
| Channel power, 625 MHz, a hit every cycle (power) | at most 2 mW | 2.21 mW | tt | missed (pending, three attempts) |
| Delay-cell span above its minimum (cell_span) | at least 160 ps | 512 ps | tt | met |
| Largest code step within that span (cell_step) | at most 6 ps | 2.05 ps | slow_cold | met |
| Cell 4 delay against supply, calibrated window (cell_supply) | at most 0.4 ps/mV | 0.282 ps/mV | fast_hot | met |
| Added jitter on the latest sub-phase (jitter) | at most 1.5 ps rms | 1.36 ps rms | slow_cold | met |
| Jitter stretch goal | at most 0.8 ps rms | 1.36 ps rms | slow_cold | missed, stretch |
| Drawn slice alone, span (slice_span) | at least 160 ps | 511 ps | tt | met |
| Drawn slice alone, step across six DAC carries (slice_carry_step, the project's own) | at most 6 ps | 2.18 ps | slow_cold | met |
| Calibration rows (trim_*), logic rows (logic_*, flow_*) |  |  |  | not built yet (pending) |

With the hand-set codes the sweep reads bins of 45, 40, 45, 70 ps at tt, in 5 ps steps; calibration,
not built yet, is what brings them to 50 ps. `signoff/pending` lists every row not met and
every part not built, with its reason.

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

`.ci/run` ends in the test command `make check`, which runs the measurement tests (pytest),
draws and extracts the slice (`make extract`, with Magic), then runs `signoff run` on each
configuration in `signoff/` and prints `signoff/pending`. `make cell`, `make jitter`,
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
| `benches/` | ngspice decks (`sweep`, `cell`, `jitter`, `slice`, block, crossing and mismatch benches), their Python post-processing and the main job `sweep_job.py` |
| `turnip/` | The measurement package (sweep, cell and jitter analysis, netlist device count) and the folding of the extracted slice's parallel fingers |
| `tests/` | pytest tests of the measurements, their cases, and planted faults |
| `signoff/` | The sign-off configurations of the channel and the drawn slice, the locked limits and the pending list |
| `doc/` | Datasheet, design review, design failures, crossed corners, run cost, plots and their generators |
