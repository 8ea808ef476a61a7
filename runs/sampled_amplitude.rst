Sampled amplitude
=================

The charge that AMP moves out of C1 follows C1's voltage at the sampling instant, not its
voltage later in HOLD, where its floating reference plate has followed the coil's later moves.
The channel bench prints, for each calibration frame that samples with POL low after C2c's
reset, C1's voltage 0.3 ns after SMPL falls, C1's voltage two slots into the frame, and the
op-amp's differential output at the end of AMP divided by -G (G from the gain deck, 3.987 at
tt). The figures below come from ``signoff sim signoff/mi_channel.toml channel --corner tt``
on the design with the feedback buffer and R_fb.

.. list-table::
   :header-rows: 1

   * - Tap
     - C1 after SMPL
     - C1 in HOLD
     - Output after AMP over -G
   * - 0
     - 56.42 mV
     - 52.10 mV
     - 55.35 mV
   * - 1
     - 90.50 mV
     - 84.76 mV
     - 90.55 mV
   * - 2
     - 104.69 mV
     - 98.26 mV
     - 105.05 mV

At tap 2, the output after AMP matches C1 after SMPL within 0.4 %, while the HOLD reading is
6.1 % low, the reference plate's share (0.066, fitted by the front-end deck). Both the channel
bench and the model now take the sample at the sampling instant, and the model keeps no held
share. Its amplitude at the chosen tap then lies 0.46 % from the transistors' at tt
(row model_amplitude).
