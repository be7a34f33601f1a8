TURNIP fine-time interpolator
=============================

TURNIP divides the 200 ps between two DLL phases at 625 MHz into four 50 ps bins. The early
phase drives four current-starved delay cells and the late phase a fifth, matched cell. Each
cell's delay is set by its own 8-bit current DAC, and five StrongARM flip-flops clocked by
the hit record which delayed phases rose before it, as a thermometer code. The circuit is on
IHP SG13G2 with sg13_lv devices only, for a supply of 1.08 to 1.32 V and a junction
temperature of 0 to 100 C.

One slice (a delay cell, its DAC and its flip-flop) is drawn, DRC and LVS clean, and its
extracted netlist stands in all five slice positions of the channel benches. The phase
buffers, bias mirror and hit tree are schematics with estimated wire loads, sized from the
drawn slice's 28 um pitch. Each table says whether its figures are extracted or schematic.
The calibration logic (``turnip_cal``) is synthesisable SystemVerilog, closed through the
kit's stock OpenROAD flow, and runs in Verilator around a real-number model of the channel
whose parameters the trim bench fits to block simulations at each corner and mismatch draw.

Ports
-----

Pin capacitance is the charge drawn from the pin's driver over one rising and falling edge,
divided by the swing (``signoff sim benches/blocks.toml pins`` at each corner, schematic). The run was made on an uncommitted tree between commits b37d054 and 95ef185, before the slice was drawn.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
     - Capacitance at tt (slow_cold, fast_hot)
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     -
   * - phase_early
     - input
     - DLL phase, 625 MHz, rail to rail
     - 26.7 fF (25.2, 28.1)
   * - phase_late
     - input
     - the same phase 200 ps later
     - 26.7 fF (25.2, 28.1)
   * - hit
     - input
     - hit clock up to 625 MHz, high for 40 to 60 % of its period (see below)
     - 44.0 fF (41.4, 46.5)
   * - ibias
     - input
     - 20 uA drawn out of the pin by the reference
     -
   * - code1_0 to code4_7
     - input
     - 8-bit codes of cells 1 to 4, bit 0 the LSB
     -
   * - code5_0 to code5_7
     - input
     - fixed 8-bit code of the fifth cell, from pins, tied to 145 (every figure here is at
       145)
     -
   * - therm0 to therm4
     - output
     - therm(k-1) is 1 when sub-phase k rose before the hit
     -
   * - hit_clk
     - output
     - buffered hit for the calibration logic
     -

Hit requirements
----------------

The hit pin must be high for 40 to 60 % of its period. At the low end the falling-edge
capture of therm has 640 ps at 625 MHz, and at the high end the StrongARM latches have
640 ps to precharge.

Calibration counts hits by their phase against 625 MHz, so it ends in done only where the
hit phases fill the period evenly over a step. Random hits do. A periodic hit does unless it
sweeps the period too slowly, which happens near a simple fraction of 625 MHz. There the
logic ends each step on whole sweeps (see Calibration logic), and it sets cal_error, not
done, where it cannot, as when a sweep is longer than about 20,000 hits or the hit is locked.
The sweep below covered only the seven fractions in its table. Near other fractions whose
hits land on a few phases, such as 333.3 MHz (8/15 of 625 MHz), calibration can also end in
cal_error with much shorter sweeps.
Periodic hits every 5 ppm out to 300 ppm either side of seven fractions of 625 MHz (1,440
clocks a corner from 250 to 625 MHz, first hit at 430 and 1230 ps, seed 107) ended as below
(``benches/logic/hit_sweep.py --power-up-states 0 1``, model, at commit bc794da). Every
other clock ended in done with every bin within 5.4 ps of 50 ps at tt, 4.2 ps at slow_cold
and 6.3 ps at fast_hot. Each clock ended with the same codes, bins and cycles from the
all-zero start and from power-up state 1 of the registers without a reset.

.. list-table::
   :header-rows: 1

   * - Near
     - Below and above it, cal_error at tt (ppm)
     - At slow_cold (ppm)
     - At fast_hot (ppm)
   * - 250 MHz
     - above: 5 to 15
     - above: 5 to 10
     - above: 5 to 15
   * - 291.7 MHz
     - below: 10 to 35, 45 to 70; above: 5 to 35, 45 to 75
     - below: 5 to 10, 30 to 40, 60 to 75; above: 5 to 15, 30 to 45, 55 to 75
     - below: 5 to 35, 45 to 75; above: 5 to 35, 45 to 75
   * - 312.5 MHz
     - below: 5 to 25, 50; above: 5 to 25, 35
     - below: 5 to 20, 35; above: 5 to 25, 40
     - below: 5 to 25; above: 5 to 25, 35
   * - 375 MHz
     - below: 5 to 10, 20, 230; above: 5 to 20
     - below: 5, 20, 255; above: 5, 15 to 20
     - below: 5 to 15; above: 5 to 20, 225
   * - 416.7 MHz
     - below: 5, 15, 35; above: 5 to 15, 25, 35
     - below: 5 to 10; above: 5 to 15, 35, 45
     - below: 5, 15, 145; above: 5 to 10, 25, 250
   * - 500 MHz
     - below: 5 to 10; above: 5, 15, 300
     - below: 5; above: 5, 15
     - below: 5; above: 5
   * - 625 MHz
     - below: 5 to 30, 40 to 50, 75, 100 to 105
     - below: 5 to 30, 40 to 45, 65 to 75
     - below: 5 to 30, 40 to 50, 65 to 70, 125

