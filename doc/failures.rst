Design failures
===============

Each note gives what failed, why, and what changed. Figures without a commit are from
``signoff sim`` runs of intermediate, uncommitted versions of the schematic at the corner
named, made while designing. The figures of the committed design are in the datasheet.

Delay cell
----------

Switch below the starving device
   With the phase switch under the starving NMOS, the large device's channel formed anew on
   every edge. Its charge, about as large as the ramp charge, pushed the ramp node 130 mV
   above vdd and pulled the mirror gate down by 40 to 60 mV. The switch now sits above the
   starving device, whose channel stays formed between edges.

Inverter on the ramp and the supply slope
   An inverter or NOR gate reading the ramp trips near vdd - |Vtp|. With about 300 ps of
   unstarved delay at slow_cold this gave a supply slope of -0.8 to -0.9 ps/mV, past the
   0.4 ps/mV limit. A detector whose trip is set by an NMOS threshold, a wider switch, a
   96-unit DAC base and a 115 fF ramp capacitor brought slow_cold to -0.377 ps/mV, but the
   positive slope this adds reached +0.422 ps/mV at the top of the window at fast_hot. A small
   PMOS beside the detector's load, gated by the ramp, conducts well above the NMOS trip at
   fast_hot only, so the trip there partly follows vdd. The slope is now 0.28 to 0.30 ps/mV
   at the three corners.

Detector load current in the dummy cells
   A detector pulled up by a fixed current drew about 170 uA through the whole high phase,
   about 0.3 mW, even in the three dummy cells on the late phase net. The load current is
   now copied from the cell's own DAC current, so a cell with iin tied low draws none.

Keeper on the detector output
   With a keeper on out, the jitter bench held the detector at its trip inside a positive
   feedback loop, and the detector's figure grew as the code fell (13.7 ps at fast_hot with
   code4 at 48). The first cut's detector figures of 1.4 to 1.7 ps were inflated the same way.
   The lift device holds out at the rail after the trip, so the keeper was removed. The
   detector then gives about 0.6 to 0.9 ps at every code.

Split detector
   A detector on a small internal node followed by two inverters was tried twice, to sharpen
   out. At slow_cold the internal node rose over about 0.3 V of the ramp and the inverters
   were slow and supply sensitive, so the slope reached -0.67 and then -0.59 ps/mV. It was
   dropped.

Mirror gain and switch width
   A mirror gain of 2 with a 4 um switch gave -0.396 ps/mV at slow_cold, because the switch
   drops too much at low supply. The cell now uses a gain of 1.5 with a 6 um switch and a
   48 fF ramp capacitor, to cut the ramp's charging power. That is below the gain of 2 to 4
   in the TURNIP channel architecture (Blocks and budgets). The starved stage still adds
   only 0.38 to 0.43 ps of jitter.

Delay cell power
   A cell draws 140 uW at code 108 at tt (five cells about 0.70 mW), over the 0.45 mW for
   five in the TURNIP channel architecture (Power). The ramp recharge takes 50 uA of its
   116 uA and the detector load 35 uA. Three passes cut it from 174 uW. The channel total is
   judged by the power row.

Cell bench against the running channel
   The cell bench times one edge from the operating point, and the hand-set codes were first
   chosen from it (50.4, 100.2 and 150.2 ps above cell 1 at tt). In the channel the starving
   mirror's gate is kicked on every edge. Its average stays at the operating point, but over
   a few cycles its level during the ramp falls by about 6 mV at code 48, so cells at low
   codes run later. Over seven cycles the edges drifted from 50.7, 100.8 and
   150.8 ps to 55.4, 110.4 and 166.6 ps above cell 1 (tt, an eight-cycle channel run made
   from the sweep deck at commit d59e4f2). The flip-flops add to this, because a cell at a
   lower code gives a slower output edge. The sweep then read bins of 60, 60, 60 and 20 ps at
   tt (``signoff run`` at commit d59e4f2). The hand-set codes were moved for the running
   channel (see the datasheet), and the cell bench is still to be made periodic.

