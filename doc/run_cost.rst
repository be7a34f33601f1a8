Run cost
========

The benches were sized from the CPU time of one channel cycle. Every bench prints its own
``cpu_s`` (ngspice's analysis time) and ``devices`` (kit device instances after flattening,
standard cells included). The figures below are from ``signoff run signoff/turnip.toml`` at
commit d59e4f2 on the 8-core development machine, one ngspice thread a run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Devices
     - CPU s at tt
     - CPU s at slow_cold
     - CPU s at fast_hot
     - Sized by
   * - sweep
     - 715
     - 921
     - 763
     - 986
     - 85 hits over 420 ps, about 10.7 s a channel cycle at tt
   * - cell
     - 199
     - 395
     - 433
     - 391
     - 256 + 65 short transients, about 1.2 s a code
   * - jitter
     - 201
     - 50
     - 51
     - 54
     - one transient, four DC sweeps and five noise runs

One channel cycle of 1.6 ns costs about 10.7 CPU seconds at tt with the schematic's 715
devices, about 6.5 s a simulated nanosecond. The sweep sets the wall time of a sign-off run.
Its window of 220 to 640 ps after the early phase holds the five edges at every corner with at
least 50 ps to spare (edges from about 309 to 517 ps in the runs above).

The cell bench costs about 1.2 s a code, of which about 0.43 s is the operating point. The
direct Newton solve does not converge on this netlist, so about 250 gmin steps run for each
code. Nodesets, a larger gmin step factor, source stepping and one long transient with stepped
code pins were tried and did not help (the mirror gate needs about 6 ns to settle after a code
change). The planted fault reruns the cell bench at three corners.

A whole ``signoff run`` took 25 minutes of wall time (989 s for the benches and 517 s for
the planted fault). ``bash .ci/run`` on a clean clone at commit 172af63 took 1609 s, about
27 minutes, on the same machine: about a minute to install the Python packages, 6 s of
tests, 1012 s of benches and 557 s for the planted fault. The benches add up to about
80 CPU minutes and the fault to about 20, so a two-core machine should take roughly
50 minutes (an estimate, not a run).

Longer runs are make targets outside CI:

.. list-table::
   :header-rows: 1

   * - Target
     - What it runs
     - Wall time
   * - ``make bias-settle``
     - channel at slow_cold, ibias switched on at t = 0, 40 us
     - 6.5 min
   * - ``make sweep-duty``
     - sweep at slow_cold with the hit high 40 and 60 % of its period
     - about 15 min
   * - ``make blocks``
     - flop and hit tree benches at three corners
     - about 7 min