A listed offset ended in cal_error for at least one of the two first hits. Near 291.7 MHz
(seven hit phases a sweep) and within about 30 ppm of 625 MHz, 25 ppm of 312.5 MHz and 15
ppm of 250 MHz, cal_error is the rule. Hits locked to 625 MHz by q/(q + 1), q from 9 to 200
at two first hits half a comb step apart (``benches/logic/hit_sweep.py --clocks locked`` at
the same commit and from the same two states), ended in cal_error 149 to 153 times out of 384
a corner, and in done with every bin within 10.1 ps, except 40/41 with its first hit at
450 ps at tt, which ended in done with a bin 18.5 ps off (see Open items). Of 400 periodic
hits drawn from 250 to 625 MHz (``--clocks drawn``), 392 to 395 a corner ended in done with
every bin within 4.8 ps, and the rest in cal_error.

Calibration must start at least 3 us after ibias is applied (see Bias start-up). The logic
then waits 2^13 hits more.

Calibration logic
-----------------

``turnip_cal`` runs on ``hit_clk``, the hit tree's sixth leaf, and sets the codes of cells 1
to 4 from the thermometer words. Every register runs on the falling edge of ``hit_clk``. A
word is taken there, when the flip-flops' SR latches hold their decision, and again on the
next falling edge against metastability. Cell k's count is the number of hits with its own bit set and the late cell's
bit clear, so it holds the hits between edge k and edge 5, and bins are differences of these
counts. Words with a bit out of order (11101, when falling edges cross) then add to no wrong
bin.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - hit_clk
     - input
     - buffered hit from the channel, clocks every register
   * - rst_n
     - input
     - asynchronous reset, released synchronously inside; it must be asserted once after
       power-up
   * - start
     - input
     - level request, synchronised inside; a new rising edge restarts calibration and
       clears done and cal_error. It must be seen high on at least two hits.
   * - therm[4:0]
     - input
     - from the sense flip-flops
   * - code1 to code4
     - output
     - DAC codes, 128 after reset, held after calibration
   * - done
     - output
     - calibration finished and passed its final check
   * - cal_error
     - output
     - calibration finished, but a code sits at 0 or 255, a final bin is more than 12 ps
       from 50 ps, a bin moved by more than 12 ps between the halves of the last step, or
       the last step saw a slowly sweeping or locked hit and did not end on a passage
       marker; after a step that ended on a marker, the final bins are held to 6 ps and
       the halves are not compared

A calibration runs through these phases:

.. list-table::
   :header-rows: 1

   * - Phase
     - Hits
     - Action
   * - Bias wait
     - 2^13, or until two passage markers and 2^15 at most
     - codes at 128 while vbp and vbc settle
   * - Search
     - 9 steps of up to 2^15
     - successive approximation on the four cells at once, moves of 64, 32, 16, 8, 4, 4,
       2, 1 and 1 codes, the second move of 4 being redundant
   * - Fine
     - 2 steps of up to 2^15
     - one code towards the target where a count is more than 32 hits (1.6 ps) off it
   * - Check
     - 13 cycles
     - every bin of the last step, and its change between the step's two halves

The count target of cell k is N (5 - k) / 32 with N hits a step, since a 50 ps bin is 1/32 of
the period. Each cell's counter takes (4 - k) of every 32 hits counted away from its hits,
so it holds the count less its target however long the step. A count below the target means
a late edge, which takes more current and so a higher code. After every code change the
first 64 hits are dropped, because the starving mirror's gate follows a new code over
several periods. A calibration on random hits takes about 369,430 hits, which is about
924,000 cycles of 625 MHz at the slowest calibration hit rate of 250 MHz, against the
specification's 1,048,576. The clock is never gated and the counters hold while idle.
Between them, the reset and a start request clear every counter and every register that
carries history from hit to hit, so no power-up value of a flip-flop reaches a calibration.
In the logic bench every power-up state tried gave the codes, cycles and bins of the
all-zero start: its cases from states 1 to 8 (``make logic-run``) and the periodic-hit sweeps
from state 1 (see Hit requirements), at commit bc794da.

