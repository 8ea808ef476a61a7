Detector noise attempts
=======================

The detector_noise row (noise_uv at most 300 uVrms at every corner) is missed on the
first cut. Each attempt below was run with
``signoff sim signoff/mi_channel.toml noise --corner tt``, so its figure is the total at
tt. The breakdown of the last run shows the op-amp giving 143 of the 147 uV frozen on C0
in HOLD and 462 of the 475 uV at the output in AMP. Its input pair, cascodes, mirrors and
the zero resistors of its Miller compensation lead, and its input capacitance raises the
noise gain to 6.7 against 5.3 planned.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What changed
     - noise_uv at tt
   * - 1
     - Unity-feedback switches of the HOLD loop narrowed from W 40 um to W 10 um
     - 380 before, 362 after
   * - 2
     - Lower end of the integration moved to 1 kHz, 100 kHz and 1 MHz, to test for
       flicker noise (an analysis, not a design change)
     - unchanged, so the noise is white
   * - 3
     - Comparator input pair widened to W 32 um with a W 1 um L 1 um tail
     - comparator term from 110 to 40 uV
   * - final first cut
     - Sampler and comparator as committed
     - 371 (290 at ss_cold, 454 at ff_hot)

None of the three attempts changed the op-amp, which sets the total, so the row stays in
``signoff/pending`` with its figure until the op-amp's noise bandwidth and input pair are
reworked.
