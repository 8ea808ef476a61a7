Calibration against the induced-voltage peak
============================================

The calibration_peak row (cal_peak_error_taps at most 1 tap at every corner) is met at
tt and ff_hot and missed at ss_cold. Both runs below are the channel bench.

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

The fix that remains is to cut the tracking lag (wider coil-side and tap-timed switches,
or a smaller C1 within the noise budget) so that the sampled peak sits within a fraction
of a tap of the coil voltage's peak. No attempt at that fix has been run yet, so the row
stands in ``signoff/pending`` with its figure.