A periodic hit near a simple fraction of 625 MHz moves its folded phase by a fraction of a
picosecond a hit, and sweeps the period only a few times in a step. A step that is not a
whole number of sweeps counts part of the period once more than the rest, and reads a bin
there up to a third wide. Such a hit leaves bins 1 to 4 empty for long stretches, so the
logic marks the start of each passage: the first hit inside after at least 128 hits
outside and after more than 1/16 of the time since the last marker. The second rule passes
over a hit that jitters back in at the edge it has just left. Markers repeat once a
passage, but a code change moves them, so the passage's length is taken from the last two
markers with no code change between them. Within a step, the first marker stands one
passage after a reference of its own, and the second half of the step ends as many hits
after a later marker as the step began after that reference, rounded up to a lap of 16
hits. The step then holds whole passages. The bias wait goes on until two markers give the
passage's length when it has seen the absence, for 2^15 hits at most. A hit locked to
625 MHz by a larger ratio lands on a comb of phases in every bin and gives no marker. Its
returns to the word 10000, whose edges calibration does not move, then repeat one pattern
of up to eight intervals, and 512 repeats in a row mark the hit as locked. Random hits give
neither a marker nor such a run.

Counters are built from 4-bit segments joined by registered carries, and comparisons take two
registered stages, so that the logic closes at 1.6 ns at the slow corner. The stock flow
(``make flow``) places and routes 5,178 cells, 1,430 of them flip-flops, with the hit clock
at 1.6 ns, a 5 % derate early and late, and the half-cycle path from therm timed at 40 and
60 % high time.
therm is constrained against the falling edge with an input delay of 0.61 ns at most (the
flip-flop's settling within 10 % of a rail, 600 ps after the hit at slow_cold, plus 10 ps of
leaf skew) and 0.075 ns at least (the earliest change at fast and hot, less the skew).
Slack from ``make flow`` on the tree of commit bc794da (routed, RC extracted, each corner
loaded alone):

.. list-table::
   :header-rows: 1

   * - Corner, hit high time
     - Setup slack (ns)
     - Hold slack (ns)
   * - slow, 40 %
     - 0.060
     - 0.232
   * - slow, 60 %
     - 0.060
     - 0.216
   * - fast, 40 %
     - 0.103
     - 0.097
   * - fast, 60 %
     - 0.423
     - 0.097

The route has no violations. The worst setup path runs from the sequence's count state to
the lap timer's window end at slow, and the reset's worst recovery check has 0.091 ns. The
second therm register takes the first a full period later, which is the time a metastable
first stage gets to resolve. A therm bit that is still moving at the falling edge comes from
a hit within about 1 ps of an edge, which the count treats as noise either way.

Channel performance
-------------------

The channel sweep runs the whole channel with the hand-set codes (145, 116, 93, 75 and 145)
while the hit slides 5 ps a cycle across a window that holds the five edges with 50 ps to
spare. Bins are counted per cell (hits with that cell's bit set and therm4 clear), so they
are quantised to the 5 ps step. therm is read at the routed logic's input cells (a buf_1 on
each therm bit and a buf_16 clock root on hit_clk), whose falling-edge register the flow
times.

Figures from ``bash .ci/run`` on a clean clone at commit 78f9db4, extracted slice.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Code errors (codes, limit 0)
     - 0
     - 0
     - 0
   * - Bin 1 (ps)
     - 40.0
     - 45.0
     - 45.0
   * - Bin 2 (ps)
     - 45.0
     - 50.0
     - 45.0
   * - Bin 3 (ps)
     - 40.0
     - 50.0
     - 40.0
   * - Bin 4 (ps)
     - 75.0
     - 55.0
     - 70.0
   * - Power, a hit every cycle (mW, limit 2 at tt)
     - 2.22
     - 1.75
     - 2.84
   * - Latest therm crossing after the hit pin (ps)
     - 505.9
     - 1001.1
     - 302.9
   * - CPU s
     - 615.7
     - 549.7
     - 646.2

.. image:: sweep_codes_tt.png

The code against the hit's offset at tt, drawn by ``benches/sweep_post.py --plot`` from the
sweep of ``bash .ci/run`` at commit 78f9db4. The five edges sit at 401.5, 441.5, 486.4,
526.4 and 601.3 ps.

The hand-set codes are one group for the three corners. The drawn slice spreads bins 1 to 3
about 1.1 times wider at slow_cold than at fast_hot, while edges 1 and 5 stay 200 ps apart,
so the codes give bins of 40 to 50 ps and a last bin of 55 to 75 ps. Calibration is what
brings every bin to 50 ps.

Power by block
--------------

The power bench (``make power``) runs the channel with a supply for each block, a hit every
cycle about 100 ps after edge 1, and averages eight periods after eight from the operating
point. It also gives the slowest 20 to 80 % edge of the phase nets at the cells and of the
hit tree's leaves, against which the buffers and the tree are sized.

