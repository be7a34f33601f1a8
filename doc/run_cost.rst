Run cost
========

CI runs ``bash .ci/run``: it installs the Python packages, runs the tests, draws and extracts
the slice, and runs ``signoff run`` on ``signoff/slice.toml`` and ``signoff/turnip.toml``,
planted faults included. The budget is counted in CPU seconds, the sum of every
simulation's ``cpu_s`` (ngspice's analysis time) and every other tool's time, so that a
two-core machine still finishes inside CI's 120 minutes. Every bench prints its own ``cpu_s``
and ``devices``.

Figures from ``bash .ci/run`` on a clean clone at commit 78f9db4, on the 8-core development
machine with an empty HOME, beside those of the CI run at commit 0b47209. CPU seconds are
each run's own ``cpu_s`` (ngspice's analysis time, or the command's child processes for
trim, logic, reset and flow). Since commit 78f9db4 the sweep ends at the routed logic's input
cells, without the kit flip-flops that stood behind them. Every other deck is the same in
both runs. ``.ci/run`` now ends by printing these sums (``python3 -m turnip.run_cost``).

.. list-table::
   :header-rows: 1

   * - Run
     - CPU s at tt
     - CPU s at slow_cold
     - CPU s at fast_hot
     - CPU s at 78f9db4
     - CPU s at 0b47209
   * - sweep
     - 616
     - 550
     - 646
     - 1812
     - 2931
   * - cell
     - 394
     - 372
     - 342
     - 1108
     - 1427
   * - jitter
     - 36
     - 45
     - 25
     - 106
     - 141
   * - trim, three corners
     - 405
     - 381
     - 428
     - 1214
     - 1560
   * - trim, eight mismatch samples at tt
     - 363 to 524
     -
     -
     - 3245
     - 4287
   * - logic and reset (no corners)
     - 25
     -
     -
     - 25
     - 34
   * - flow (no corners)
     - 326
     -
     -
     - 326
     - 492
   * - slice (slice.toml)
     - 64
     - 60
     - 58
     - 182
     - 218
   * - fault dac_bit2_on_bit3 (slice bench)
     - 58
     - 54
     - 56
     - 168
     - 203
   * - fault dac_bit5_on_bit6 (trim bench)
     - 176
     - 163
     - 206
     - 544
     - 1060
   * - fault cal_therm4_ignored (logic bench)
     - 22
     -
     -
     - 22
     - 32

At commit 78f9db4 the runs add up to 8752 CPU s, about 146 CPU minutes, under the 200 CPU
minutes set once the calibration is built, and the whole of ``bash .ci/run`` took 1722 s of
wall time. The drawing and extraction of the slice (three times, the two layout-building
faults included), DRC and LVS, three Verilator builds of about 60 s and the tests are not
runs and add about 300 s more. The trim bench takes 57 % of the runs' time (faults
included), the sweep 21 % and the flow 4 %. Seed 6 searched one flip-flop a second time and
seed 8 three (460 and 524 CPU s, against 363 to 387 s for the other seeds). The trim fault
stops after the model's calibration, which ends in cal_error at every corner, so it costs a
characterisation and no channel check. A two-core machine should need about 80 minutes (an
estimate, not a run), inside CI's 120.
CI ran once more on a clean clone at commit ef50377, which changed only documents and the
sum that CI prints: 8270 CPU s (138 CPU minutes), 1643 s of wall time, with the sweep at
1696 s, the trim runs at 4124 s and the trim fault at 691 s.
At commit 72ac149, which added two tests of that sum, CI cost 6717 CPU s (112 CPU minutes)
in 1320 s of wall time, the same decks again, so the machine's spread shows once more.

At commit 1f6ee1a the logic bench also calibrates 432 periodic hits near simple fractions of
625 MHz, and the logic has grown by the passage markers and the lock detector. CI on a clean
clone cost 7722 CPU s (129 CPU minutes) in 1625 s of wall time. The logic bench took 442 s
(25 s before), its planted fault 392 s (22 s) and the flow 597 s (326 s at 78f9db4, for 5,175
cells against 4,080). The unchanged decks ran lighter than at 78f9db4: the sweep 1615 s, the
cell bench 823 s, the trim runs 3007 s for eleven runs (238 to 340 s each) and the trim fault
487 s. The slice configuration took 139 s and its fault 111 s. CI ran once more at commit
8fdac93, which changed only documents: 6198 CPU s (103 CPU minutes) in 1252 s of wall time,
with the logic bench at 310 s, its fault at 331 s, the flow at 457 s and the trim runs at
2731 s, the machine's spread again.

