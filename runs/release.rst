Release run
===========

``signoff run signoff/mi_channel.toml --release`` was run in the working tree of commit
2baf9b6, after ``make build``, beside one other channel run. It ended::

   PASS  lock         2 of 2 items passed, 0 s
   PASS  spec         23 of 23 items passed, 1620 s
   PASS  faults       3 of 3 items passed, 144 s
   SIGNOFF PASS mi_channel: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals

Every row of the specification and every project row was met at every corner, the stretch
row model_calibration_success included (99.5 % at ss_cold, 100 % at tt and ff_hot). The three
planted faults of this configuration (the doubled delay-bias diode, the inverted wire driver
and the reset of C2c in frame B) were each caught by their rows. The worst figure of each row:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - calibration_peak_typical
     - at most 1 tap
     - 0.1451
     - tt
   * - calibration_peak
     - at most 1 tap
     - 0.1486
     - ss_cold
   * - calibration_tap
     - at most 1 tap
     - 0
     - every corner
   * - supply_power
     - at most 1.5 mW
     - 1.3127 (the logic's 0.0489 mW from the flow included)
     - tt
   * - detector_offset
     - sigma at most 3 mV
     - 1.8323
     - ff_hot, 30 samples
   * - detector_noise
     - at most 300 uVrms
     - 289.98
     - ff_hot
   * - tap_step
     - 1.0 to 2.0 ns
     - 1.2772 to 1.5225
     - ff_hot, 27 C, 1.62 V (least)
   * - phase_margin_calibration
     - at least 55 deg
     - 67.203
     - ss_cold, 0 C, 1.62 V
   * - phase_margin_integrator
     - at least 55 deg
     - 67.212
     - ss_cold, 0 C, 1.62 V
   * - phase_margin_common_mode
     - at least 55 deg
     - 96.381
     - ss_cold, 0 C, 1.62 V
   * - bias_startup
     - at most 10 us
     - 8.1
     - ss_cold
   * - model_amplitude
     - at most 5 %
     - 0.4259
     - tt
   * - model_tap
     - at most 1 tap
     - 0
     - every corner
   * - model_calibration_success (stretch)
     - at least 99 %
     - 99.5
     - ss_cold
   * - logic_bench
     - 0 failures
     - 0
     - 
   * - logic_reset
     - 0 unknown outputs
     - 0
     - 
   * - flow_setup_slack
     - at least 0 ns
     - 2.2476
     - slow library
   * - flow_hold_slack
     - at least 0 ns
     - 0.1113
     - fast library
   * - flow_route
     - 0 violations
     - 0
     - 
   * - tap0_lead (project)
     - at least 1 tap
     - 1.8311
     - ss_cold
   * - sample_lag (project)
     - at most 0.3 ns
     - 0.087
     - ss_cold
   * - amp_settling (project)
     - at least 99.5 %
     - 99.913
     - ss_cold, 0 C, 1.62 V
   * - tap_step_mismatch (project)
     - 1.0 to 2.0 ns
     - 1.2162 to 1.6297
     - tt, 10 samples
   * - model_peak (project)
     - at most 1 tap
     - 0.2024
     - ss_cold

Rows that stay open
-------------------

Two rows of the project's own stand in ``signoff/pending``. Neither is a row of the
specification, so ``signoff`` does not judge them, and both are printed by ``make test``.

bench_time
   The architecture budgets the channel bench at 15 minutes a corner and an offset sample
   at 20 s. Best figures: 1173 to 1206 s of ngspice CPU a corner for the channel's transient (the
   whole CI run of commit 81a9f52) and 52 s a sample alone at tt. The three attempts at the channel bench and the
   three at the offset bench are in ``runs/cpu_time.rst``. The whole CI stays within its 30
   minutes.

offset_systematic
   Without mismatch the detector's offset is +0.75, -1.75 and +0.75 mV at tt, ss_cold and
   ff_hot (six decisions), and the two frames of a pair differ in gain by 0.12 mV at COMP
   for each mV of coil level at ss_cold. The three attempts are in
   ``runs/detector_offset.rst``. The detector_offset row (sigma) is met, and the model
   carries the nominal offset of each corner into its search.