Figures from ``make power`` (``signoff sim benches/power.toml power``) on the tree of commit
96dcb07 (extracted slice, the routed logic's input cells on therm and hit_clk), in mW. At
commit cd9482c, with an inv_2 on hit_clk, the hit tree took 0.291 mW at tt and its slowest
leaf edge was 34.6 ps at slow_cold.

.. list-table::
   :header-rows: 1

   * - Block
     - tt
     - slow_cold
     - fast_hot
   * - Phase buffers, early and late
     - 0.371
     - 0.291
     - 0.472
   * - Dummy cell inputs on the late net
     - 0.029
     - 0.023
     - 0.038
   * - Bias mirror
     - 0.037
     - 0.033
     - 0.041
   * - Hit tree
     - 0.301
     - 0.236
     - 0.389
   * - Slices 1 to 5, each
     - 0.288 to 0.305
     - 0.227 to 0.241
     - 0.374 to 0.388
   * - Total
     - 2.224
     - 1.751
     - 2.839
   * - Slowest phase-net edge (ps, budget 40 at slow_cold)
     - 25.9
     - 35.7
     - 21.2
   * - Slowest leaf edge (ps, budget 30 at slow_cold)
     - 25.9
     - 35.6
     - 21.1

The total differs from the sweep's figure because the hit stays at one place. Over half of
what the phase buffers and the hit tree switch is their own drains and gates, and both are at
or over their edge budgets, so the power row is open (see Open items).

Calibration on the channel
--------------------------

The trim bench calibrates the channel at each corner and mismatch draw in four steps, all
on the channel with the extracted slice in its five positions:

- The DAC bit currents are read from the supply current in a DC sweep that toggles one bit of
  one cell at a time.
- Each cell's first rising edge from its operating point is timed at five code sets. With
  the bit currents this fits t0, Q and I0 of D(c) = t0 + Q / (I0 + sum of the bit currents).
- A 22-period run of the channel at the codes a first model would choose gives the running
  delay (the creep of the mirror gate is taken as current drawn from the base), and each
  flip-flop's threshold against its out edge by a hit search inside ngspice. The falling
  edges and the settling of therm come from the same run. A flip-flop whose search ends
  with its nearest ones and zeros more than 6 ps apart is searched again, from that
  bracket, in a second run of the same draw.
- ``turnip_cal`` calibrates the fitted model in Verilator with random hits at 250 MHz. The
  channel then runs 17 periods at the chosen codes, and a hit search finds each of its
  five edges near the model's prediction.

therm and hit_clk carry the input pins of the routed calibration logic, from the kit's
typical Liberty: the buf_1 hold buffer that the flow puts on each therm bit (2.26 fF) and
the buf_16 at the root of its clock tree on hit_clk (17.05 fF).
Every deck of a run shares the same circuit lines, so the characterisation and the check
see one mismatch draw. The check's cell 5 delay at code 145 matched the characterisation's
within 0.19 ps in every run below, while the eight draws and the nominal one put that first
edge anywhere from 338.9 to 350.9 ps at tt. The path
jitter the model adds at each hit is the jitter bench's figure at that corner (1.02, 1.36 and
0.94 ps), and is not drawn again for each sample.

Bins are from ``bash .ci/run`` on a clean clone at commit 1f6ee1a (the trim runs of
``signoff run signoff/turnip.toml``: tt, slow_cold and fast_hot without mismatch, and seeds 1
to 8 at tt). The hand-set codes are 145, 116, 93 and 75, with code5 at 145 throughout. The
table was printed by ``doc/trim_tables.py`` from those run folders.

