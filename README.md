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

RESULTS_TABLE

## Running it

Two commands do everything on a fresh machine with the IHP kit, ngspice and `signoff`:

```
make sweep        # the channel at typical with the hand-set codes: bin edges and build/sweep_codes_tt.png
bash .ci/run      # installs the Python packages, runs the tests, signoff and prints the pending list
```

`.ci/run` ends in the test command `make check`, which runs the measurement tests (pytest),
then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`.
`make sweep CORNER=slow_cold` runs another corner. `make cell`, `make jitter`, `make blocks`
and `make bias-settle` run the other benches.

The project needs `signoff`, the sign-off tool installed on the project's machines, which
runs the benches at the specification's corners and holds each figure to its limit. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. While rows of the specification
are not met or not built, the run ends `SIGNOFF OPEN` and `signoff/pending` lists each of them
with its reason.

## Contents

| Path | What it holds |
|---|---|
| `circuits/` | One SPICE subcircuit a block: `phase_buffer`, `bias_mirror`, `current_dac`, `delay_cell`, `hit_tree`, `sense_flop`, and the levels `turnip_slice` and `turnip_channel` |
| `benches/` | ngspice decks (`sweep`, `cell`, `jitter`, block benches) and their Python post-processing |
| `turnip/` | The measurement package: sweep, cell and jitter analysis, netlist device count |
| `tests/` | pytest tests of the measurements, their cases, and planted faults |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review, design failures, run cost, plots and their generator |
