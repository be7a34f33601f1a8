Design review of the channel plan
=================================

The TURNIP channel architecture was reviewed before design work by reading and hand
calculation, against the specification and its locked limits. Eleven faults were found, each with a concrete failing
case, and the plan was changed for every one of them. No limit was eased. A second reading of
the plan added three cases (R1 to R3 below). The table keeps each case with its fix and the
test or run that covers it. "Later" marks a fix whose part is not built yet; those parts are
listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 27 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Two non-inverting buffer stages and an input inverter in the cell put the starved
       pull-down on the falling phase edge, so the four early sub-phases rise together
       whatever their codes.
     - serious
     - Even number of inversions from phase pin to the starved stage. Every calibrated delay
       follows the rising phase edge.
     - cell bench (span_ps from the rising crossing, fall_shift_ps); sweep code_errors
       (function_typical)
   * - 2
     - With D_5 only 25 ps above the cell minimum, the allowances for buffer difference, tree
       skew, flop offset and kickback pin cell 1 at code 255 and leave bin 1 near 43 ps. The
       early phase net was longer than the late one.
     - serious
     - code5 puts D_5 at least 50 ps above the minimum at every corner. Calibrated window of
       260 ps. Three dummy cell inputs on the late net at the far slices.
     - cell bench code5_margin_ps at every corner; trim min_code_margin (later)
   * - 3
     - Holding the starved stage's input at its trip point makes .noise see an amplifier and
       no DAC noise.
     - serious
     - The starved stage is estimated in its ramp state (input high, node held at mid-swing),
       its branch noise current weighted by the ramp window and divided by the ramp current.
     - jitter bench at every corner; known-answer test of white noise into a ramp
   * - 4
     - A hit locked to the clock, or close to it, samples too few phases, and calibration
       still sets done.
     - serious
     - Hit requirement stated. A final count check sets cal_error instead of done.
     - logic bench cases (later)
   * - 5
     - therm settles 130 to 370 ps after the hit pin and was captured on the same rising
       edge, so a word can mix two hits.
     - serious
     - therm registered on the falling edge of hit_clk, then once more. Hit high for at least
       40 % of its period. The flow constrains therm against the falling edge.
     - sweep therm_delay_ps at every corner, which shows hits near an edge settling after
       the hit falls (open, in ``signoff/pending``); flow_setup and flow_hold (later)
   * - 6
     - vbp carries tens of picofarads and settles in microseconds. A late bias flips an
       early MSB decision that the search cannot undo.
     - serious
     - Calibration waits 2^13 hits after start. The datasheet gives the settling time.
     - ``make bias-settle`` at slow_cold; logic bench case with a slow bias (later)
   * - 7
     - The trim run's CPU time was underestimated by a factor of about 2, past the CI budget
       on two cores.
     - serious
     - One channel cycle is timed and every bench sized from it. Slices are characterised
       alone. DAC units share nodes within a bit.
     - every bench prints cpu_s and devices; CI wall time recorded
   * - 8
     - A clock gated after done never sees a second start, and a one-cycle start pulse can
       be missed.
     - moderate
     - No clock gate. start is a level request synchronised on hit_clk.
     - logic bench and reset test (later)
   * - 9
     - An unstarved delay of 200 ps at slow_cold gives a supply slope near -0.5 ps/mV, past
       the limit near code 255.
     - moderate
     - Unstarved part at or below 130 ps. Slope checked over the whole window.
     - cell bench supply_ps_per_mv at every corner
   * - 10
     - Step and supply slope were checked only up to 160 ps above the minimum, while cell 4
       calibrates to about 230 ps.
     - moderate
     - supply_ps_per_mv over the 260 ps window. The bench also prints the step over that
       window.
     - cell bench supply_ps_per_mv and max_step_window_ps
   * - 11
     - Eight plain SAR steps give about 12.4 ps at 3 sigma on bin 1, and an early wrong
       decision cannot be undone.
     - moderate
     - One redundant SAR step, then one-code steps from a shared four-bin histogram.
     - trim model_bin_error_ps and cal_cycles (later)
   * - R1
     - Cells that fall almost together give out-of-order codes (11101). A pair decoder adds
       them to the wrong bin, and a decoder that drops them miscalibrates cell 1 by about
       12 ps.
     - serious
     - Each cell's count is the hits with its own bit set and the late cell's bit clear, and
       bins are differences of these counts. The model gets a fall time per cell.
     - sweep analysis (bins from per-cell counts) and its tests; turnip_cal and model (later)
   * - R2
     - A 320 MHz hit from the same reference lands on only 64 phases 25 ps apart, so a bin
       from 26 to 51 ps meets its count target and done is set.
     - serious
     - The hit phases within each step must cover the period evenly, with no gap above
       1 ps. Stated at the hit port and checked in the calibration bench.
     - datasheet hit port; logic bench case (later)
   * - R3
     - The hit port set no low time. At 80 % high only 320 ps are left for precharge and the
       half-cycle therm path, while the flow assumes 800 ps.
     - moderate
     - Hit high time 40 to 60 % of its period. Half-cycle paths timed at both limits.
     - flop bench precharge with 640 ps of low time; ``make sweep-duty`` runs the channel at
       both limits at slow_cold (codes correct at both, therm settling open); half-cycle
       timing in the flow (later)