Mirror gain of 3 and the mirror capacitor
   For power the starving mirror went to a gain of 3 (a 5/1 um diode against the 15/1 um
   starving device) with a 0.2 uA DAC unit. Without the 1 pF MIM on the mirror gate the
   node settled within a period, but the DAC and mirror noise on it was no longer filtered
   and the jitter bench read 1.64 ps at slow_cold (schematic, run ``jitter_sc`` of the
   power work). With the 1 pF back it read 1.38 ps, and the periodic creep of the gate came
   back with it.

Load-bias creep
   The detector's load copy first ran its bias branch at a sixteenth of the load current.
   Its gate node is kicked on every edge like the mirror gate, and the code-0 delay crept by
   83 ps over ten periods without settling. At a quarter of the load current it settles in
   about five periods, for about 0.1 mW. A 0.25 um load copy instead raised the detector's
   jitter from 0.71 to 0.92 ps at tt and was dropped.

Stepped codes in one transient
   A cell bench that changed the code every period read code 127 at 151 ps against about
   288 ps. Switching a bit disturbs vbp, which recovers over tens of nanoseconds. Every code
   now starts from its own operating point.

Supply stepped inside the transient
   One period after a 10 mV supply step the delays read 7 to 10 ps off. The stepped supply
   gets its own operating point.

Dummy cells on the late net
   With iin tied low, a dummy cell's switch source floated and its input took 1.5 fF less
   than a running cell at slow_cold. A dummy whose switch drained a node of its own took
   3.7 fF more and slowed the late net's edge to 40 ps. The load block ``cell_load`` has the
   cell's input gates with their channels tied to the rails. It takes 13.7 fF against a
   running cell's 13.1 fF, and the late net's crossings at the cells sit 0.62 to 0.72 ps
   after the early net's at the three corners.

Code-dependent flip-flop offset in the sweep
   With codes 145, 99, 68, 46 and 145 taken from the cell delays, the sweep read bins of 55,
   55, 55 and 35 ps at tt. A cell at a low code gives a slower output edge, and the
   flip-flop then decides later. The hand-set codes were moved for the running channel.

Detector noise on the drawn slice
   The jitter bench read 2.30 ps at tt and 3.70 ps at slow_cold on the extracted slice,
   against 1.04 ps at tt on the schematic (``signoff sim signoff/turnip.toml jitter`` at
   commit b4cce0b). The detector's output noise in the held-trip state had a tenfold peak
   near 90 MHz. outb's Metal3 trunk ran beside load_bias's for 8.2 um (2.03 fF), which closed
   a loop from out through the complement, load_bias and the load copy back to out while both
   inverters were held at their trips. A running edge passes the complement's gain region in
   about 30 ps, far too short for a 90 MHz resonance, so the peak belongs to the held state,
   but the coupling is real and kicked a bias node on every edge. The load copy's diode now
   sits beside its mirror and bias trunks keep signal trunks two slots away. The coupling is
   0.02 fF and the path reads 1.16, 1.61 and 1.04 ps at tt, slow_cold and fast_hot. Spacing
   the trunks without moving the devices left 0.74 fF through neighbouring Metal2 tracks
   and 1.75 ps at slow_cold. The delay at code 255 rose by 6 to 8 ps with the longer out wire.

Slow detector edge at slow_cold
   After that repair the path still read 1.61 ps at slow_cold against 1.5 ps. Split by
   device, about half of the detector's held-trip noise came from the load copy's bias
   branch, which the 1:4 mirror multiplies into the load current, and most of the rest from
   xdet_ramp, while out's slow edge (2.9 V/ns) also slowed the flip-flop's first inverter.
   xdet_ramp went from 3 to 6 um for a sharper trip, and the ramp MIM from 34 to 24 fF to
   keep the delays against its lower trip. The NMOS row from xdet_ramp on now sits under the
   enable device, which cut out's wire from 8.7 to 5.5 fF and inn_b's from 11.2 to 7.2 fF,
   and the trunks of out, outb, inp_b and inn_b keep a free slot from every other trunk. The
   path then read 1.02, 1.36 and 0.94 ps at tt, slow_cold and fast_hot
   (``signoff sim signoff/turnip.toml jitter`` on the tree committed as cd9482c). Tried and
   dropped on the way:

   - A complement of half the width read 1.72 ps at slow_cold. The held detector lost the
     complement's Miller filtering while out's slew barely rose.
   - A 0.3 or 1 pF capacitor on load_bias cut the detector to 1.14 or 1.05 ps but put code
     55 at slow_cold 71 or 89 ps later, because the detector relies on load_bias being
     kicked on each edge.
   - The smaller MIM alone moved the window top to code 32 and read 1.64 ps, and the wider
     xdet_ramp alone read 1.43 ps but put the code-0 first edge at slow_cold at 949 ps.
   - xbias_n at 1 um length (2.5/1) read 1.29 ps but nearly doubled the load current, and
     at 1.5/1 it gave 23 % less load current at fast_hot, which changes the corner balance.
   - The first row shift left the ramp trunk midway, which raised the ramp wire from 6.9 to
     12.8 fF and its coupling to load_bias tenfold. The trunk now sits by the switch.

