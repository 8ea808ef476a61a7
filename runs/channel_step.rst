Channel bench time step
=======================

The channel bench's largest time step was 0.5 ns. It is now 2.5 ns, and the transient stops
a few frames after CAL_DONE. Three runs of the same design at tt were compared, each with
``CHANNEL_MAX_STEP_NS=S signoff sim signoff/mi_channel.toml channel --corner tt`` and the
extracted op-amp, comparator and capacitor bank of the commit that moved the sampled side
to VCML. All three stopped after 34 frames.

.. list-table::
   :header-rows: 1

   * - Largest step
     - Calibrated tap
     - Sweep peak
     - Largest sample difference from the 0.5 ns run
     - Largest sampling-instant difference
     - ngspice CPU
   * - 0.5 ns
     - 2
     - 2
     - 
     - 
     - 1689 s
   * - 0.4 ns
     - 2
     - 2
     - 0.93 mV
     - 60 ps
     - 1779 s
   * - 2.5 ns
     - 2
     - 2
     - 0.67 mV
     - 32 ps
     - 1483 s

The 2.5 ns run keeps the same taps. Its samples lie within 0.67 mV of the 0.5 ns run, not
within the 0.1 mV aimed for, but a smaller step moves them further, so the difference is the
simulator's edge-timing noise near steep parts of the ring and not the step. The runs shared
the machine with four others, so their CPU times are upper bounds.

A first attempt forced 0.5 ns corners over each frame's ring with a PWL source. It added
5,500 time points in slot s0 and was dropped.