At commit 4eb72cf the logic bench runs 45 case runs, 24 of them from power-up states of the
registers without a reset, and its 50 ppm sweep from the all-zero start and from power-up
state 1 (864 runs). CI on a clean clone cost 6554 CPU s (109 CPU minutes) in 1351 s of wall
time. The logic bench took 607 s and its planted fault 800 s, the flow 322 s, the trim runs
2478 s, the sweep 996 s and the cell bench 623 s.

The sweep's change is measured side by side: at tt on the tree of commit 28d18b9 it took
713 CPU s with the flip-flops and 561 s without, 21 % less, with the same bins within
0.01 ps and the same power. The rest of the fall from 206 minutes is the machine. The
unchanged decks took 1.2 to 1.95 times more CPU in the CI run at commit 0b47209 than at
78f9db4 (the trim runs 1.3 times, the flow 1.5 times, the trim fault almost 2 times). On
this machine one trim run at fast_hot took 380 CPU s alone (commit 28d18b9), against 571 s
in the CI run at 0b47209 and 428 s in the one at 78f9db4, and the flow took 232 s alone.
Eight copies of the trim's flip-flop deck run side by side took 138 to 149 CPU s each, so
the spread does not come from the runs sharing the machine's eight cores, and CI's
parallelism is left as it is. At the load of the CI run at 0b47209, the runs of 78f9db4
would come to about 196 CPU minutes (that run's figures with the sweep 21 % lower, an
estimate), so the margin under the ceiling rests on the machine as much as on the decks.

The CI run at commit 91e1af7 cost 11756 CPU s (196 CPU minutes) and the one at 75f6386,
the same benches, 11542 s. The CI run at 0b47209 cost 12386 s (206 CPU minutes), over the
200, after the benches took the routed logic's input cells: a buf_1 on each therm bit and a
buf_16 clock root on hit_clk, in front of the sweep's capture flip-flops and as pin loads in
the trim decks. The sweep took 2931 CPU s there against 2622 s, and the trim runs 495 to 651
s against 480 to 634 s. The sweep, cell and flow runs took 4026 CPU s at commit 4249714
(then 173 CPU minutes in all) and 4545 s at 91e1af7, about 13 % more, from the same script
on the same machine. The trim runs took 406 to 473 CPU s each at 4249714, when the decks
left therm and hit_clk unloaded. At commit 422279e, with kit flip-flops on them, trim runs
took 600 to 710 CPU s, the runs about 216 CPU minutes, and the run failed on mismatch seed 8
(see the design failures, Flip-flop threshold far from its guess). The pin-capacitance load
replaced the flip-flops.

Where the trim run's time goes (tt seed 1 and the fast_hot corner in the CI run at 91e1af7,
ngspice's analysis time): the DC sweep of the bit currents (29 and 85 s; at fast_hot most points fall
back to gmin stepping), five first edges from their operating points (44 s), a 22-period
running channel with the flip-flops' threshold searches (231 and 226 s), and a 17-period
check at the chosen codes (174 s). That is about 40 channel periods at 10 to 11 CPU s each.
A DC iteration limit of 300 took the fast_hot sweep to 150 s against 101 s (deck of commit
d1bba7c, beside one other run), and trials with a shunt conductance on every node or with no
gmin stepping were stopped unfinished after more than 150 s. Characterisation on the channel rather
than on lone slices keeps one mismatch draw for the fit and the check.

Every operating point of the slice, in the trim decks and the cell bench alike, falls back
to dynamic gmin stepping because ngspice's first Newton step leaves the nodes at nan.
Shunts of 1 MOhm on five delay-cell nodes (det_src, in_n, load, load_bias and ramp) remove
the nan, which points at their weak DC paths, but they change the circuit. Nodesets on
those nodes did not remove it. On the trim's DC deck (commit 28d18b9, one run each),
``option noopiter`` took fast_hot from 58 to 41 CPU s and slow_cold from 45 to 33 s but tt
from 28 to 32 s, and an iteration limit of 10 gave 47 s at fast_hot in one run and 73 s in
another, so neither was taken. On the cell bench 40 operating points alone took 11 to 20 CPU s
in two runs (0.3 to 0.5 s each), a quarter to a half of the bench at tt.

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
