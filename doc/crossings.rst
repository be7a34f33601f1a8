Crossed corners
===============

The locked corners are tt, slow_cold (ss, 1.08 V, 0 C, slow passives) and fast_hot (ff,
1.32 V, 100 C, fast passives). We also ran each block's shortest bench once at seven
crossings that the specification's ranges allow. They are defined in
``benches/crossings.toml`` and run by ``make crossings``, outside sign-off.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ff_hot_low
     - ff
     - 1.08
     - 100
     - fast
   * - ss_cold_high
     - ss
     - 1.32
     - 0
     - slow
   * - ss_hot_low
     - ss
     - 1.08
     - 100
     - slow
   * - sf_cold_low
     - sf
     - 1.08
     - 0
     - typical
   * - fs_cold_low
     - fs
     - 1.08
     - 0
     - typical
   * - ss_cold_fast_rc
     - ss
     - 1.08
     - 0
     - fast
   * - ff_hot_slow_rc
     - ff
     - 1.32
     - 100
     - slow

Figures are from ``make crossings JOBS=2`` on the tree of commit b4cce0b
(the slice bench and the channel-level pins bench simulate the extracted slice, the flop,
hit tree and operating-point benches the schematics). The cell bench (step and supply slope)
and the channel sweep were not run at the crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Slice span (ps, at least 160)
     - Code-0 delay (ps)
     - DAC compliance (mV, plan 100)
     - Starving device margin (mV)
     - Flop clock to rail (ps, budget 250)
     - Flop precharge (ps, within 640)
     - Hit tree leaf edge (ps, budget 30)
     - Late minus early net (ps, within 1)
   * - ff_hot_low
     - 430.5
     - 640
     - 130
     - 88
     - 147
     - 177
     - 22.7
     - 0.22
   * - ss_cold_high
     - 590.0
     - 868
     - 114
     - 258
     - 137
     - 176
     - 20.3
     - -0.02
   * - ss_hot_low
     - 483.0
     - 761
     - 34
     - 21
     - 224
     - 263
     - 31.1
     - -0.07
   * - sf_cold_low
     - 492.0
     - 737
     - 106
     - 93
     - 183
     - 177
     - 23.7
     - 0.05
   * - fs_cold_low
     - 515.0
     - 768
     - 107
     - 129
     - 181
     - 233
     - 26.2
     - 0.09
   * - ss_cold_fast_rc
     - 488.6
     - 762
     - 103
     - 73
     - 226
     - 247
     - 28.9
     - -0.04
   * - ff_hot_slow_rc
     - 567.2
     - 823
     - 140
     - 204
     - 106
     - 140
     - 17.8
     - 0.31

DAC compliance is the smaller of the source's and the cascode's Vds - Vdsat at code 255. The
starving device's margin is taken with the ramp held at the detector's trip.

What failed:

- At ss_hot_low (slow devices, low supply, hot), the DAC cascode keeps only 34 mV of
  saturation margin at code 255 and the starving device 21 mV at the trip, against the plan's
  100 mV of compliance. The hit tree's leaf edge is 31.1 ps against its 30 ps budget. The slice
  still spans 483 ps and the flip-flop still reaches the rail in 224 ps.
- At ss_cold_high and ff_hot_slow_rc the code-0 edge comes 868 and 823 ps after the phase pin,
  past the phase's fall at 800 ps. Code 0 lies outside the calibrated window (the top of the
  window is near code 20 to 50), so no calibrated state is affected.

These are listed in ``signoff/pending`` (crossing_ss_hot_low). No crossing has been kept as a
row yet, and the locked corners are unchanged. Every slice span, flop and net figure at the
other crossings is inside its budget.
