Corner crossings
================

The blocks' shortest benches were run once outside CI at the crossings that the
specification's ranges allow, with ``make crossings`` (``signoff run crossings/crossings.toml``),
on the design of the commit that gates the op-amp's CMCLK with HOLD's switch enable. The
op-amp, comparator and capacitor bank were simulated from their extracted layouts. In that run
the settling bench's transient at ss_cold_high_supply made no progress with KLU (about 40
Newton iterations a time point) and was stopped; the deck now uses the default solver, and
its row comes from ``signoff sim crossings/crossings.toml settling`` at all four crossings.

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
     - 64.7 deg
     - ss_low_passives
     - 64.7 to 111.5 deg
     - met
   * - phase_margin_integrator
     - at least 55 deg
     - 64.7 deg
     - ss_low_passives
     - 64.7 to 111.5 deg
     - met
   * - phase_margin_common_mode
     - at least 55 deg
     - 94.7 deg
     - ss_low_passives
     - 94.7 to 143.8 deg
     - met
   * - amp_settling
     - at least 99.5 %
     - 99.95 %
     - ff_high_passives
     - 99.95 to 100 %
     - met
   * - bias_startup
     - at most 10 us
     - 7.1 us
     - ss_low_passives
     - 3.6 to 7.1 us
     - met
   * - detector_noise
     - at most 300 uVrms
     - 292 uVrms
     - ff_hot_low_supply
     - 228 to 292 uVrms
     - met
   * - detector_offset_nominal (without mismatch)
     - -3 to 3 mV
     - 1.25 mV
     - ss_low_passives
     - -0.75 to 1.25 mV
     - met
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

Every row is met at every crossing. The nominal offset was -4.4 mV at ss_cold_high_supply
and -2.4 mV at ff_high_passives in the run before the HOLD compensation was gated; the
cause is given under "HOLD compensation storing the output that C2c holds" in
``doc/failures.rst``. An earlier run, before the op-amp's bias lines were decoupled, missed
bias_startup at every crossing for the reason given under "Bias kicked by the op-amp's clock
wiring" there.
