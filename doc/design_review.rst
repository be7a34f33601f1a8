Design review of the channel plan
=================================

The TURNIP channel architecture was reviewed before design work by reading and hand
calculation, against the specification and its locked limits. Eleven faults were found, each with a concrete failing
case, and the plan was changed for every one of them. No limit was eased. A second reading of
the plan added three cases (R1 to R3 below). The table keeps each case with its fix and the
test or run that covers it.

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
     - cell bench code5_margin_ps at every corner; trim min_code_margin and
       model_bin_error_ps at every corner and mismatch sample; logic bench cases
       allowances_early and allowances_late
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
     - logic bench cases hit_locked_625, hit_exact_third and hit_500, each ending in
       cal_error; random hits at every corner
   * - 5
     - therm settles 130 to 370 ps after the hit pin and was captured on the same rising
       edge, so a word can mix two hits.
     - serious
     - therm registered on the falling edge of hit_clk, then once more. Hit high for at least
       40 % of its period. The flow constrains therm against the falling edge.
     - sweep therm_delay_ps at every corner, which shows hits near an edge settling after
       the hit falls (open, in ``signoff/pending``); flow_setup and flow_hold with therm
       against the falling edge at 40 and 60 % high time
   * - 6
     - vbp carries tens of picofarads and settles in microseconds. A late bias flips an
       early MSB decision that the search cannot undo.
     - serious
     - Calibration waits 2^13 hits after start. The datasheet gives the settling time.
     - ``make bias-settle`` at slow_cold; logic bench case bias_late (currents ramping in
       over 10 us)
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
     - logic bench cases restart_mid_search, start_short and start_after_done; reset test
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
     - trim model_bin_error_ps and cal_cycles at every corner and mismatch sample;
       ``make model-seeds`` (200 draws a corner, per-bin quantiles)
   * - R1
     - Cells that fall almost together give out-of-order codes (11101). A pair decoder adds
       them to the wrong bin, and a decoder that drops them miscalibrates cell 1 by about
       12 ps.
     - serious
     - Each cell's count is the hits with its own bit set and the late cell's bit clear, and
       bins are differences of these counts. The model gets a fall time per cell.
     - sweep analysis (bins from per-cell counts) and its tests; turnip_cal counts; the
       model's fall time per cell; logic bench case out_of_order
   * - R2
     - A 320 MHz hit from the same reference lands on only 64 phases 25 ps apart, so a bin
       from 26 to 51 ps meets its count target and done is set.
     - serious
     - A hit whose returns to the word 10000 repeat one pattern 512 times in a row in the
       last step sets cal_error. One locked hit with a comb phase on the early cells'
       falling edge still ends in done (open, in ``signoff/pending``).
     - logic bench case hit_320_same_reference (done with good bins or cal_error); hit
       sweep of locked hits
   * - R3
     - The hit port set no low time. At 80 % high only 320 ps are left for precharge and the
       half-cycle therm path, while the flow assumes 800 ps.
     - moderate
     - Hit high time 40 to 60 % of its period. Half-cycle paths timed at both limits.
     - flop bench precharge with 640 ps of low time; ``make sweep-duty`` runs the channel at
       both limits at slow_cold (codes correct at both, therm settling open); half-cycle
       timing in the flow at 40 and 60 %

Review of the first channel
---------------------------

