Run cost
========

CI runs ``bash .ci/run``: it installs the Python packages, runs the tests, draws and extracts
the slice, and runs ``signoff run`` on ``signoff/slice.toml`` and ``signoff/turnip.toml``,
planted faults included. The budget is counted in CPU seconds, the sum of every
simulation's ``cpu_s`` (ngspice's analysis time) and every other tool's time, so that a
two-core machine still finishes inside CI's 120 minutes. Every bench prints its own ``cpu_s``
and ``devices``.

Figures from ``bash .ci/run`` on a clean clone at commit 0b47209, on the 8-core development
machine with an empty HOME. CPU seconds are each run's own ``cpu_s`` (ngspice's analysis
time, or the command's child processes for trim, logic, reset and flow).

.. list-table::
   :header-rows: 1

   * - Run
     - CPU s at tt
     - CPU s at slow_cold
     - CPU s at fast_hot
     - CPU s
   * - sweep
     - 992
     - 889
     - 1050
     - 2931
   * - cell
     - 503
     - 481
     - 443
     - 1427
   * - jitter
     - 46
     - 58
     - 37
     - 141
   * - trim, three corners
     - 511
     - 478
     - 571
     - 1560
   * - trim, eight mismatch samples at tt
     - 495 to 651
     -
     -
     - 4287
   * - logic and reset (no corners)
     - 34
     -
     -
     - 34
   * - flow (no corners)
     - 492
     -
     -
     - 492
   * - slice (slice.toml)
     - 76
     - 74
     - 68
     - 218
   * - fault dac_bit2_on_bit3 (slice bench)
     - 66
     - 69
     - 68
     - 203
   * - fault dac_bit5_on_bit6 (trim bench)
     - 341
     - 319
     - 400
     - 1060
   * - fault cal_therm4_ignored (logic bench)
     - 32
     -
     -
     - 32

The runs add up to 12386 CPU s, about 206 CPU minutes, over the 200 CPU minutes set once the
calibration is built. This is not met and is written down here and in ``signoff/pending``.
The drawing and extraction of the slice (three times, the two layout-building faults
included), DRC and LVS, three Verilator builds of about 60 s and the tests are not runs and
add about 300 s more. The trim bench takes 56 % of the runs' time (faults included), the
sweep 24 % and the flow 4 %. Seed 6 searched one flip-flop a second time and seed 8 three
(577 and 651 CPU s, against 495 to 521 s for the other seeds). The trim fault stops after
the model's calibration, which ends in cal_error at every corner, so it costs a
characterisation and no channel check. The whole of ``bash .ci/run`` took 2359 s of wall
time. A two-core machine should need about 105 minutes (an estimate, not a run), inside CI's
120.

The CI run at commit 91e1af7 cost 11756 CPU s (196 CPU minutes) and the one at 75f6386,
the same benches, 11542 s. Since then the benches carry the routed logic's input cells: a
buf_1 on each therm bit and a buf_16 clock root on hit_clk, in front of the sweep's capture
flip-flops and as pin loads in the trim decks. The sweep took 2931 CPU s against 2622 s,
and the trim runs 495 to 651 s against 480 to 634 s. The same unchanged runs also cost
different CPU time from one CI run to the next: the sweep, cell and flow runs took 4026 CPU
s at commit 4249714 (then 173 CPU minutes in all) and 4545 s at 91e1af7, about 13 % more,
from the same script on the same machine. The trim runs took 406 to 473 CPU s each at
4249714, when the decks left therm and hit_clk unloaded. At commit 422279e, with kit
flip-flops on them, trim runs took 600 to 710 CPU s, the runs about 216 CPU minutes, and the
run failed on mismatch seed 8 (see the design failures, Flip-flop threshold far from its
guess). The pin-capacitance load replaced the flip-flops.

Where the trim run's time goes (tt seed 1 and the fast_hot corner in the CI run at 91e1af7,
ngspice's analysis time): the DC sweep of the bit currents (29 and 85 s; at fast_hot most points fall
back to gmin stepping), five first edges from their operating points (44 s), a 22-period
running channel with the flip-flops' threshold searches (231 and 226 s), and a 17-period
check at the chosen codes (174 s). That is about 40 channel periods at 10 to 11 CPU s each.
A DC iteration limit of 300 took the fast_hot sweep to 150 s against 101 s (deck of commit
d1bba7c, beside one other run), and trials with a shunt conductance on every node or with no
gmin stepping were stopped unfinished after more than 150 s. Characterisation on the channel rather
than on lone slices keeps one mismatch draw for the fit and the check.

