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
   * - Whole CI with the sensing loop
     - 45 min on 8 cores
     - 4636 s (77.3 min) for ``make test``, exit 0: SIGNOFF PASS for ota, comparator and
       cap_bank, and SIGNOFF OPEN for mi_channel with 34 of 35 rows met and 4 of 4 faults
       caught, the open row (noise_floor) in ``signoff/pending``. The run shared the cores with
       ``make linearity`` for its first 60 minutes, and the sense bench started 38 minutes in
     - ``bash .ci/run`` on a fresh clone of commit 8405cd3, with an empty HOME and CI=true
   * - Channel bench at tt, ss_cold and ff_hot, with the feedback buffer and sensing frames
     - about 60 frames for the longest transient
     - 33 whole frames a corner, 49,566, 49,118 and 49,867 accepted time points, 1619, 1628
       and 1628 s of ngspice CPU
     - the same run, lines ``channel_frames``, ``channel_time_points`` and "ngspice used"
   * - Sense bench at tt, ss_cold and ff_hot
     - about 50 frames
     - 28 frames to the step, then 11, 12 and 8 frames to settle, 3 of overload and 7, 8 and 5
       of recovery: 49, 51 and 44 frames; about 32 minutes of ngspice CPU a corner
     - the same run, its ngspice logs' ``sense:`` lines and the processes' CPU times
   * - Whole CI
     - 30 min on 8 cores
     - 1633 s (27.2 min) for ``make test``, ending SIGNOFF PASS for every configuration: ota,
       comparator, cap_bank and mi_channel, with the same figures as the run of 81a9f52; the
       channel's transient took 1187, 1141 and 1179 s of CPU at tt, ss_cold and ff_hot
     - ``bash .ci/run`` on a fresh clone of commit 7a79d90, with an empty HOME and CI=true;
       its line "ci: make test took ... s"
   * - Whole CI, the run that the README's and the datasheet's figures name
     - 30 min on 8 cores
     - 1632 s (27.2 min) for ``make test``, ending SIGNOFF PASS for every configuration
     - ``bash .ci/run`` on a fresh clone of commit 81a9f52, with an empty HOME and CI=true
   * - Channel bench at tt, ss_cold and ff_hot
     - 15 min
     - 1206 s, 1173 s and 1200 s of ngspice CPU for the channel's transient (32 frames each),
       each timed alone with wait4; the six block decks beside it took about 140 s more at
       each corner
     - the same run, lines "ngspice used ... s of CPU" and "the ... deck used ... s of CPU" of
       each corner's ``command.log``
   * - The logic's flow
     - 
     - 175 s, run at the start of the channel's configuration beside the drawn cells'
       configurations and pytest
     - the same run, line "flow: finished in ... s"
   * - Model bench at tt
     - about a minute
     - 56 s from start to end, its six block decks three at a time (132 s of CPU)
     - the whole CI run of 81a9f52, the run folder's times and its lines "the ... deck used"
   * - Logic bench and flow bench
     - 1 min and 5 min
     - 3 s each
     - the same run, the run folders' times
   * - ``make channel`` from a fresh clone with an empty HOME
     - 
     - 29.6 min, beside a whole ``make test`` of commit 1b2df49 on the same machine; NumPy,
       Matplotlib and pytest were installed by make
     - ``time make channel`` on a fresh clone of commit 50b4305
   * - Offset bench, one sample
     - 20 s a sample
     - 52 s alone at tt; 48 s on average over the 90 samples of the whole CI run of 6f36caa,
       five at a time beside the channel runs
     - ``signoff sim signoff/mi_channel.toml offset --corner tt --samples 0`` (wall time of the
       command, on an otherwise idle machine); the run's samples from their folders' times
   * - opamp_ac, one point
     - 10 s
     - 18 s alone; 13 s on average in the whole CI run of 6f36caa
     - ``signoff sim signoff/mi_channel.toml opamp_ac --corner tt --at vdd=1.8 --at temp=27``
   * - settling, one point
     - (part of opamp_ac's 10 s)
     - 9 s on average over 27 points; 6 s in the whole CI run of 6f36caa
     - ``signoff sim signoff/mi_channel.toml settling``, 231 s of CPU for 27 points
   * - taps, one point
     - 30 s
     - 31 s of ngspice analysis alone; 28 s on average over the 37 runs of the whole CI run of
       6f36caa
     - a copy of one run's deck at tt, 1.8 V, 27 C, run by ngspice alone with ``rusage``
   * - startup, one corner
     - 60 s
     - 98 s at tt alone, before the op-amp's wider fingers; 51 s on average in the whole CI run of
       6f36caa
     - ``signoff sim signoff/mi_channel.toml startup --corner tt --samples 0``
   * - noise, one corner
     - 30 s
     - 41 s at tt alone, before the op-amp's wider fingers; 20 s on average in the whole CI run of
       6f36caa
     - ``signoff sim signoff/mi_channel.toml noise --corner tt --samples 0``

Earlier records
---------------

.. list-table::
   :header-rows: 1

   * - Run
     - Budget
     - Recorded
     - Source
   * - Whole CI, commit 1b2df49, beside the ``make channel`` above
     - 30 min on 8 cores
     - 1929 s (32.2 min); green, but shared with a second channel run and flow
     - ``bash .ci/run`` on a fresh clone
   * - Whole CI, commit 140b69f (the flow ahead of every configuration, the model bench's
       row at every corner)
     - 30 min on 8 cores
     - 1868 s (31.1 min), green; the channel runs took 1268 to 1298 s of CPU
       (``doc/failures.rst``)
     - ``bash .ci/run`` on a fresh clone
   * - Whole CI, commit 6f36caa
     - 30 min on 8 cores
     - 1344 s (22.4 min) for ``make test``; the channel runs took 1205 to 1221 s of CPU
     - ``bash .ci/run`` on a fresh clone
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


Attempts at the benches' own budgets
------------------------------------

The channel bench (15 minutes a corner):

1. The largest time step went from 0.5 to 2.5 ns, and the transient stops a few frames
   after CAL_DONE (``runs/channel_step.rst``). ``CHANNEL_MAX_STEP_NS=S signoff sim
   signoff/mi_channel.toml channel --corner tt``: 1689 s of CPU at 0.5 ns and 1483 s at
   2.5 ns, on a shared machine.
2. The op-amp's largest devices were drawn with fingers of 8 to 10 um, which cut the
   extracted op-amp from 259 to 186 transistors (commit bf8bd47). Its whole CI run gave
   1374 to 1407 s of CPU at the three corners, against 1366 to 1401 s in the run before it,
   so the channel did not gain. Later whole CI runs gave 1257 to 1299 s (5027282), 1205
   to 1221 s (6f36caa) and 1173 to 1206 s (81a9f52) without a change aimed at the channel.
3. The largest step was raised again, to 5 ns (``CHANNEL_MAX_STEP_NS=5 signoff sim
   signoff/mi_channel.toml channel --corner tt``, beside the release run of commit
   2baf9b6). It took 1274 s of CPU against 1269 s for the release run's own tt corner at
   2.5 ns on the same loaded machine, with the same calibrated tap and a
   cal_peak_error_taps of 0.1595 against 0.1451. The ring and the sampling and clock edges
   hold the step near 50 ps by the truncation-error control, so the largest step sets
   little of the run.

The offset bench (20 s a sample):

1. KLU and the op-amp's wider fingers (commit bf8bd47).
2. The search's first decision moved to the second frame pair, with six decisions in
   7.36 us in place of 9.36 us.
3. Five decisions in 6.36 us, with steps of up to 10 ns between the phases' edges (commit
   5027282).

Together these took a sample from 103 s to 52 s alone at tt (``signoff sim
signoff/mi_channel.toml offset --corner tt --samples 0``); the second and third are recorded
with their thresholds in ``runs/detector_offset.rst``, attempt 2. A sample is about 13
frames of the detector with its extracted op-amp and comparator, and the bench stays over
its budget. Both rows stay in ``signoff/pending`` as bench_time.
