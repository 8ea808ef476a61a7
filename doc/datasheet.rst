apposite-peak datasheet
=======================

apposite-peak samples the ring that an MI head's coil picks up after each current edge
on its wire, and finds at power-on the delay-line tap nearest the ring's peak. You
connect the head's wire to WIRE and its coil to COIL_P and COIL_N, supply a 16 MHz
clock and a 10 uA bias current, and release RST_N. After a wait of 24 frames (12 us)
the search runs, and CAL_DONE rises with the chosen tap on TAP[3:0].

Every figure here comes from the transistor-level schematics, with junction areas and
estimated wire loads, in one ``signoff run signoff/mi_channel.toml`` made by
``make test``. A figure marked *model* would come from the Python model, which is not
built yet.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply VDD and VDD_DRV
     - 1.62 to 1.98 V
   * - Temperature
     - 0 to 70 C
   * - Clock CLK
     - 16 MHz, which gives a 500 ns frame and a 2 MHz wire pulse
   * - Bias IBIAS
     - 10 uA into the pin
   * - Corners simulated
     - tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R and C), ff_hot (ff, 1.98 V,
       70 C, low R and C)

Operation
---------

The logic divides CLK by eight into slots s0 to s7. FIRE rises at the start of s0 and
launches the wire driver and the delay line from one buffered net. The input switches
track the coil until the selected tap's edge ends SMPL, which is the sampling instant.
HOLD (s1, s2) stores the op-amp's offset on C0, AMP (s3 to s5) moves the sample from C1
into C2, or into C2c during calibration, and the comparator is strobed at the start of
s6 in the second frame of a calibration pair.

During calibration, frame A samples tap k with POL low after C2c is reset, and frame B
samples tap k+1 with POL high. The op-amp then holds G (Vs(k+1) - Vs(k)) with G = 4, and
COMP is 1 while the samples still rise. The search steps k up from 0 and keeps k at the
first COMP of 0. If COMP never falls, tap 15 is kept and CAL_FAIL is set.

While MANUAL is high outside the search, TAP_SET selects the tap, which is how the tap
sweep below was taken.

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Calibrated tap from the coil voltage's peak
     - at most 1 tap
     - 0.17
     - 1.13 (missed)
     - 0.07
   * - Calibrated tap from the sweep's peak
     - at most 1 tap
     - 0
     - 1
     - 0
   * - Tap 0 ahead of the coil voltage's peak
     - at least 1 tap
     - 2.15
     - 1.85
     - 2.04
   * - Tap step over 1.62 to 1.98 V and 0 to 70 C
     - 1.0 to 2.0 ns
     - 1.30 to 1.50
     - 1.34 to 1.52
     - 1.28 to 1.53
   * - Op-amp phase margin, worst loop
     - at least 55 deg
     - 80.1
     - 83.1
     - 77.1
   * - Common-mode loop phase margin
     - at least 55 deg
     - 101.3
     - 102.4
     - 100.6
   * - Bias start-up
     - at most 10 us
     - 4.11
     - 4.17
     - 3.36
   * - Detector offset, sigma of 30 samples
     - at most 3 mV
     - 0.98
     - 0.99
     - 1.13
   * - Detector noise, estimate from ``.noise``
     - at most 300 uVrms
     - 371 (missed)
     - 290
     - 454 (missed)

The channel bench gives the first four rows, the taps bench the step, the opamp_ac
bench the margins, the startup bench the start-up time (the worse of a 1 us supply ramp
and a start from the bias's zero-current state), and the offset and noise benches the
detector rows.

Tap sweep
---------

.. image:: sweep_tt.png

The channel bench sweeps all 16 taps under MANUAL during the wait and then runs the
search. The sampled amplitude peaks at the tap nearest the coil voltage's peak, and
the search keeps that tap.

.. list-table:: Sweep at tt (channel bench)
   :header-rows: 1

   * - Tap
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
   * - Sampling instant after the wire edge (ns)
     - 1.74
     - 3.12
     - 4.48
     - 5.86
     - 7.22
     - 8.62
   * - Sample (mV)
     - 48.4
     - 82.2
     - 98.4
     - 96.3
     - 78.0
     - 47.4

The coil voltage peaks 4.72 ns after the wire current's edge, and the mean tap step is
1.38 ns.

Power
-----

At tt the channel draws 1.10 mW from VDD and VDD_DRV once the wire's own dissipation
is taken off, averaged over whole frames after calibration in the channel bench. The
budget's 40 uW for the logic is added to that, which gives the judged 1.14 mW against
1.5 mW. The wire driver's last stage is sized for a pull-up resistance near 1 ohm, because its
conduction loss during the 62.5 ns pulse counts in this figure and the wire's does not.

Limitations
-----------

The following are not met or not built yet, and are listed in ``signoff/pending``:

* The detector noise estimate misses 300 uVrms at tt and ff_hot. The op-amp's noise
  in HOLD and AMP sets the total.
* The op-amp has no output buffer. Its second stage drives the feedback capacitors and
  the comparator.
* The Python model, the logic's self-checking bench and reset test, its OpenROAD flow and
  the layout of the detector are not built yet. Until the flow reports the logic's
  power, the supply power adds the budget's 40 uW for it.