Hold resistance in the jitter bench
   With the new slice at slow_cold, the 1 mOhm holds left the first stage's operating point
   unsolvable (timestep too small on the early net). They are now 1 Ohm, which moves the
   schematic's slow_cold path figure from 1.38353 to 1.38366 ps.

Cell bench cost in the periodic state
   Timing the third edge of every code cost about 1200 CPU s a corner and still read 2 to 7
   ps early at tt. Every code now times its first edge, and nine anchor codes run into the
   periodic state; their creep is interpolated in delay and added. Seventeen periods were
   first taken, because code 0 still moved 0.40 ps a period at the twelfth period at tt on
   the schematic and fell under 0.2 ps only from the fifteenth. On the drawn slice at
   fast_hot code 0 still moved 0.24 ps in the seventeenth period (``bash .ci/run`` on a
   clean clone at commit 53bdefe), so the anchors now run 20 periods. With 17 periods the
   bench cost 720 CPU s a corner on the schematic and 780 to 890 s on the extracted slice,
   over the 250 s that was aimed at. The operating point costs 0.58 s a code and the 1.1 ns
   transient 1.15 s.

   The first-edge runs now stop just past each code's edge on out, the supply is stepped
   only on the codes of the calibrated window, and five anchors run only until their last
   two periods agree within 0.1 ps (6 to 21 periods). That took the bench to 544, 569 and
   417 CPU s at tt, slow_cold and fast_hot. The 256 operating points still take about 200 s
   a corner at tt. Nodesets cut an operating point to about 0.1 s at tt but failed at
   code 37 and at every code at slow_cold, and KLU and a larger gminfactor gained nothing on
   one slice. Four slices on the early net at four codes saved about 14 % and were not
   built.

Cell bench against the flip-flop's decision
   With the cell bench in the running state its spacings at the channel's codes still sat
   5.0, 9.2 and 11.8 ps short of the channel's edges for cells 2 to 4, because the
   flip-flop's two input inverters take 194 to 240 ps after out crosses, longer on the slower
   out edge of a low code. The anchors are now also timed where the pair's gates cross
   (sense_p against sense_n), and that lag is interpolated over delay like the creep. The
   channel edge bench (``make edges``) steps the hit 1 ps a period across each edge of the
   running channel, and there the two agree within 0.89 ps at tt (``make edges`` at
   commit cd9482c). An anchor first ran code
   115 instead of 116, because a parameter passed through ``.csparam`` came back as
   115.99999999999999 and was truncated. Anchor codes are now rounded.

Edge bench on the extracted slice
   The first channel edge bench probed the pair's gates by their schematic names inside the
   channel, which signoff does not rename for the extracted slice there, and a 1144 CPU s run
   gave nothing. The deck now uses the extracted names, so it runs on the extracted slice
   only. The second run's windows of 5 ps around the old sweep's edges missed every edge,
   because a new extraction had moved them 6 to 16 ps earlier. The expected places are now
   set from the channel's own crossings, and the post names any edge its hits do not bracket.

Bias mirror
-----------

Floating reference
   The first mirror left ibias and vbp on unconnected nets, and the operating point came out
   at -6.5 V. The reference branch now closes the loop through the pin.

Sense flip-flop
---------------

Kickback on the cell edge
   With the input pair driven straight from the delay cell, the pair's gate-drain coupling
   moved the cell's crossing by 4 to 9 ps. One input inverter still left 2 ps. Two inverters
   on each input bring it under 0.3 ps.

