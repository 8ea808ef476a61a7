Calibration against the induced-voltage peak
============================================

The calibration_peak row (cal_peak_error_taps at most 1 tap at every corner) was met at
tt and ff_hot and missed at ss_cold in the first two runs below. All runs are the channel
bench.

.. list-table::
   :header-rows: 1

   * - Run
     - Command and corner
     - Cells
     - cal_peak_error_taps (tt, ss_cold, ff_hot)
   * - 1
     - ``signoff sim signoff/mi_channel.toml channel --corner C`` at each corner
     - delay line and tap MUX before their last resizing
     - 0.04, 0.38, 0.11 (tap 2 kept at every corner)
   * - 2
     - ``make test`` (``signoff run signoff/mi_channel.toml``), every corner
     - as committed: driver PMOS widened to 3840 um, MUX output stage reworked
     - 0.17, 1.13, 0.07 (tap 3 kept at ss_cold)

In run 2 at ss_cold the taps open 0.3 to 0.4 ns earlier than in run 1, and the samples at
taps 2 and 3 come out at 84.84 and 84.60 mV. Their difference of 0.24 mV lies under the
detector's offset (sigma 0.51 mV at ss_cold), so the comparator's decision is a toss-up,
and it went to tap 3. The sampled amplitude peaks between taps 2 and 3, later than the
coil voltage, because the sampling switches and the coil's 40 ohm track C1 with a time
constant near 0.5 ns at the slow corner. Tap 3 then opens 1.64 ns after the coil
voltage's peak, 1.13 taps at the 1.44 ns step.

Run 3 moved the sampled side out of the mid-rail hole. The coil, the C1 plates and the
summing nodes sit at VCML = VDD/4, where the NMOS halves of the sampling gates keep 0.8 V of
overdrive at ss, 1.62 V and 0 C. The channel bench now prints ``sample_lag_ns``, the lag of
the C1 voltage's first peak behind the coil voltage's in sweep frames that sample after the
peak.

.. list-table::
   :header-rows: 1

   * - Run
     - Command and corner
     - Cells
     - cal_peak_error_taps (tt, ss_cold, ff_hot)
     - sample_lag_ns (tt, ss_cold, ff_hot)
   * - 3
     - ``signoff sim signoff/mi_channel.toml channel --corner C`` at each corner
     - sampled side at VCML, op-amp, comparator and bank extracted
     - 0.15, 0.15, 0.06 (tap 2 kept at every corner)
     - 0.065, 0.087, 0.054

The row is met at every corner in run 3. The figures of record are those of the full
sign-off in ``README.md``.
