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
The calibration logic and its model are not built yet, so the codes are set by hand.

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
     - fixed 8-bit code of the fifth cell, from pins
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

For calibration the hit phases must cover the 1.6 ns period evenly. Within each search step
of 2^15 hits, no gap between adjacent hit phases (folded into one period) may exceed 1 ps.
Random hits meet this. A clock related to 625 MHz by a small ratio does not: a 320 MHz hit
from the same reference lands on only 64 phases, 25 ps apart.

Channel performance
-------------------

The channel sweep runs the whole channel with the hand-set codes (145, 116, 93, 75 and 145)
while the hit slides 5 ps a cycle across a window that holds the five edges with 50 ps to
spare. Bins are counted per cell (hits with that cell's bit set and therm4 clear), so they
are quantised to the 5 ps step. therm is captured by kit flip-flops on the falling edge of
hit_clk, as the calibration logic will capture it.

Figures from ``signoff sim signoff/turnip.toml sweep`` at commit 1cd9db8 (tt and slow_cold)
and from ``signoff run signoff/turnip.toml`` at commit cd9482c (fast_hot, whose window did not
move since), extracted slice.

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
     - 45.0
     - 50.0
     - 45.0
   * - Bin 2 (ps)
     - 40.0
     - 50.0
     - 45.0
   * - Bin 3 (ps)
     - 45.0
     - 45.0
     - 40.0
   * - Bin 4 (ps)
     - 70.0
     - 55.0
     - 70.0
   * - Power, a hit every cycle (mW, limit 2 at tt)
     - 2.21
     - 1.74
     - 2.83
   * - Latest therm crossing after the hit pin (ps)
     - 503.6
     - 891.5
     - 333.5
   * - CPU s
     - 925.2
     - 839.3
     - 1090.8

.. image:: sweep_codes_tt.png

The hand-set codes are one group for the three corners. The drawn slice spreads bins 1 to 3
about 1.1 times wider at slow_cold than at fast_hot, while edges 1 and 5 stay 200 ps apart,
so the codes give bins of 40 to 50 ps and a last bin of 55 to 70 ps. Calibration is what
brings every bin to 50 ps.

Power by block
--------------

The power bench (``make power``) runs the channel with a supply for each block, a hit every
cycle about 100 ps after edge 1, and averages eight periods after eight from the operating
point. It also gives the slowest 20 to 80 % edge of the phase nets at the cells and of the
hit tree's leaves, against which the buffers and the tree are sized.

Figures from ``make power`` (``signoff sim benches/power.toml power``) at commit cd9482c
(extracted slice), in mW.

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
     - 0.291
     - 0.227
     - 0.374
   * - Slices 1 to 5, each
     - 0.288 to 0.328
     - 0.227 to 0.241
     - 0.374 to 0.388
   * - Total
     - 2.243
     - 1.743
     - 2.825
   * - Slowest phase-net edge (ps, budget 40 at slow_cold)
     - 25.9
     - 35.9
     - 21.3
   * - Slowest leaf edge (ps, budget 30 at slow_cold)
     - 25.1
     - 34.6
     - 20.2

The total differs from the sweep's figure because the hit stays at one place. Over half of
what the phase buffers and the hit tree switch is their own drains and gates, and both are at
or over their edge budgets, so the power row is open (see Open items).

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
- The calibration logic and its model are not built.