Stalled regeneration
   When the inputs crossed just after the clock edge, the side that led at first was cut off
   and the latch sat half way (0.6 V and 0.8 V) for over 400 ps. A bridge device between the
   pair drains, gate tied high, keeps a path to the tail on both sides and equalises the
   drains during precharge.

NAND SR latch too slow
   Full rail took 294 ps at slow_cold, over the 250 ps budget, because the falling output
   passes two NAND stages. A one-stage output latch, with each output pulled up from its own
   latch node and pulled down from the other side, takes 190 to 216 ps.

Slow precharge
   Without drain precharge and with 0.8 um precharge devices, precharge took 412 ps at
   slow_cold, against 640 ps of low time at a 60 % high hit but with little margin for the
   output latch. 1.2 um devices take 246 ps.

Offset sigma
   The timing offset sigma is 2.27 ps at slow_cold over 12 mismatch samples, over the
   2 ps budget (1.35 ps at tt). The kit's mismatch model draws width and length offsets that
   do not shrink with area, so the spread follows the 67 ps from input pin to decision more
   than the pair area. A larger latch (2.69 ps), larger input buffers (2.60 ps) and larger
   drivers (2.90 ps) made it worse. One input inverter gave 1.63 ps but let kickback rise to
   1.57 ps. Not met yet.

Slow decision near an edge
   In the channel sweep, a hit arriving a few picoseconds before a sub-phase edge left a
   therm bit changing 849 ps after the hit pin at tt (``signoff run`` at commit 5edfe1d) and
   1155 ps at slow_cold (at commit d59e4f2), after the hit had fallen. With the hit high for
   40 % of its period it was 988 ps at slow_cold (``make sweep-duty`` at commit d59e4f2).
   The inputs cross while the latch evaluates, and the drain bridge lets it resolve late
   instead of stalling. A falling-edge capture can then read an unsettled bit. With a
   stronger output keeper, the window of hit distances within which therm is not within
   10 % of a rail 600 ps after the hit is at most 0.7 ps at code 161 and 1.0 ps at code 29
   at slow_cold, with the slice's own edges (``flop_slice`` bench, see the next note).

Precharge sets therm
   After a hit close to an edge, the latch nodes rising during precharge carried the
   latch's lean into q: with the first keeper (0.3/0.2 um), a therm at 0.095 V, 0.3 ps from
   the edge, was pulled to 0.96 V during precharge at slow_cold. A 0.8/0.13 um keeper holds
   q through precharge outside a window of at most 1 ps. A pull-down-only, clock-gated output
   latch left q at mid-rail over 0.3 ps either side and took 274 ps to the rail, and was
   dropped. Cutting the output drivers before precharge starts would close the window, and
   is not built.

Regeneration at slow_cold
   A hit within about 0.3 ps of the decision point leaves the latch balanced for the whole
   high time at slow_cold, with a regeneration time constant of 100 to 125 ps. Both latch
   nodes then sit near 0.5 V, where the NMOS and PMOS are at threshold at 1.08 V. Doubling
   the latch widths gave 125 ps against 130 to 170 ps, too little for its offset cost.

Clock to rail with the slice's edges
   With the slice's own edges (out pulled up by the DAC copy, 3.5 to 5.7 V/ns at slow_cold),
   a hit 10 ps from the decision point reaches full rail 279 to 291 ps after the clock, over
   the 250 ps budget. The sharp-edged flop bench reads 226 ps. Not met.

Pair noise with a free latch
   ``.noise`` with the clock high and the latch free read 12.7 ps for the pair, because the
   latch has almost no gain at that point. The pair is estimated with both latch nodes held
   at the rail.

Hit tree
--------

Slow leaf edges
   The leaves first had 43 ps edges at slow_cold, against 30 ps, with the five flip-flop
   clocks as the main load. The flip-flop tail went from 8 um to 3 um, the equal-length
   branches became a spine (saving about 20 fF, with 0.16 ps of RC skew between leaves) and
   the driver was resized. The edge is now 28.0 ps.