.. list-table::
   :header-rows: 1

   * - Run
     - Bins, hand-set codes (model, ps)
     - Codes 1 to 4
     - Bins after trim (model, ps)
     - Bins after trim (extracted channel, ps)
     - Model against channel (ps)
     - Cycles
   * - tt
     - 41.8, 43.7, 41.8, 71.3
     - 146, 112, 87, 67
     - 49.9, 49.9, 50.2, 49.8
     - 50.1, 49.8, 49.8, 50.9
     - 0.90
     - 923279
   * - slow_cold
     - 50.3, 48.4, 46.8, 56.9
     - 141, 114, 91, 73
     - 48.3, 49.4, 47.8, 51.5
     - 49.2, 49.1, 46.9, 51.8
     - 0.98
     - 923279
   * - fast_hot
     - 44.2, 43.7, 41.4, 70.3
     - 144, 112, 87, 67
     - 49.7, 50.0, 49.9, 48.6
     - 49.0, 49.6, 50.4, 49.1
     - 0.76
     - 923279
   * - tt seed 1
     - 54.5, 58.3, 25.1, 70.0
     - 138, 114, 95, 68
     - 48.9, 50.1, 49.4, 50.1
     - 49.7, 49.2, 49.3, 50.6
     - 0.78
     - 923827
   * - tt seed 2
     - 41.6, 50.4, 38.9, 73.2
     - 139, 107, 88, 66
     - 49.4, 45.8, 52.5, 48.6
     - 48.5, 46.9, 52.3, 48.3
     - 0.65
     - 923973
   * - tt seed 3
     - 37.6, 62.0, 34.9, 76.2
     - 136, 102, 88, 65
     - 50.1, 48.8, 50.9, 48.9
     - 50.8, 47.6, 50.4, 52.2
     - 2.22
     - 924412
   * - tt seed 4
     - 36.1, 39.9, 25.8, 106.9
     - 139, 102, 78, 53
     - 53.1, 49.0, 51.8, 46.8
     - 54.3, 45.6, 53.7, 48.0
     - 2.45
     - 922875
   * - tt seed 5
     - 50.9, 33.1, 41.9, 72.0
     - 145, 118, 86, 67
     - 47.5, 52.1, 47.8, 50.6
     - 47.5, 52.0, 48.5, 50.9
     - 0.69
     - 925334
   * - tt seed 6
     - 29.2, 49.4, 32.4, 86.2
     - 147, 105, 84, 61
     - 50.3, 51.0, 49.5, 49.1
     - 51.4, 51.7, 48.5, 50.5
     - 1.97
     - 925013
   * - tt seed 7
     - 40.9, 34.9, 66.3, 59.3
     - 142, 108, 81, 71
     - 50.9, 47.3, 50.2, 48.8
     - 52.8, 45.0, 51.6, 48.3
     - 1.77
     - 922888
   * - tt seed 8
     - 28.6, 42.7, 34.0, 79.0
     - 155, 112, 86, 64
     - 48.2, 50.8, 48.4, 49.7
     - 48.3, 50.2, 48.6, 49.7
     - 0.63
     - 924306

The worst calibrated bin is 4.2 ps from 50 ps on the model (seed 2) and 5.0 ps on the
extracted channel (seed 7), against 12 and 18 ps. Model and channel edges agree within
0.98 ps at the three corners (slow_cold), against 3 ps, and within 2.45 ps over the eight
seeds. The fit's largest residual is 0.86 ps, and the chosen codes keep at least 53 codes
from either rail. Seed 6 searched one flip-flop a second time and seed 8 three. Each run
took 238 to 340 CPU s on the 8-core machine beside the other runs.

With the hand-set codes and no mismatch the extracted sweep reads bins of 45, 40, 45 and
70 ps at tt, 50, 50, 45 and 55 ps at slow_cold and 45, 45, 40 and 70 ps at fast_hot, in 5 ps
steps (see Channel performance), close to the model's figures in the table.

A calibration takes 922,875 to 925,334 cycles of 625 MHz at 250 MHz, against 1,048,576.
``make model-seeds`` calibrates 200 draws of the model at each corner, with mismatch drawn from
the spreads of the mismatch section (2 % a DAC unit, the slice delay and flip-flop offset
sigmas) around the fitted sets in ``model/params``. Every one of the 600 draws ended in done,
in at most 984,876 cycles. The longest is a fast_hot draw in which random hits happened to
leave bins 1 to 4 empty for 128 hits in a row during the bias wait, which then ran on to 2^15
hits; it gave no marker and its steps ran at full length. Figures from ``benches/logic/model_seeds.py --samples 200 --jobs 5`` run
at each corner on the parameter sets of ``make model-params`` of commit 3fdc6fb, with the
logic of commit ea698f2 (model figures; the figures do not depend on the number of jobs):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Worst bin's error, 99th percentile (ps)
     - 4.33
     - 4.70
     - 4.40
   * - Worst bin's error, largest of 200 (ps)
     - 4.72
     - 5.99
     - 5.21

Model parameters
----------------

