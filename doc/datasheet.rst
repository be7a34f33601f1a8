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

DATASHEET_BODY