Leaf edges with the drawn slice
   The hit tree bench loads the leaves with schematic flip-flops. In the channel with the
   extracted slice each leaf also carries the slice's own clock wire (about 9 fF), and the
   slowest leaf edge is 34.6 ps (20 to 80 %) at slow_cold, against 30 ps, and 25.1 ps at tt
   (``make power`` at commit cd9482c). The driver's own drains and gates are over half of
   what it switches, so a larger driver gains little: both stages a quarter wider gave
   32.1 ps for 0.04 mW more (the power bench on a copy of the tree, commit 395377c). The tree
   is left as it is, because the power row is already over its limit, and the leaf edge is
   listed in ``signoff/pending``. The phase nets' edges in the same run are 35.9 ps at
   slow_cold, inside their 40 ps.

Slice layout
------------

No code-0 edge on the first drawing
   The first drawing followed the delay cell of the first channel while the bias mirror had
   already lowered the DAC unit current, so the ramp never reached the trip. It was redrawn
   to the current netlist.

Wiring on the ramp and out nodes
   The drawn ramp node had 18.4 fF of wiring and out 33.8 fF, 6.2 fF of it from the b4 port
   trunk running beside out to the slice edge. The code-0 ramp then outlasted the 800 ps
   half period. Port trunks now stop inside the slice, the ramp and detector devices are
   stacked, and the flip-flop's first inverters sit in the delay-cell rows. Ramp and out then
   carry 6.5 and 7.0 fF.

Metal1 area on narrow devices
   Contact strips on 0.3 um devices were 0.26 by 0.30 um, under the 0.09 um2 minimum
   (M1.d, 11 places). Strips are at least 0.4 um long.

Magic exits 0 on a script error
   ``make layout`` could pass with a broken script, because Magic exits with status 0 after
   a Tcl error. The script catches errors and exits 1.

Signoff row on the schematic
   Listing the bench's fixtures (phase buffer, bias mirror, load cells) as cells without a
   layout made the slice row count as met on the schematic. The slice bench now reads them by
   ``.include``.

Channel
-------

Power over the limit
   The channel draws 2.26 mW at tt with a hit every cycle (``signoff run`` at commit
   d59e4f2) and 2.29 mW with the codes moved for the running channel (at commit 5edfe1d),
   over the 2 mW limit. Five times one cell's current in the slice
   bench puts the delay cells at about 0.70 mW, and the DAC currents at these codes put the
   mirror with five DACs at about 0.62 mW. The phase buffers, hit tree and flip-flops take
   the rest. The DAC unit current went from 0.5 to 0.2 uA through the bias mirror's ratio
   (100 reference units for the same 20 uA), the starving mirror's gain from 1.5 to 3, and
   the ramp capacitor from 48 to 34 fF. The sweep then read 1.82 mW at tt (schematic, codes
   145, 103, 73, 52 and 145, run ``sweep_tt_final`` of the power work, uncommitted tree
   after commit b37d054), under the limit but above the 1.6 mW that was aimed at.

   With the slice drawn and extracted the channel drew 2.27 mW at tt (``bash .ci/run`` at
   commit 7845ace), the second attempt. The power bench (``make power``) splits it by block
   on the channel's own supplies. At commit cd9482c, after the third attempt (the detector's
   trip and out's wire for jitter, with the ramp capacitor from 34 to 24 fF), it reads
   2.24 mW at tt with the hit at one place (the sweep reads 2.21 mW at commit 1cd9db8):
   the two phase buffers 0.37 mW, the hit tree 0.29 mW, the late net's
   dummies and the bias mirror 0.07 mW, and the five slices 0.29 to 0.33 mW each. The
   buffers and the tree are sized for their edges (phase nets 35.9 ps at slow_cold against
   40 ps, leaves 34.6 ps against 30 ps), and over half of what each switches is its own
   drains and gates, so they cannot shrink. The plan's 0.12 mW for the buffers is below
   what their load alone takes (about 76 fF a net, 0.07 mW at tt). The slices would have to
   give up 0.25 mW, a sixth of their power, and what they spend it on is held by other
   rows. The ramp charge and the detector's load current set the jitter, now 1.36 ps at
   slow_cold against 1.5 ps, the DAC's base current already leaves the code-0 edge past the
   phase's fall at slow_cold, and the flip-flop is over its offset and clock-to-rail
   budgets. The row stays listed with its figure after three attempts.

