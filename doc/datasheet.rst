apposite-peak datasheet
=======================

apposite-peak samples the ring that an MI head's coil picks up after each current edge
on its wire, and finds at power-on the delay-line tap nearest the ring's peak. You
connect the head's wire to WIRE and its coil to COIL_P and COIL_N, supply a 16 MHz
clock and a 10 uA bias current, and release RST_N. After a wait of 24 frames (12 us)
the search runs, and CAL_DONE rises with the chosen tap on TAP[3:0].

Every figure here comes from one ``signoff run signoff/mi_channel.toml``, made by ``make
test`` in ``bash .ci/run`` on a fresh clone of commit 6f36caa, with the op-amp, comparator
and capacitor bank simulated from their
extracted layouts and every other block from its schematic with junction areas and
estimated wire loads. The noise figure is an estimate from ``.noise``. A figure marked
*model* would come from the Python model, which is not built yet.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V core supply and ground
   * - VDD_DRV
     - supply
     - Supply of the wire driver's last stage, equal to VDD
   * - CLK
     - input
     - 16 MHz clock
   * - RST_N
     - input
     - Active-low reset, restarts the wait and the search
   * - IBIAS
     - input
     - 10 uA into the pin, sets the delay line's tap step
   * - MANUAL, TAP_SET[3:0]
     - input
     - Select TAP_SET in place of the calibrated tap outside the search
   * - WIRE
     - output
     - Wire current to the MI head
   * - COIL_P, COIL_N
     - input
     - Coil of the MI head, held at VCML = VDD/4 through 20 kohm each
   * - TAP[3:0], CAL_DONE, CAL_FAIL
     - output
     - Tap in use, search finished, search ended at tap 15 without a peak
   * - VOUT_P, VOUT_N
     - output
     - Op-amp buffer outputs, about 0.5 V above VDD/2, for at most 50 fF each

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
HOLD (mid-s1 to s2) stores the op-amp's offset on C0, AMP (mid-s3 to s5) moves the sample
from C1 into C2, or into C2c during calibration, and the comparator is strobed at the
start of s6 in the second frame of a calibration pair. The op-amp's CMCLK, high from s2
until HOLD's feedback switches open at the end of HOLD, clocks its common-mode feedback and adds
its HOLD compensation, so the noise that HOLD leaves on C0 is that of a slower loop. The
sampler makes it from the logic's CMCLK (s2 to mid-s3) and the enable of those switches, so
the compensation opens with them and stores the same HOLD level in every frame.

The coil, the C1 plates and the summing nodes sit at VCML = VDD/4, which the op-amp's
divider makes. There the NMOS sampling gates have about 0.8 V of overdrive even at 1.62 V
and 0 C, so C1 tracks the coil within 0.1 ns at every corner. The op-amp's PMOS follower
outputs drive the comparator and the VOUT pins, outside every feedback loop.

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
     - 0.15
     - 0.15
     - 0.06
   * - Calibrated tap from the sweep's peak
     - at most 1 tap
     - 0
     - 0
     - 0
   * - Sampled amplitude's lag behind the coil voltage
     - at most 0.3 ns
     - 0.065
     - 0.087
     - 0.054
   * - Tap 0 ahead of the coil voltage's peak
     - at least 1 tap
     - 2.14
     - 1.83
     - 2.02
   * - Tap step over 1.62 to 1.98 V and 0 to 70 C
     - 1.0 to 2.0 ns
     - 1.29 to 1.50
     - 1.34 to 1.50
     - 1.28 to 1.52
   * - Op-amp phase margin, worst loop
     - at least 55 deg
     - 70.6
     - 67.2
     - 75.6
   * - Common-mode loop phase margin
     - at least 55 deg
     - 97.7
     - 96.4
     - 98.9
   * - AMP settling at the end of the window
     - at least 99.5 %
     - 99.99
     - 99.91
     - 100.00
   * - Bias start-up
     - at most 10 us
     - 4.1
     - 8.1
     - 3.1
   * - Detector offset, sigma of 30 samples
     - at most 3 mV
     - 1.63
     - 1.44
     - 1.83
   * - Detector noise, estimate from ``.noise``
     - at most 300 uVrms
     - 256
     - 237
     - 290

The channel bench gives the first four rows, the taps bench the step, the opamp_ac
bench the margins, the settling bench the AMP settling, the startup bench the start-up time
(the worse of a 1 us supply ramp and a start from the bias's zero-current state, sampled
once a frame), and the offset and noise benches the detector rows. The offset bench finds
each sample's threshold within 0.5 mV by five decisions of a successive approximation.

Tap sweep
---------

.. image:: sweep_tt.png

The channel bench sweeps all 16 taps under MANUAL during the wait and then runs the
search. The sampled amplitude peaks at the tap nearest the coil voltage's peak, and the
search keeps that tap. The plot is from ``make channel`` at tt.

Drawn cells
-----------

The detector's three cells are drawn by the scripts in ``layout/`` (``make layout``) and
signed off in their own configurations, each with zero DRC errors in the kit's KLayout
deck and Magic's full rules and an LVS match.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Own row, tt / ss_cold / ff_hot
   * - ota
     - 260 x 305 um
     - HOLD phase margin 98.5 / 68.1 / 111.5 deg
   * - comparator
     - 16.7 x 15.4 um
     - decision time at 1 mV 2.27 / 3.22 / 1.84 ns
   * - cap_bank
     - 159 x 220 um
     - calibration gain 3.987 / 3.989 / 3.986

.. image:: layout_ota.png
   :width: 45%
.. image:: layout_comparator.png
   :width: 25%
.. image:: layout_cap_bank.png
   :width: 25%

The op-amp's input pair is one interdigitated array with a dummy at each end, and its
twin devices sit side by side in one orientation with mirrored wiring. Clock tracks keep
2.4 um from quiet nets. The comparator's input pair is interdigitated with dummies, and
the capacitor bank's 375 fF units form a common-centroid array in a ring of dummies, with
VSS shields between summing-node and output wires.

Power
-----

At tt the channel draws 1.26 mW from VDD and VDD_DRV once the wire's own dissipation is
taken off, averaged over whole frames after calibration in the channel bench. The budget's
40 uW for the logic is added to that, which gives the judged 1.30 mW against 1.5 mW. The
op-amp with its bias, CMFB and buffer takes 439 uA at tt in the startup bench. The wire
driver's last stage is sized for a pull-up resistance near 1 ohm, because its conduction
loss during the 62.5 ns pulse counts in this figure and the wire's does not.

Limitations
-----------

Without mismatch the detector's offset was +0.75, -1.75 and +0.75 mV at tt, ss_cold and
ff_hot in runs of the offset bench with six decisions, and the two frames of a pair still
differ in gain by about 3 % at ss_cold. The following are not built yet and are listed in
``signoff/pending``: the Python model and its rows, the logic's self-checking bench and
reset test, its OpenROAD flow, the flag for a head that gives no ring, and the planted faults
of the logic and the model. Until the flow reports the logic's power, the supply power adds
the budget's 40 uW for it.