The fitted sets of the three corners are in ``model/params`` (``make model-params`` at commit
3fdc6fb). Cells 1 to 4 fit over codes 36 to 160 and cell 5 over codes 120 to 230, so
cell 5's t0, Q and I0 trade against each other and only its delay over that range is meant.
Offsets are in hit-pin time and hold the hit tree's delay to the flip-flop.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
   * - t0, cells 1 to 4 (ps)
     - 69.2 to 69.5
     - 76.4 to 78.2
     - 41.7 to 42.0
   * - Q, cell 1 (ps uA)
     - 17172
     - 19111
     - 19270
   * - I0, cell 1 (uA)
     - 24.1
     - 28.4
     - 25.7
   * - Bit currents, cell 1, bits 0 to 7 (uA)
     - 0.273, 0.506, 1.01, 2.02, 4.05, 8.08, 16.1, 32.5
     - 0.264, 0.499, 0.999, 2.00, 4.00, 7.98, 15.9, 32.1
     - 0.286, 0.514, 1.03, 2.05, 4.09, 8.18, 16.4, 32.7
   * - Flip-flop offsets 1 to 5 at their reference delays (ps)
     - -49.2, -52.4, -56.9, -61.1, -47.5
     - -79.1, -86.6, -93.2, -100.2, -81.8
     - -36.1, -38.9, -41.8, -44.4, -35.4
   * - Offset slope against delay
     - -0.09 to -0.11
     - -0.17
     - -0.06 to -0.07
   * - Falling edge, cells 1 to 4 and cell 5 (ps)
     - 1006 to 1009, 1207
     - 1142 to 1144, 1349
     - 940 to 943, 1142
   * - Hit to settled therm (ps)
     - 327 to 364
     - 528 to 643
     - 243 to 261
   * - Path jitter (ps rms)
     - 1.02
     - 1.36
     - 0.94

Bit 0 draws more than half of bit 1 because its one cascode is drawn at half width. A planted
fault wires bit 5's switch to the bit 6 line in the schematic and the layout alike. The trim
bench then reads bit 5 at no current and bit 6 at 96 units, the search cannot reach the
currents between, and calibration ended in cal_error with a model bin 61 to 69 ps off at the
three corners (``bash .ci/run`` at commits 4249714, 91e1af7 and 0b47209). A bit 5 drawn at half its
weight was tried first and is not caught: the DC sweep measures it, and calibration at tt
moved cell 1 from code 145 to 161 and ended with bins within 2.6 ps.

Delay cell
----------

Each cell is a current-starved stage whose pull-down mirrors its DAC current with a gain of
3 into a 24 fF ramp node. A detector with an NMOS-threshold trip turns the ramp into the
rising sub-phase, and the falling phase resets it directly. The DAC has a fixed base of 96
units of 0.2 uA and eight binary bits (1 to 128 units), each a cascoded PMOS source with a
PMOS switch. The starving mirror's gate carries a 1 pF MIM capacitor, which filters the DAC
and mirror noise.

The cell bench runs one slice (extracted) behind a phase buffer. Every code starts from its
operating point and its first rising edge on out is timed. Five anchor codes (0, 48, 192,
255 and code 5) are also run until two periods in a row agree within 0.1 ps. Their creep
(the running delay less the first edge) is interpolated over the delay and added, so the
delays below are those of the running state. The supply is stepped by 10 mV on every fourth
code of the calibrated window, and the falling edge is timed at the anchors.

The flip-flop decides where its pair's gates cross, after its two input inverters, and those
take longer on the slower out edge of a low code. The anchors are timed there as well, and
that lag is interpolated in the same way to give each code's decision delay, which is what
the model is fitted to. The rows stay on out. The channel edge bench (``make edges``) steps
the hit 1 ps a period across each edge of the running channel at tt with the hand-set codes.
Each edge is then known to about 0.55 ps. Figures from ``make edges`` at commit cd9482c
(extracted slice, tt, hand-set codes), with cell 1's edge and delay as the common reference.

.. list-table::
   :header-rows: 1

   * - Cell
     - Code
     - Channel edge after the phase pin (ps)
     - Cell bench decision delay less the channel's, spacing from cell 1 (ps)
   * - 1
     - 145
     - 401.4
     - 0
   * - 2
     - 116
     - 444.9
     - 0.01
   * - 3
     - 93
     - 488.2
     - -0.05
   * - 4
     - 75
     - 529.3
     - -0.89
   * - 5 (late phase)
     - 145
     - 602.1
     - 0.66

In the same run the pair's gates of each flip-flop cross 55.7 to 59.5 ps after the hit
that is at its edge (the aperture), 59.5 ps for cell 1 and 55.7 ps for cell 5 at the same
code, a spread of 3.8 ps over the five flip-flops. The cell bench does not see it, and the
model will take it as each flip-flop's own offset.


Figures from ``signoff run signoff/turnip.toml`` at commit cd9482c (extracted slice), run on
the 8-core development machine beside other runs, which inflates the CPU seconds.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Span above the minimum (ps, at least 160)
     - 512.1
     - 537.4
     - 529.8
   * - Largest step within 160 ps of the minimum (ps, at most 6)
     - 1.93
     - 2.05
     - 2.00
   * - Largest step within 260 ps of the minimum (ps)
     - 3.18
     - 3.08
     - 3.20
   * - Supply slope over the 260 ps window (ps/mV, at most 0.4)
     - 0.175
     - 0.273
     - 0.282
   * - D(code5) above the minimum (ps, design 50)
     - 91.3
     - 83.5
     - 95.1
   * - Falling edge shift over the anchor codes (ps)
     - 34.9
     - 46.7
     - 30.8
   * - Largest anchor creep (ps)
     - 43.2
     - 45.6
     - 42.9
   * - Anchor edge still moving (ps)
     - 0.10
     - 0.10
     - 0.09
   * - CPU s
     - 647.9
     - 651.0
     - 564.0