The landed schematic, its benches and notes were read again as at a design review, after the
first channel worked at the three corners. Each finding below was repaired at its cause or is
listed in ``signoff/pending`` with its figure. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 27 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Power is 2.29 mW at tt against 2 mW. The mirror and five DACs take about 0.62 mW of
       static current and the cells 0.70 mW. The drivers' own supply hides the charge of
       the phase and hit pins.
     - serious
     - DAC unit current from 0.5 to 0.2 uA through the bias mirror's ratio (same unit
       area), starving-mirror gain from 1.5 to 3, ramp capacitor from 48 to 34 fF. Pin
       capacitance measured and given in the datasheet (hit pin 44 fF at tt, not under
       30 fF as a comment said). The schematic then draws 1.82 mW, but the drawn slice's
       wiring raises it to 2.27 mW. A sharper detector trip with a 24 fF ramp capacitor
       gives 2.21 mW. The power bench splits it by block: the phase buffers and hit tree
       take 0.66 mW at their edge budgets, and the slices' remaining power is held by the
       jitter, code-0 and flip-flop margins, so the row stays open after three attempts.
     - power row (pending with its figure); pins bench; power bench (``make power``)
   * - C2
     - The cell bench times one edge from the operating point, while in the channel the
       starving mirror's gate is kicked on every edge and low codes settle up to 16 ps
       later.
     - serious
     - The mirror gate's capacitor was removed to let the kick die within a period, then
       put back because jitter rose to 1.64 ps. The cell bench times each code's first edge
       and adds the creep measured at anchor codes run into the periodic state. The anchors
       are also timed where the flip-flop's pair gates cross, because its input inverters
       take longer on the slower out edge of a low code, and that lag is added in the same
       way. At tt the cell bench's delays at the channel's codes and the running channel's
       edges (hits stepped 1 ps) then agree within 0.89 ps.
     - cell bench; channel edge bench (``make edges``)
   * - C3
     - A hit a few ps before an edge leaves therm settling up to 1155 ps after the hit,
       decided by the precharge. The flop bench's sharp edges hide an offset near 2 ps that
       the slice's own edges give.
     - moderate
     - Stronger output keeper, so therm holds through precharge. A slice bench gives the
       window (at most 1.0 ps at slow_cold), the regeneration time constant (100 to 124 ps)
       and the offset with the slice's edges at both ends of the calibrated window.
     - ``flop_slice`` bench; offset sigma and clock-to-rail listed in ``signoff/pending``
   * - C4
     - The jitter estimate skips the flop's two input inverters, holds cell 4 at the tt
       code, and adds the ramp and detector as independent although they share the mirror
       gate's noise.
     - serious
     - Both input inverters on each side and the pair are counted. Cell 4 is searched to the
       top of its 260 ps window at each corner. The shared part is found with the mirror
       gate shorted to AC ground and added linearly. On the drawn slice a sharper detector
       trip and a shorter out wire then bring slow_cold from 1.61 to 1.36 ps.
     - jitter row
   * - C5
     - The sweep's flip-flops take therm on the rising edge of hit_clk, the edge the sense
       flops decide on, while the logic registers it on the falling edge.
     - moderate
     - The capture flip-flops are clocked through a kit inverter on hit_clk, as a synthesised
       falling-edge register is. Since the routed logic's input cells stand in front of
       them, the sweep ends at those cells and reads therm there, and the flow times the
       falling-edge register behind them.
     - sweep bench; flow_setup and flow_hold
   * - C6
     - Dummy cells and bench loads with iin tied low take less charge from the phase net
       than running cells.
     - moderate
     - A load block with the cell's input gates, channels tied to their rails. The late
       net's crossing sits 0.62 to 0.72 ps after the early net's at the three corners.
     - pins bench at the three corners and the crossings
   * - C7
     - No figure shows the DAC's saturation margin at code 255 or the starving device's at
       its trip at slow_cold.
     - moderate
     - Operating-point table in the datasheet. The DAC source keeps 103 mV and the cascode
       111 mV at slow_cold.
     - op bench at the three corners and the crossings
   * - C8
     - CI took about 100 CPU minutes with a third of the specification built.
     - serious
     - The extracted slice's parallel fingers are folded into instances with m (3.3 times
       faster, delays within 0.35 ps). Sweep window per corner, five edges with 50 ps to
       spare. The DAC fault moved to a short slice bench. Looser tolerances were measured
       and refused, KLU taken in the transient benches. The cell bench stops each first
       edge early, steps the supply only in the calibrated window and runs five anchors
       until they settle. CI then costs about 78 CPU minutes (1199 s of wall time). With
       the calibration built, the trim bench characterises on the channel itself in about
       45 periods a run, and its planted fault stops after the model's calibration when that
       ends in cal_error. CI then costs about 173 CPU minutes (1863 s of wall time), under
       the 200 set for this stage. With the logic's pin load on therm and hit_clk and a
       second flip-flop search where the first ends wide, the runs cost 196 CPU minutes
       (2309 s of wall time). With the routed logic's input cells on therm and hit_clk
       they cost 206 CPU minutes (2359 s), over the 200. The sweep then ended at the
       logic's input cells, without the flip-flops behind them, and CI cost 146 CPU
       minutes (1722 s). The same unchanged decks took 1.2 to 1.95 times more CPU in the run
       at 0b47209 than in this one, so CI prints its own sum on every run.
     - run cost note; the CI runs at commits 7253651, 4249714, 91e1af7, 0b47209 and 78f9db4
   * - C9
     - ``make sweep`` on a fresh clone ran 17 minutes and stopped before printing the edges,
       because a missed row made ``signoff sim`` exit non-zero, and the plot needed a
       package that only CI installed.
     - serious
     - ``make sweep`` makes its own venv, prints a line each minute, prints the edges and
       writes the plot whatever the rows say, then exits with the simulation's status.
     - ``tests/test_sweep_job.py`` on a committed sweep record
   * - C10
     - A periodic hit near a simple fraction of 625 MHz sweeps the period a few times a
       step; done was set with a bin 17.6 ps off.
     - serious
     - Steps end on passage markers.
     - logic bench periodic cases and hit sweep
   * - C11
     - The markers' laps counter had no reset. From half the power-up states 250 MHz plus
       100 ppm failed.
     - serious
     - History registers reset, laps cleared at a start, end compare settled first.
     - logic cases and sweep from power-up states