Calibration logic
-----------------

Functions the flow could not read
   The first ``turnip_cal`` used integer arguments and functions with return statements,
   which Yosys reads through slang but the stock flow's ``read_verilog -sv`` rejects. The
   logic is now written in the subset that Yosys' own parser, slang, Verilator and Icarus
   all accept.

Setup at the slow corner
   A flip-flop's clock to output and setup take about 0.5 ns at the flow's slow corner, and
   a gate with its load about 0.25 ns. The first logic missed setup by 0.99 ns through 8-bit
   code adders, 17-bit subtractions in the final check and a combinational rail check, and
   its reset tree missed recovery by 0.26 ns. Counters of 4-bit segments joined by
   registered carries, two-stage comparisons with constants, separate up and down counters
   for each bin and for its change between half steps, candidate codes summed two bits a
   stage, a reset on the control flip-flops only and registered bin verdicts close it with
   42 ps to spare (``make flow`` runs of intermediate versions: -0.989, -0.149, -0.0013 and
   +0.039 ns).

False cal_error
   A check of each half step's bins against 10 ps set cal_error on 1 of 200 model seeds at
   tt and at slow_cold. The final check now takes the whole last step's bins against 12 ps,
   and each bin's change between the halves against 12 ps, which still catches a hit 100
   ppm off 625 MHz. No false cal_error was seen in 600 seeds.

Therm hold at 60 % high time
   The falling-edge capture of therm sits behind the logic's own clock tree, 0.85 to 0.89 ns
   at the slow corner, so at 60 % high time it samples after the next hit. With a minimum
   therm delay of zero the flow reported -0.068 ns of hold slack. The minimum is now 75 ps
   (the earliest therm change at ff, 1.32 V and 100 C, 85 ps after the leaf clock, less
   10 ps of leaf skew), hold is repaired in its own call after the tree, and delay cells are
   kept out of that repair, because one of 0.63 ns broke setup at 40 % high time.

Detailed routing cost
   With eight threads detailed routing took 778 CPU s and left 179 Metal2 violations after
   its first pass. One thread, two sites of padding in global and one in detailed
   placement, and a Metal2 adjustment of 0.8 bring the whole flow to 390 to 490 CPU s. That
   is over the 300 s aimed at, and more padding, a larger core and more threads did not help.

Periodic hit near a simple fraction
   A periodic hit a few tens to a few hundred ppm off 625 MHz, or off 312.5 or 416.7 MHz,
   ended in done with a bin 12.5 to 17.6 ps from 50 ps. Over periodic hits every 5 ppm out
   to 300 ppm from seven simple fractions of 625 MHz (``benches/logic/hit_sweep.py`` of commit
   58fdf24 on the turnip_cal of commit 3f5ed78), 5 of 1,440 clocks did so at tt, 2 at
   slow_cold and 3 at fast_hot, and 283 to 293 a corner ended in cal_error. Such a hit sweeps
   the period only two to six
   times in a step of 2^15 hits, so part of the period is counted once more than the rest,
   and where both half steps are biased alike the final check passes. The 1 ps gap rule did
   not see it, because every gap was under 0.1 ps. Steps now end on passage markers, and
   counts are taken against the hits counted.

Markers at the edge a hit leaves
   The first markers took a hit in bin 1 after 128 hits outside bins 1 to 4. A hit that
   drifts down enters through bin 4 and leaves through bin 1, so 312.5 MHz plus 65 ppm gave
   no marker and ended in cal_error. Telling entry from exit by the bin of the last hit
   inside failed in the first steps, where codes 1 to 4 are equal and bins 1 to 3 empty. A
   marker is now any first hit inside after an absence of more than 1/16 of the time since
   the last marker, which the jitter at the edge a hit leaves does not reach.

Passage time across wide bins
   In the search's second and third steps the wide bins held a hit near 291.7 MHz inside
   throughout. The time since the last marker grew past any later absence, no marker was
   taken again, and the hit ended in cal_error from 5 to 75 ppm off 291.7 MHz. That time now
   starts again with a step that follows one without the absence.