.. image:: cell_delay.png

The slice bench (``signoff/slice.toml``) runs the extracted slice alone for sixteen phase
periods at codes 0 and 255, and one edge on each side of six DAC carries in the calibrated
window.

Figures from ``signoff run signoff/slice.toml`` at commit cd9482c (extracted), run beside
other runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Delay at code 0 (ps)
     - 772.7
     - 825.6
     - 783.2
   * - Delay at code 255 (ps)
     - 261.2
     - 288.5
     - 254.3
   * - Span (ps, at least 160)
     - 511.5
     - 537.1
     - 528.9
   * - Largest step across six carries (ps, at most 6)
     - 2.07
     - 2.18
     - 2.15
   * - Last edge still moving (ps)
     - 0.27
     - 0.17
     - 0.27
   * - CPU s
     - 61.8
     - 61.1
     - 60.7

Jitter
------

The jitter of the cell 4 path is an estimate from .noise over edge slew. ngspice has no
periodic noise analysis, so each stage is held in the state it is in during its edge: plain
inverters with the input held where the output is at mid-swing, and the starved stage with the
phase high and the ramp node held at the detector's trip, its noise current weighted by the
ramp window and divided by the ramp current. The path runs through the phase buffer, the
starved ramp, the detector, the complement, both input inverters of the flip-flop on each
side, and the pair. Cell 4 is set to the code that puts it at the top of its 260 ps
calibrated window at each corner, which bounds every calibrated code. The DAC and mirror noise
on the starving mirror's gate moves both the ramp and the detector, so that shared part is
added linearly and the rest as a root sum of squares. Noise counts from 1 kHz to 10 GHz.

Figures from ``signoff run signoff/turnip.toml`` at commit cd9482c (extracted slice), in
ps rms.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Cell 4 code (top of the window)
     - 49
     - 51
     - 54
   * - Phase buffer, first inverter
     - 0.039
     - 0.055
     - 0.034
   * - Phase buffer, second inverter
     - 0.032
     - 0.048
     - 0.025
   * - Starved ramp
     - 0.611
     - 0.546
     - 0.647
   * - of which the mirror gate's share
     - 0.314
     - 0.267
     - 0.332
   * - Detector (out)
     - 0.581
     - 0.962
     - 0.478
   * - of which the mirror gate's share
     - 0.138
     - 0.264
     - 0.080
   * - Complement (outb)
     - 0.213
     - 0.264
     - 0.203
   * - Flop, out side, first inverter
     - 0.341
     - 0.469
     - 0.290
   * - Flop, out side, second inverter
     - 0.171
     - 0.248
     - 0.132
   * - Flop, outb side, first inverter
     - 0.186
     - 0.263
     - 0.158
   * - Flop, outb side, second inverter
     - 0.144
     - 0.229
     - 0.110
   * - Pair
     - 0.018
     - 0.031
     - 0.021
   * - Path (limit 1.5)
     - 1.023
     - 1.358
     - 0.939
   * - CPU s
     - 98.6
     - 113.6
     - 70.2

Sense flip-flop
---------------

The flip-flop was run with the slice's own edges (``signoff sim benches/blocks.toml
flop_slice --corner slow_cold``, schematic slice, out pulled up by the DAC copy), at the two
ends of the calibrated window. The run was made on an uncommitted tree between commits
b37d054 and 95ef185, before the slice was drawn and before the layout fix of the load bias.

.. list-table::
   :header-rows: 1

   * - Figure at slow_cold
     - Code 161 (50 ps above the minimum)
     - Code 29 (260 ps above)
     - Budget
   * - out slew (V/ns)
     - 5.71
     - 3.55
     -
   * - Offset after the out and outb crossing (ps)
     - 64.8
     - 76.2
     -
   * - Regeneration time constant (ps)
     - 99.9
     - 123.5
     -
   * - Window of hit distances with therm not within 10 % of a rail 600 ps after the hit (ps)
     - 0.7 or less
     - 1.0 or less
     - 1
   * - Clock to full rail, hit 10 ps from the decision point (ps)
     - 278.9
     - 290.8
     - 250
   * - Kickback on the cell edge (ps)
     - 0.15
     - 0.002
     - 1

Calibration and measurement count hits inside the window, which is at most 1 ps wide. The
offset moves by about 11 ps over the calibrated window, because the out edge slows at low
codes. Calibration absorbs it, but the model needs an offset for each code.

With sharp input edges (``flop`` bench) the flip-flop reaches the rail 225.7 ps after the clock
at slow_cold and precharges in 246.8 ps.

