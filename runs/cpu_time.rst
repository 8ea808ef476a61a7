CPU time
========

Times of the runs that the budgets in the architecture's Benches and run time table
cover. They are records, not timed tests. Unless a row says otherwise, each was taken on the
8-core machine that also ran the other benches of the same ``signoff run``.

.. list-table::
   :header-rows: 1

   * - Run
     - Budget
     - Recorded
     - Source
   * - Whole CI
     - 30 min on 8 cores
     - 1344 s (22.4 min) for ``make test``, 1352 s for the whole script, ending SIGNOFF PASS
       for ota, comparator and cap_bank and SIGNOFF OPEN for mi_channel
     - ``bash .ci/run`` on a fresh clone of commit 6f36caa, with an empty HOME and CI=true;
       its line "ci: make test took ... s"
   * - Channel bench at tt, ss_cold and ff_hot
     - 15 min
     - 1205 s, 1216 s and 1221 s of ngspice CPU (32 frames each), 1221 to 1237 s of wall time
     - the same run, line "ngspice used ... s of CPU" of each corner's ``command.log``
   * - Offset bench, one sample
     - 20 s a sample
     - 52 s alone at tt; 48 s on average over the 90 samples of the whole CI run, five at a
       time beside the channel runs
     - ``signoff sim signoff/mi_channel.toml offset --corner tt --samples 0`` (wall time of the
       command, on an otherwise idle machine); the run's samples from their folders' times
   * - opamp_ac, one point
     - 10 s
     - 18 s alone; 13 s on average in the whole CI run
     - ``signoff sim signoff/mi_channel.toml opamp_ac --corner tt --at vdd=1.8 --at temp=27``
   * - settling, one point
     - (part of opamp_ac's 10 s)
     - 9 s on average over 27 points; 6 s in the whole CI run
     - ``signoff sim signoff/mi_channel.toml settling``, 231 s of CPU for 27 points
   * - taps, one point
     - 30 s
     - 31 s of ngspice analysis alone; 28 s on average over the whole CI run's 37 runs
     - a copy of one run's deck at tt, 1.8 V, 27 C, run by ngspice alone with ``rusage``
   * - startup, one corner
     - 60 s
     - 98 s at tt alone, before the op-amp's wider fingers; 51 s on average in the whole CI run
     - ``signoff sim signoff/mi_channel.toml startup --corner tt --samples 0``
   * - noise, one corner
     - 30 s
     - 41 s at tt alone, before the op-amp's wider fingers; 20 s on average in the whole CI run
     - ``signoff sim signoff/mi_channel.toml noise --corner tt --samples 0``

Earlier records
---------------

.. list-table::
   :header-rows: 1

   * - Run
     - Budget
     - Recorded
     - Source
   * - Whole CI, commit 5027282 (the op-amp clock's gate still in the channel's netlist)
     - 30 min on 8 cores
     - 1466 s (24.4 min) for ``make test``; the channel runs took 1257 to 1299 s of CPU
     - ``bash .ci/run`` on a fresh clone
   * - Whole CI, commit bf8bd47 (the wider fingers, KLU, the settling bench, the offset search
       with six decisions)
     - 30 min on 8 cores
     - 1829 s (30.5 min) for ``make test``, ending as the run above; the channel runs took
       1374 to 1407 s of CPU, and 222 s of other benches were left after them
     - ``bash .ci/run`` on a fresh clone
   * - Whole CI, the commit that decoupled the op-amp's bias lines
     - 30 min on 8 cores
     - 3266 s (54.4 min), ending SIGNOFF FAIL for mi_channel on detector_offset at ss_cold
     - ``bash .ci/run`` on a fresh clone
   * - Channel bench in that run
     - 15 min
     - 1366 s, 1372 s and 1401 s of ngspice CPU
     - each corner's ``command.log``
   * - opamp_ac, one point, before the settling transient had its own deck
     - 10 s
     - 248 s (2232 s of CPU for the 9 points at tt)
     - ``signoff sim signoff/mi_channel.toml opamp_ac --corner tt --samples 0``
   * - Offset bench, one sample, before the op-amp's wider fingers, KLU and the shorter search
     - 20 s a sample
     - 103 s on average (3089 s of CPU for 30 samples at tt, 8 at a time)
     - ``signoff sim signoff/mi_channel.toml offset --corner tt``
   * - First landing's channel bench at tt
     - 15 min
     - 1360 s (40 frames, 0.5 ns largest step, schematic detector)
     - the first landing's ``make test``
   * - First landing's whole CI
     - 35 min on 8 cores
     - 1683 s (28.1 min)
     - the first landing's ``bash .ci/run``

What the run time is made of
----------------------------

The channel bench is the whole run's longest path. Its three corners start first and take
three cores for about 20 minutes, and every other bench of ``signoff/mi_channel.toml`` shares
the other five: 90 offset samples (about 4,300 s of run time), 37 taps runs (1,020 s), 27
opamp_ac and 27 settling points (520 s), and the startup and noise corners (210 s). These
end within a minute of the channel runs, and the planted fault's 10 taps runs follow. The
analog configurations of the three drawn cells end in the first minute beside them. The
times above are from the runs' folders and the channel's own CPU lines; no bench is timed by
a test.

The channel bench stays over its own 15-minute budget: a corner simulates 32 frames of the
whole channel at about 1,450 time points a frame (counted in the run of the commit that
decoupled the op-amp's bias lines): a third of them at the ring, which the wire's falling
edge at s1 repeats, and most of the rest at the phase and clock edges. The offset bench
stays over its 20 s: a sample is about 13 frames of the detector with its extracted op-amp
(186 transistors) and comparator and the sampler's gates and switches.