First step without a reference
   At 625 MHz plus 100 ppm a passage takes 10,000 hits, and none started within the bias
   wait of 2^13 hits. The first step was not aligned, its move of 64 took cell 1 the wrong
   way, and the search could not reach code 146 again (cal_error with bin 1 at 33.6 ps). The
   bias wait now holds for markers when it has seen the marker's absence.

Reference across a code change
   The first aligned steps took the last marker before a step as its reference. Markers
   sit at edge 1 for a hit that sweeps up, and a new code1 moves them: at 625 MHz less
   45 ppm the span from the previous step's marker came out 1,048 hits short of the
   22,232-hit passage after code1 went from 128 to 192, cell 1's count read low, and the
   search ran code1 up to 224. A step that began less than about 20 hits after its
   reference could not end on a marker either. The passage's length now comes from two
   markers at the same codes, and each step's first marker stands one passage after a
   reference of its own.

Lap tick of the marker timers
   The decode of the time counter's last hit in a lap drove the enables of three counters
   and missed setup by 106 ps at the slow corner (``make flow``). It is registered, and the
   check's subtractions take two bits a cycle after one 4-bit segment met setup by 0.8 ps.

Second therm register on the rising edge
   The falling-edge therm register sat behind an inverter at the end of the clock tree,
   about 180 ps later than the rising-edge registers, and the second therm register took
   it within the 640 ps of a 60 % high time. With the markers' registers the tree grew,
   and that path, which has no logic, met setup by 14 ps, then missed it by 13 and 4.7 ps
   in the routes of three commits at the slow corner. Every register now runs on the
   falling edge of the hit, so the second therm register takes the word a full period
   after the first.

Lock detector that counted breaks down
   A hit locked to 625 MHz by 40/41, with a phase of its comb 0.65 ps from the early cells'
   falling edge, breaks its pattern of returns to the word 10000 at random and never
   repeats it 512 times in a row. Counting repeats up and breaks down caught it, but set
   cal_error for 387 of 400 periodic hits drawn at random from 250 to 625 MHz, against 8
   with runs (at tt, on uncommitted variants of the RTL of commit 770307c), because most
   periodic hits repeat some pattern of returns for hundreds of returns. It was dropped,
   and that locked hit stays open.

Passage laps without a reset
   The counter of laps since a passage started had no reset and was cleared only by a
   marker or by a step that followed one without an absence. Coming up at 2048 or more it
   never counted and never cleared, because a marker needs an absence of at least that many
   hits and the absence count stops at 2048, so a periodic hit ran every step to full length
   and ended in cal_error. The logic bench, built with random power-up values, showed it at
   tt: 250 MHz plus and less 100 ppm ended in cal_error from power-up states 1, 3, 4 and 5 of
   eight, and a second request after such a calibration failed again. Every register that
   carries a count or history from hit to hit is now reset or cleared at a start request,
   and the laps are both. The new cases then gave the codes, cycles and bins of the
   all-zero start from every state tried.

End compare before it settled
   With the laps reset, the 5 ppm sweep from power-up state 1 still differed from the
   all-zero start on two clocks at tt, both ending in done. At 375 MHz less 260 ppm the
   first step's second half ended one lap in, not on its marker, because the end compare
   takes two cycles to see a new end lap and matched the last one, 0 from the all-zero
   start, against laps just cleared. The step's end now waits for the compare to settle.

Trim bench
----------

Flip-flop offset away from the calibrated codes
   The first flip-flop run put every cell at code 70 (D = 480 ps), so that one hit scan
   served all five flip-flops. Flip-flop 1's threshold then came out 2.5 ps off at code
   143, and the model and channel disagreed by 2.69 ps at tt. The flip-flops are now
   measured at the codes that a first model would choose, and the agreement is 0.3 to
   0.8 ps at tt.

Hit moves the pair-gate crossing
   The flip-flop's own clock moves the crossing of its pair's gates by up to 6 ps, while out
   moves by at most 0.3 ps. Thresholds are therefore taken against out. The first period
   after the operating point shifts the threshold by about 0.8 ps, so reads start at the
   second period.

Metastable hits in the search
   A hit within a fraction of a picosecond of an edge leaves the latch balanced through the
   whole high time, and q settles only during precharge. therm is now read at the end of
   the period, and an undecided hit is taken as lying within 0.25 ps of the edge.