Operating points
----------------

Vds - Vdsat in mV, with the DAC at code 255 and the ramp held at the detector's trip (``op``
bench, schematic). The run was made on an uncommitted tree between commits b37d054 and 95ef185, before the slice was drawn. The switches work in triode by design.

.. list-table::
   :header-rows: 1

   * - Device
     - tt
     - slow_cold
     - fast_hot
   * - DAC source
     - 118
     - 103
     - 140
   * - DAC cascode
     - 256
     - 111
     - 356
   * - DAC switch
     - -113
     - -76
     - -181
   * - Mirror diode
     - 268
     - 329
     - 178
   * - Starving device
     - 186
     - 73
     - 204
   * - Reference source
     - 117
     - 103
     - 127
   * - Reference cascode
     - 67
     - 112
     - -86

The reference cascode is in triode at fast_hot, where 0.2 uA units leave 0.36 V across the
reference stack. The unit current moves by under 1 %. At the crossing of ss, 1.08 V and
100 C the DAC cascode keeps only 34 mV (see the crossed-corner note).

Mismatch
--------

Figures from ``make mismatch`` (fixed seeds, samples 1 to N, schematic), made on an
uncommitted tree between commits b37d054 and 69abd77.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
   * - DAC DNL sigma at the carries into 2, 4, 8, 16, 32, 64, 128 (LSB, 32 samples)
     - 0.03, 0.05, 0.07, 0.12, 0.15, 0.22, 0.28
     - 0.03, 0.05, 0.08, 0.13, 0.16, 0.23, 0.29
   * - Worst step at 3 sigma (LSB)
     - 0.84, into code 128
     - 0.89, into code 128
   * - Non-monotonic samples
     - 0 of 32
     - 0 of 32
   * - Slice delay sigma at codes 48, 96, 160, 255 (ps, 16 samples)
     - 9.4, 6.8, 5.1, 3.7
     - 13.1, 9.5, 6.8, 3.7
   * - Flop offset sigma with the slice's edges, bottom and top of the window (ps, 12 samples)
     - 3.32, 1.51
     - 2.07, 2.35

Every DAC stays monotonic, with at least 0.30 LSB in its smallest step in any sample. Cell 1
keeps about 50 ps below cell 5 for offsets, so the flop's offset spread (under 10 ps at
3 sigma) fits the range reserve.

Layout
------

The slice is 28.0 by 150.2 um. From the bottom it holds the flip-flop, the delay cell and the
DAC: bit inverters and switches, cascodes, and the source array. The source units are drawn
two to a finger, with two bits interdigitated in each row (a b a) between dummies, each bit's
rows spread over the array height. The starving mirror's diode and starving device share one
diffusion, the flip-flop is mirrored about its pair, and the two MIM capacitors lie over the
DAC cascodes and the flip-flop. Every port is labelled on Metal3 in the top cell.
``make layout`` draws it with Magic from the kit's device generators in ``layout/``, and
``make layout-png`` makes the picture.

.. image:: slice_layout.png

Bias start-up
-------------

With ibias switched on at t = 0 and the channel idle at slow_cold, vbp stayed within 1 mV of
its final value after 2.29 us and vbc after 2.83 us (``make bias-settle`` at commit
5edfe1d). That was the first channel, with a 0.5 uA DAC unit and a 40-unit reference, and
the run has not been repeated with the present mirror. Start of calibration must follow
ibias by at least 3 us. The calibration logic also waits 2^13 hits after start.

Open items
----------

Every row not met and every part not built is listed in ``signoff/pending``. The ones that
bear on this datasheet:

- Channel power is over the 2 mW limit at tt with the drawn slice, after three attempts.
- The flip-flop's offset sigma and its clock to rail with the slice's edges are over budget.
- The hit tree's leaf edge is over its 30 ps budget at slow_cold with the drawn slice.
- At the crossing of ss, 1.08 V and 100 C the DAC's compliance and the hit tree's leaf edge
  miss the plan's margins.
- On the drawn slice the code-0 edge comes 826 ps after the phase pin at slow_cold, past
  the phase's fall at 800 ps, and in the running state the flip-flop does not decide on
  code 0 at slow_cold or fast_hot. Code 0 lies outside the calibrated window.
- A hit locked to 625 MHz by 40/41, with a phase of its comb 0.65 ps from the early cells'
  falling edge, ended in done with a bin 18.5 ps off at tt (see Hit requirements).
- The flow cost 597 CPU s in CI at commit 1f6ee1a, with the passage markers and the lock
  detector in the logic, and 322 s at commit 4eb72cf, over the 300 s aimed at. The trim
  runs cost 238 to 340 s in the run at 1f6ee1a, against 478 to 651 s for the same decks
  at commit 0b47209 and 400 s aimed at (see the run cost note).