Where the channel's time goes
-----------------------------

The sweep's cost is in the transistor models. The power bench, shortened to ten periods and
run with ``rusage everything`` at tt (commit 395377c), spent 157 of its 184 CPU s loading the
matrix, that is, evaluating about 750 devices 14776 times, against 15 s to factor it. Its
2747 equations are about three times its node count, because every MOS model carries
internal nodes. It took 3160 accepted and 935 rejected time points, about one every 5 ps, so
edges set the step more than the 10 ps maximum does. A sweep of 62 hits and four settling
periods therefore costs about 900 CPU s a corner whatever the solver, and 500 s would need
fewer devices or fewer periods, both fixed by what the sweep must show.

Choices that bound it
---------------------

- The extracted slice has 537 MOS fingers. Its parallel fingers are folded into instances
  with m (``make extract``, 105 instances), which is the same circuit: on the slice bench at tt
  it took 40.8 CPU s against 133.2 s for Magic's netlist, with delays 0.21 and 0.35 ps apart.
- The sweep's window holds the five edges with 50 ps to spare at each corner (62 hits) and
  no more.
- The cell bench times one edge from the operating point at every code and stops just past
  it, steps the supply only on the codes of the calibrated window, and runs five anchor codes
  only until two periods agree within 0.1 ps. That took it from about 920 to 430 to 500 CPU
  s a corner. The 256 operating points still take about 200 s of it at tt.
- The planted DAC fault is caught by the slice bench's carry steps (about 80 CPU s a corner)
  rather than by the cell bench.
- Simulator settings were measured on five hits of the channel (edges of every cell against
  the hit tree's leaf), and refused where an edge moved by more than 0.2 ps:

  .. list-table::
     :header-rows: 1

     * - Setting against reltol=1e-4 and a 10 ps step
       - CPU saved
       - Largest edge move
       - Taken
     * - reltol=1e-3 (schematic, commit fcc2119)
       - 22 % at tt, 10 % at slow_cold
       - 0.45 ps at tt, 0.8 ps at slow_cold
       - no
     * - 50 ps transient step (extracted slice, commit 5b89f87)
       - 6 % at tt, 9 % at slow_cold
       - 0.14 ps at tt, 0.41 ps at slow_cold
       - no
     * - reltol=3e-4 on the cell bench (schematic)
       - none
       - 0.3 ps
       - no
     * - 25 ps maximum step on the cell bench (schematic)
       - 12 %
       - 0.3 to 0.7 ps
       - no
     * - KLU as the linear solver (extracted slice, 14 periods of the channel at tt, commit 97bd42d)
       - 15 %
       - under 0.01 ps
       - yes, in the transient benches (KLU breaks .noise, so not in the jitter bench)

Longer runs are make targets outside CI:

.. list-table::
   :header-rows: 1

   * - Target
     - What it runs
     - Wall time
   * - ``make sweep``
     - the channel sweep at one corner with edges and plot
     - 15 to 25 min on one core with the extracted slice
   * - ``make crossings``
     - slice, operating-point, pins, flop and hit tree benches at seven crossed corners
     - about 20 min with two jobs beside other work
   * - ``make mismatch``
     - DAC bits (32 samples), slice delay (16) and flop offset (12) at tt and slow_cold
     - not timed on its own (it ran beside other work)
   * - ``make bias-settle``
     - channel at slow_cold, ibias switched on at t = 0, 40 us
     - 6.5 min on the first channel
   * - ``make sweep-duty``
     - sweep at slow_cold with the hit high 40 and 60 % of its period
     - not run again with the drawn slice
   * - ``make blocks``
     - flop and hit tree benches at three corners
     - about 7 min
   * - ``make model-params``
     - the trim bench at the three corners, fits copied to ``model/params``
     - about 9 min with three jobs
   * - ``make model-seeds``
     - 200 model draws a corner calibrated in Verilator
     - about 12 CPU min with one job