First period at slow_cold
   At slow_cold cell 1's delay fell from 376.8 to 367.4 ps between the first and second
   periods, where tt rises. Hits placed from tt's creep landed 9 to 13 ps off, and a search
   that trusted its target rather than each hit's measured time did not bracket the edge.
   Each search now records the measured time of every hit, the first period carries a fixed
   early hit, and the flip-flop search takes four turns of 2.5 ps. Three turns of 1.5 or
   3 ps left a 5.9 ps bracket at slow_cold and 6.1 ps on mismatch seed 1.

Comparisons in ngspice control blocks
   ``>`` and ``<`` inside a control block's ``let`` or ``if`` act as file redirection, so the
   searches use ``gt`` and ``lt``.

The planted DAC fault at slow_cold
   With bit 5's switch on the bit 6 line, cell 1 at code 36 draws 4 units at slow_cold, and
   its ramp outlasted the phase's high time, so the bench stopped on a missing first edge
   (``bash .ci/run`` at commit c225d3b). A code with no first edge is now left out of that
   cell's fit, which still needs four codes. The flip-flop run then stopped on flip-flop 3,
   whose ones and zeros overlapped by 2.3 ps at the codes a first model chose for the broken
   DAC. The characterisation now takes such an overlap, up to its 6 ps bracket limit, as the
   bracket, while the channel check keeps its 0.5 ps. In both cases signoff counted the row as
   not measured rather than failed, so the fault was not counted as caught.

Flip-flop threshold far from its guess
   On mismatch seed 8 at tt (``bash .ci/run`` at commit 422279e) flip-flop 1's threshold lay
   7 to 16 ps from the first model's guess. Its four search hits, 2.5 ps doubled at each
   step, ended with ones and zeros 9.43 ps apart, over the 6 ps limit, and both mismatch
   rows counted as not measured. A flip-flop whose search ends wider than the limit is now
   searched again in a second running transient of the same draw, four hits from the middle
   of its bracket with a quarter of its width as the first step, and its threshold is taken
   from the hits of both runs. On the same draw two flip-flops were searched again, the
   widest bracket came to 2.39 ps and the agreement to 0.22 ps (trim bench at tt, seed 8, at
   commit d1bba7c). Each run prints how many flip-flops it searched again.

Kit flip-flops on therm in the trim decks
   Kit flip-flops clocked through an inverter on hit_clk loaded therm in the trim decks at
   commit 422279e. They raised a trim run from about 430 to 600 to 710 CPU s, and CI to
   about 216 CPU minutes of runs, over its 200. The trim decks now load each therm bit and
   hit_clk with the pin capacitance of the kit's typical Liberty; the sweep bench keeps the
   flip-flops, as it checks the capture itself.

The logic's input cells
   The channel benches loaded therm with a flip-flop's data pin and hit_clk with an inv_2,
   but the routed calibration logic puts a buf_1 hold buffer on each therm bit (2.26 fF
   against 1.55 fF) and a buf_16 clock-tree root on hit_clk (17.05 fF against 5.67 fF).
   The trim decks now carry those pins, and the sweep, power and edge benches put the two
   cells in front of their capture flip-flops (commit 3fdc6fb and the one after it).

Flip-flops behind the input cells in the sweep
   The sweep kept kit flip-flops and their clock inverter behind the logic's input cells,
   on the reasoning that it checks the capture. Its post reads therm at the cells' pins and
   never the flip-flops' outputs, and with the buffers between them the flip-flops loaded
   nothing the sweep measures. Without them the sweep at tt took 561 against 713 CPU s,
   moved no bin by more than 0.01 ps and the power by less than 0.0001 mW (``signoff sim
   sweep`` at tt, on the tree of commit 28d18b9, both runs side by side). The sweep now ends
   at the input cells, and the falling-edge register behind them is timed by the flow. CI
   had cost 206 CPU minutes of runs at commit 0b47209, over its 200.

A lone repeated search
   The first trim runs with the routed loads stopped at mismatch seed 6: one flip-flop was
   searched again alone, and ngspice takes a vector of one element as a scalar, which its
   control block could not index. The search vectors now hold at least two places, and a
   test checks the deck of a lone search.
