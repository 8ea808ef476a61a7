CPU time
========

Times of the runs that the budgets in the architecture's Benches and run time table
cover. They are records, not timed tests. Each was taken on the 8-core machine that
also ran the other benches of the same ``signoff run``.

.. list-table::
   :header-rows: 1

   * - Run
     - Budget
     - Recorded
     - Source
   * - Channel bench at tt
     - 15 min
     - 1360 s of ngspice CPU (22.7 min)
     - ``make test`` in ``.ci/run`` on a fresh clone, line "ngspice used ... s of CPU" of
       the channel bench's log
   * - Channel bench at ss_cold and ff_hot
     - 15 min
     - 1364 s and 1370 s
     - the same run
   * - Offset bench, one sample
     - 20 s
     - about 31 s of wall time with two runs at once
     - ``signoff sim signoff/mi_channel.toml offset --corner tt -j 2``
   * - Taps bench, one run
     - 30 s
     - about 36 s
     - ``signoff sim signoff/mi_channel.toml taps --corner tt -j 8``
   * - Whole CI
     - 35 min on 8 cores
     - 1683 s (28.1 min) of wall time, ending SIGNOFF OPEN with 44 tests passed
     - ``bash .ci/run`` on a fresh clone with an empty HOME and CI=true
   * - Whole CI, earlier run
     - 35 min on 8 cores
     - 1779 s (29.7 min), ending SIGNOFF FAIL
     - the same, before calibration_peak at ss_cold was listed in ``signoff/pending``

The channel bench is over its budget. ngspice spends about 20 ms a time point on the
channel's 600-odd transistors and kit cells, and a 40-frame run needs about 64,000
points. KLU and a 0.5 ns print step are already in use.
