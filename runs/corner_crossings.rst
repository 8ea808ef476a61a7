Corner crossings
================

The blocks' shortest benches were run once outside CI at the crossings that the
specification's ranges allow, with ``make crossings`` (``signoff run crossings/crossings.toml``),
on the design of the commit that decoupled the op-amp's bias lines. The op-amp, comparator and
capacitor bank were simulated from their extracted layouts.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ff_hot_low_supply
     - ff
     - 1.62 V
     - 70 C
     - low
   * - ss_cold_high_supply
     - ss
     - 1.98 V
     - 0 C
     - high
   * - ss_low_passives
     - ss
     - 1.62 V
     - 0 C
     - low
   * - ff_high_passives
     - ff
     - 1.98 V
     - 70 C
     - high

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Range over the crossings
     - Status
   * - tap_step
     - 1.0 to 2.0 ns
     - 1.29 ns
     - ff_hot_low_supply
     - 1.29 to 1.51 ns
     - met
   * - phase_margin_calibration
     - at least 55 deg
     - 58.8 deg
     - ss_low_passives
     - 58.8 to 107.4 deg
     - met
   * - phase_margin_integrator
     - at least 55 deg
     - 58.8 deg
     - ss_low_passives
     - 58.8 to 107.5 deg
     - met
   * - phase_margin_common_mode
     - at least 55 deg
     - 98.8 deg
     - ss_low_passives
     - 98.8 to 143.8 deg
     - met
   * - amp_settling
     - at least 99.5 %
     - 99.94 %
     - ss_cold_high_supply
     - 99.94 to 100 %
     - met
   * - bias_startup
     - at most 10 us
     - 5.6 us
     - ss_low_passives
     - 4.1 to 5.6 us
     - met
   * - detector_noise
     - at most 300 uVrms
     - 295 uVrms
     - ff_hot_low_supply
     - 231 to 295 uVrms
     - met
   * - detector_offset_nominal (without mismatch)
     - -3 to 3 mV
     - -4.38 mV
     - ss_cold_high_supply
     - -4.38 to 0.13 mV (-2.37 mV at ff_high_passives)
     - missed
   * - decision_time
     - at most 10 ns
     - 3.21 ns
     - ss_low_passives
     - 1.83 to 3.21 ns
     - met
   * - calibration_gain
     - 3.96 to 4.04
     - 3.986
     - ff_hot_low_supply
     - 3.986 to 3.989
     - met

The detector's offset without mismatch is 0.13 mV at 1.62 V and at the CI corners, but
-2.4 and -4.4 mV at 1.98 V with high passives. Its cause has not been found yet, and the
case stands in ``signoff/pending`` as ``offset_high_supply``. An earlier run of the same
configuration, before the op-amp's bias lines were decoupled, missed bias_startup at every
crossing for the reason given under "Bias kicked by the op-amp's clock wiring" in
``doc/failures.rst``.
