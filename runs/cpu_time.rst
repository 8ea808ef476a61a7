CPU time
========

Times of the runs that the budgets in the architecture's Benches and run time table
cover. They are records, not timed tests. Each was taken on the 8-core machine that also
ran the other benches of the same ``signoff run``.

.. list-table::
   :header-rows: 1

   * - Run
     - Budget
     - Recorded
     - Source
   * - Channel bench at tt, ss_cold and ff_hot
     - 15 min
     - 1366 s, 1372 s and 1401 s of ngspice CPU (32 frames each)
     - ``bash .ci/run`` on a fresh clone, line "ngspice used ... s of CPU" of each
       corner's ``command.log``
   * - Whole CI
     - 30 min on 8 cores
     - 3266 s (54.4 min) of wall time, ending SIGNOFF FAIL for mi_channel on
       detector_offset at ss_cold, which was not yet in ``signoff/pending``
     - ``bash .ci/run`` on a fresh clone of the commit that decoupled the op-amp's bias
       lines, with an empty HOME and CI=true
   * - First landing's channel bench at tt
     - 15 min
     - 1360 s (40 frames, 0.5 ns largest step, schematic detector)
     - the first landing's ``make test``
   * - First landing's whole CI
     - 35 min on 8 cores
     - 1683 s (28.1 min)
     - the first landing's ``bash .ci/run``

The channel bench is still over its budget. It now stops three frames after CAL_DONE and
takes 2.5 ns steps between edges, but the extracted op-amp, comparator and bank add their
parasitic capacitors, and a corner costs about the same as before. The whole CI is over its
30 minutes because the opamp_ac bench's settling transient on five extracted op-amps runs
for minutes at each of its 27 points, and the 90 offset samples, the 10 tap-step samples and
the fault's 27 taps runs queue behind the three channel runs. This is listed in
``signoff/pending`` as ``ci_time``.
