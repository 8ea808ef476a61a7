Detector offset
===============

The detector_offset row (sigma of 30 fixed-seed samples at most 3 mV) was met by the
first landing on the schematic and is missed now at ss_cold on the extracted detector.
The figures are those of ``bash .ci/run`` on a fresh clone (``signoff run
signoff/mi_channel.toml``, offset bench).

.. list-table::
   :header-rows: 1

   * - Corner
     - sigma
     - Samples at exactly 0.125 mV
     - Other samples
   * - tt
     - 2.55 mV
     - 20 of 30
     - -3.1 to -7.4 mV
   * - ss_cold
     - 3.42 mV
     - 8 of 30
     - -3.9 to -9.9 mV
   * - ff_hot
     - 1.60 mV
     - 2 of 30
     - -4.4 to 2.9 mV

Analysis of the records, without a new run
------------------------------------------

The search starts at a difference of 0 mV with steps of 8, 4, 2 mV and so on. A result of
exactly 0.125 mV is the one sequence of a first decision of 0 followed by decisions of 1
only. A sample whose threshold is negative gives that sequence whenever its first decision
is wrong, because every later difference is positive and so above its threshold. The
first decision is taken in the first frame pair after the operating point, before the
op-amp and its common-mode feedback have run a full frame, so it is the likely wrong one.
The samples at 0.125 mV would then hide negative thresholds, the true spread is wider
than printed at tt, and the detector has a systematic negative offset of a few millivolts,
which the corner crossings also show at 1.98 V (``runs/corner_crossings.rst``). The
nominal run's own 0.125 mV is the same sequence and may hide a negative threshold too.

Attempt 1
---------

The search's first decision now follows two whole frame pairs, and the run is 2 us longer.
It was run with ``signoff sim signoff/mi_channel.toml offset --corner C --samples 30`` at each
corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - sigma
   * - tt
     - 1.75 mV (every sample from -7.4 to -0.4 mV)
   * - ss_cold
     - 1.89 mV
   * - ff_hot
     - 1.60 mV

The row is met at every corner. Without mismatch the offset is -2.6 mV at tt
(``--samples 0``), so the detector has a systematic offset that the earlier search hid. Its
cause is not found yet, and it stands in ``signoff/pending`` as ``offset_systematic``.
