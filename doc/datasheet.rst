TURNIP fine-time interpolator
=============================

TURNIP divides the 200 ps between two DLL phases at 625 MHz into four 50 ps bins. The early
phase drives four current-starved delay cells and the late phase a fifth, matched cell. Each
cell's delay is set by its own 8-bit current DAC, and five StrongARM flip-flops clocked by
the hit record which delayed phases rose before it, as a thermometer code. The circuit is on
IHP SG13G2 with sg13_lv devices only, for a supply of 1.08 to 1.32 V and a junction
temperature of 0 to 100 C.

Every figure below is from the schematic with estimated wire loads and junction areas. The
slice is not drawn yet, and the calibration logic and its model are not built yet, so the
codes are set by hand.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - phase_early
     - input
     - DLL phase, 625 MHz, rail to rail
   * - phase_late
     - input
     - the same phase 200 ps later
   * - hit
     - input
     - hit clock up to 625 MHz, high for 40 to 60 % of its period (see below)
   * - ibias
     - input
     - 20 uA drawn out of the pin by the reference
   * - code1_0 to code4_7
     - input
     - 8-bit codes of cells 1 to 4, bit 0 the LSB
   * - code5_0 to code5_7
     - input
     - fixed 8-bit code of the fifth cell, from pins
   * - therm0 to therm4
     - output
     - therm(k-1) is 1 when sub-phase k rose before the hit
   * - hit_clk
     - output
     - buffered hit for the calibration logic

Hit requirements
----------------

The hit pin must be high for 40 to 60 % of its period. At the low end the falling-edge
capture of therm has 640 ps at 625 MHz, and at the high end the StrongARM latches have
640 ps to precharge.

For calibration the hit phases must cover the 1.6 ns period evenly. Within each search step
of 2^15 hits, no gap between adjacent hit phases (folded into one period) may exceed 1 ps.
Random hits meet this. A clock related to 625 MHz by a small ratio does not: a 320 MHz hit
from the same reference lands on only 64 phases, 25 ps apart.

Channel performance
-------------------

The channel sweep runs the whole channel with the hand-set codes while the hit slides 5 ps a
cycle from 220 to 640 ps after the early phase. Bins are counted per cell (hits with that
cell's bit set and therm4 clear), so an out-of-order code cannot move a bin. The bin widths
are quantised to the 5 ps step.

Figures from ``signoff run signoff/turnip.toml`` at commit 5edfe1d (schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Limit
   * - Code errors (codes)
     - 0
     - 0
     - 0
     - 0
   * - Bins 1 to 4 (ps)
     - 45, 50, 50, 55
     - 30, 40, 40, 90
     - 45, 50, 50, 55
     -
   * - Power, a hit every cycle (mW)
     - 2.29
     - 1.81
     - 2.85
     - 2 at tt
   * - Latest therm crossing after the hit pin (ps)
     - 849
     - 831
     - 197
     -

The last row is the largest time from a hit's rising edge at the pin to a therm output
crossing mid-supply. It comes from the hit closest before an edge, and at tt and slow_cold it
lies past the hit's 802 ps high time (see Open items).

The channel was also run at slow_cold with the hit high for 40 and 60 % of its period
(``make sweep-duty`` at commit d59e4f2, with that commit's codes 145, 100, 70, 48 and 145).
The codes were correct at both, with bins of 45, 50, 50 and 55 ps and 45, 50, 55 and 50 ps,
and therm crossed at most 988 ps and 468 ps after the hit pin.

The codes were set by hand at tt (code1 to code5 = 145, 109, 82, 61, 145). At the other
corners the same codes leave the bins open but uneven, which is what calibration is for.

.. image:: sweep_codes_tt.png

Delay cell
----------

Each cell is a current-starved stage whose pull-down mirrors its DAC current with a gain of
1.5 into a 48 fF ramp node. A detector with an NMOS-threshold trip turns the ramp into the
rising sub-phase, and the falling phase resets it directly. The DAC has a fixed base of 96
units of 0.5 uA and eight binary bits (1 to 128 units), each a cascoded PMOS source with a
PMOS switch.

Figures from ``signoff run signoff/turnip.toml`` at commit 5edfe1d (schematic). Delays are
rising-edge delays from the phase pin, one edge from the operating point for each code.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Limit
   * - Span above the minimum (ps)
     - 405
     - 364
     - 419
     - at least 160
   * - Largest step within 160 ps of the minimum (ps)
     - 1.87
     - 2.01
     - 1.79
     - at most 6
   * - Largest step within 260 ps of the minimum (ps)
     - 3.21
     - 3.60
     - 3.05
     -
   * - Supply slope over the 260 ps window (ps/mV)
     - 0.284
     - 0.299
     - 0.295
     - at most 0.4
   * - D(code5) above the minimum (ps)
     - 67
     - 52
     - 73
     - at least 50 (design)
   * - Falling edge shift over all codes (ps)
     - 5.0
     - 5.4
     - 7.2
     -

.. image:: cell_delay.png

Jitter
------

The jitter of the cell 4 path is an estimate from .noise over edge slew. ngspice has no
periodic noise analysis, so each stage is held in the state it is in during its edge: plain
stages with the input held where the output is at mid-swing, and the starved stage with the
phase high and the ramp node held at the detector's trip, its noise current weighted by the
ramp window and divided by the ramp current. Noise counts from 1 kHz to 10 GHz.

Figures from ``signoff run signoff/turnip.toml`` at commit 5edfe1d (schematic, cell 4 at
code 61), in ps rms.

.. list-table::
   :header-rows: 1

   * - Stage
     - tt
     - slow_cold
     - fast_hot
   * - Phase buffer, first inverter
     - 0.04
     - 0.05
     - 0.03
   * - Phase buffer, second inverter
     - 0.03
     - 0.05
     - 0.02
   * - Starved ramp
     - 0.41
     - 0.38
     - 0.43
   * - Detector (out)
     - 0.71
     - 0.88
     - 0.57
   * - Complement (outb)
     - 0.19
     - 0.22
     - 0.20
   * - Path, root sum of squares (limit 1.5)
     - 0.84
     - 0.99
     - 0.74

Blocks
------

Block benches (``make blocks``, commit 5edfe1d):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Budget
   * - Sense flop clock to q, 50 % (ps)
     - 114.7
     - 189.0
     - 83.8
     -
   * - Sense flop clock to full rail, 90 % (ps)
     - 136.0
     - 215.7
     - 101.4
     - 250
   * - Sense flop precharge (ps)
     - 180.2
     - 246.5
     - 140.0
     - 640
   * - Sense flop kickback on the cell edge (ps)
     - 0.19
     - 0.12
     - 0.01
     - 1
   * - Sense flop memory of the last decision (ps)
     - 0.36
     - 0.97
     - 0.24
     -
   * - Hit tree leaf edge, 20 to 80 % (ps)
     - 20.8
     - 28.0
     - 17.3
     - 30
   * - Hit tree leaf skew (ps)
     - 0.18
     - 0.16
     - 0.19
     - 10

Bias start-up
-------------

With ibias switched on at t = 0 and the channel idle at slow_cold, vbp stays within 1 mV of
its final value after 2.29 us and vbc after 2.83 us (``make bias-settle``, commit
5edfe1d). Start of calibration must follow ibias by at least 3 us. The calibration logic
also waits 2^13 hits after start.

Open items
----------

Every row not met and every part not built is listed in ``signoff/pending``. The ones that
bear on this datasheet:

- Channel power is over the 2 mW limit at tt.
- A hit a few picoseconds before an edge can leave therm settling after the hit has fallen.
- The sense flop's timing offset sigma is 2.27 ps at slow_cold, over its 2 ps budget.
- The cell bench times a single edge from the operating point, while the running channel
  settles later at low codes.
- Nothing is drawn or extracted yet, and the calibration logic and model are not built.
