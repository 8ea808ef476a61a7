apposite-peak datasheet
=======================

apposite-peak samples the ring that an MI head's coil picks up after each current edge
on its wire, finds at power-on the delay-line tap nearest the ring's peak, and then reads
the field at the head as a magnetometer: it integrates each frame's sample at that tap and
drives the coil with a current whose field cancels the field. You connect the head's wire
to WIRE and its coil to COIL_P and COIL_N, supply a 16 MHz clock and a 10 uA bias current,
and release RST_N. After a wait of 24 frames (12 us) the search runs, CAL_DONE rises with
the chosen tap on TAP[3:0], and VOUT_P - VOUT_N then gives the field at 8 mV per uT.

Every figure here comes from one ``signoff run signoff/mi_channel.toml``, made by ``make
test`` in ``bash .ci/run`` on a fresh clone of commit 8405cd3, unless its text names another
run. The op-amp, comparator and
capacitor bank are simulated from their extracted layouts, and every other block from its
schematic with junction areas and estimated wire loads. The noise figure is an estimate
from ``.noise``. Figures marked *model* come from the Python model, whose parameters come
from block decks run at the same corner, and figures marked *logic* from the RTL in Icarus or
from the logic's OpenROAD flow. The plots were drawn by ``make plots`` from the same run's
folders.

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
     - Active-low reset, restarts the wait and the search; its release is synchronised to
       CLK inside, so the wait is 24 frames in either clock phase
   * - RECAL
     - input
     - A rise while sensing runs the search again and returns to sensing
   * - IBIAS
     - input
     - 10 uA into the pin, sets the delay line's tap step
   * - MANUAL, TAP_SET[3:0]
     - input
     - Select TAP_SET in place of the calibrated tap outside the search. MANUAL held high
       through the whole wait skips the search and senses at TAP_SET
   * - WIRE
     - output
     - Wire current to the MI head
   * - COIL_P, COIL_N
     - input
     - Coil of the MI head, driven through R_fb (387 ohm each at tt) from VOUT_P and VOUT_N
   * - TAP[3:0]
     - output
     - Tap in use
   * - CAL_DONE, CAL_FAIL
     - output
     - Search finished, and search ended without a peak (see below)
   * - VOUT_P, VOUT_N
     - output
     - Feedback buffer outputs: both at VCML = VDD/4 while calibrating, VCML +- VOUT/2
       while sensing, with VOUT = 8 mV per uT of field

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
   * - Head
     - 33 ohm and 5 nH of wire, a coil resonance near 50 MHz with a Q near 4, 40 ohm of
       coil resistance, 10 mV of ring for a 50 mA edge for each uT of field at the wire,
       and a coil constant beta of 0.1 uT per uA
   * - Field
     - +-50 uT while sensing. The search needs the 10 uT calibration field at the head,
       which the benches apply while FB is low. A larger field during a search can end it
       at a wrong tap without CAL_FAIL, or see no fall (see Limitations)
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
until HOLD's feedback switches open at the end of HOLD, clocks its common-mode feedback and
adds its HOLD compensation, so the noise that HOLD leaves on C0 is that of a slower loop.

The coil, the C1 plates and the summing nodes sit at VCML = VDD/4, which the op-amp's
divider makes. There the NMOS sampling gates have about 0.8 V of overdrive even at 1.62 V
and 0 C, so C1 tracks the coil within 0.1 ns at every corner. The op-amp's PMOS follower
outputs drive only the comparator, outside every feedback loop. The feedback buffer holds
both VOUT pins at VCML while FB is low, so the coil sits at VCML through R_fb.

The sample that AMP moves is C1's charge at the sampling instant. C1's reference plate
floats from then on while its coil plate still follows the coil, and the plate's own
capacitance takes 6.6 % of each later move, so a reading of C1 later in the frame is lower
than the charge that AMP moves. The benches and the model read C1 0.3 ns after SMPL falls.

Calibration
~~~~~~~~~~~

After RST_N is released the channel waits 24 frames for its bias and common-mode loops.
Then CE turns the op-amp into the calibration amplifier, and each search step takes a pair
of frames. Frame A samples tap k with POL low after C2c is reset, and frame B samples tap
k+1 with POL high. The op-amp then holds G (Vs(k+1) - Vs(k)) with G = 4, and COMP is 1
while the samples still rise. The search steps k up from 0 and keeps k at the first COMP of
0. CAL_DONE then rises, TAP holds the result for as long as RST_N stays high, and the
channel starts sensing at that tap.

.. list-table::
   :header-rows: 1

   * - Decisions
     - TAP
     - CAL_FAIL
     - Meaning
   * - 1 up to k, then 0
     - k
     - 0
     - The samples peak at tap k
   * - 0 at k = 0
     - 0
     - 1
     - No rise was seen: tap 0 opens at least a tap before any peak, so the head gives no
       ring (a shorted or open coil, or no field)
   * - 1 up to k = 14
     - 15
     - 1
     - No fall was seen within the line
   * - RECAL only: no change of sign up to k = 14
     - the previous tap
     - 1
     - The ring was too small against the detector's threshold, or none was seen, so the
       channel keeps sensing at the tap it had

The calibration trace below shows TAP and COMP through the sweep and the search in the
channel bench at tt. The search keeps tap 2 after three pairs.

.. image:: calibration_tt.png

Manual taps
~~~~~~~~~~~

While MANUAL is high outside the search, TAP_SET selects the tap, which is how the sweeps
below were taken. MANUAL does not disturb a search that is running, and after CAL_DONE TAP
follows TAP_SET while MANUAL is high and returns to the calibrated tap when it falls. If
MANUAL stays high through the whole wait, the search is skipped: the channel senses at
TAP_SET from the end of the wait, and CAL_DONE stays low to show that no search ran.

Sensing
~~~~~~~

At the frame boundary where CAL_DONE rises, CE falls and FB rises. From then on every frame
samples the coil at the calibrated tap and AMP moves C1's charge into C2 (3 pF, twice C1) with
POL high. No comparator strobe and no reset of C2 follow, so C2 integrates the samples. C1's
coil plates stay on the coil through AMP, so the charge moved is C1 times the coil's voltage
at the tap less its voltage after the ring has died: the coil current's IR drop, up to
20 mV, cancels. With FB high HOLD neither closes the op-amp's unity-feedback switches nor
takes C2 out of the loop, so VOUT and the coil current stay steady through the frame, and
the op-amp keeps the offset that the last HOLD before sensing stored on C0. The op-amp's 6 pF
compensation stays in, which narrows the integrator's noise band.

The feedback buffer puts the integrator's output across R_loop = 2 R_fb + R_coil. Its two
halves are class-AB amplifiers of gain 1/2 about VCML, so VOUT_P and VOUT_N sit VOUT/2 either
side of VCML, and either side can source or sink the 0.5 mA of full scale. Each frame the
error field B_IN - beta I_coil moves the output by a fraction a of itself, so the loop settles
to VOUT = B_IN R_loop / beta, whatever the coil's sensitivity and the tap. The loop's
bandwidth follows from a by the exact discrete-time formula, about a f_frame / 2 pi for small
a.

A RECAL rise while sensing drops FB and raises CE at the next frame boundary, clears
CAL_DONE and CAL_FAIL and runs the search again. A background field stays at the head, and
below -10 uT the ring inverts, so a RECAL search follows the lobe's sign: if its first
decision is 0 it steps while COMP is 0 and keeps tap k at the first COMP of 1. If no change
of sign is seen by tap 15 it keeps the previous tap and sets CAL_FAIL, and sensing resumes
at that tap. RST_N restarts everything with the power-on rule.

The backgrounds under which a RECAL search is shown to end at the right tap, in the logic
bench's cases and in seeded runs of the model, come from the model, which scales the ring
with the field and has no level-dependent threshold. On the transistors a total field well
above the 10 uT calibration field can make the search fail, as Limitations describes.

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Calibrated tap from the coil voltage's peak
     - at most 1 tap
     - 0.16
     - 0.15
     - 0.05
     - transistors
   * - Calibrated tap from the sweep's peak
     - at most 1 tap
     - 0
     - 0
     - 0
     - transistors
   * - Sampled amplitude's lag behind the coil voltage
     - at most 0.3 ns
     - 0.067
     - 0.091
     - 0.055
     - transistors
   * - Tap 0 ahead of the coil voltage's peak
     - at least 1 tap
     - 2.14
     - 1.83
     - 2.03
     - transistors
   * - Tap step over 1.62 to 1.98 V and 0 to 70 C
     - 1.0 to 2.0 ns
     - 1.30 to 1.49
     - 1.35 to 1.50
     - 1.30 to 1.53
     - transistors
   * - Tap step, 10 fixed-seed mismatch samples
     - 1.0 to 2.0 ns
     - 1.21 to 1.61
     - 
     - 
     - transistors
   * - Op-amp phase margin, calibration AMP and compensated HOLD
     - at least 55 deg
     - 90.0
     - 90.4
     - 89.9
     - transistors
   * - Op-amp phase margin, integrator loops
     - at least 55 deg
     - 79.8
     - 80.6
     - 79.2
     - transistors
   * - Common-mode loop phase margin
     - at least 55 deg
     - 97.4
     - 96.0
     - 98.6
     - transistors
   * - HOLD crossover with its compensation over without it
     - at most 0.5 ratio
     - 0.38
     - 0.38
     - 0.37
     - transistors
   * - AMP settling at the end of the window
     - at least 99.5 %
     - 99.99
     - 99.91
     - 100.00
     - transistors
   * - Bias start-up
     - at most 10 us
     - 4.1
     - 7.6
     - 3.1
     - transistors
   * - Detector offset, sigma of 30 samples
     - at most 3 mV
     - 1.27
     - 1.45
     - 1.20
     - transistors
   * - Detector noise, estimate from ``.noise``
     - at most 300 uVrms
     - 242
     - 213
     - 280
     - transistors
   * - Supply power in calibration, wire excluded, logic included
     - at most 1.5 mW
     - 1.41
     - 
     - 
     - transistors and logic
   * - Model's sampled amplitude at its tap against the transistors'
     - at most 5 %
     - 0.45
     - 0.02
     - 0.16
     - model
   * - Model's tap against the transistors' calibrated tap
     - at most 1 tap
     - 0
     - 0
     - 0
     - model
   * - Model's best-fit time offset against the transistors' sweep
     - at most 0.25 taps
     - 0.12
     - 0.13
     - 0.12
     - model
   * - Model's tap from its own coil peak, block decks only
     - at most 1 tap
     - 0.10
     - 
     - 
     - model
   * - Calibration success over 1,000 model runs, 10 % f_res spread (stretch)
     - at least 99 %
     - 100.0
     - 99.9
     - 100.0
     - model
   * - Error field left once a +50 uT step has settled (see below)
     - at most 1 %
     - 0.069
     - 0.108
     - 0.041
     - transistors
   * - Loop bandwidth at the sensing tap
     - at least 100 kHz
     - 267
     - 174
     - 408
     - transistors
   * - Recovery after a +100 uT overload
     - at most 20 frames
     - 7
     - 8
     - 5
     - transistors
   * - VOUT's move through HOLD at full scale
     - at most 1 %
     - 0.18
     - 0.22
     - 0.23
     - transistors
   * - Field noise floor at the sensing tap, estimate from ``.noise``
     - at most 20 pT/rtHz
     - 34.7
     - 36.6
     - 35.5
     - transistors and model
   * - Supply power sensing at zero field, wire excluded, logic included
     - at most 1.5 mW
     - 1.42
     - 
     - 
     - transistors and logic
   * - Model's per-frame loop gain against the transistors'
     - at most 10 %
     - 1.5
     - 8.5
     - 6.4
     - model
   * - Coil IR drop left in the integrated sample
     - at most 5 %
     - 0.007
     - 0.041
     - 0.104
     - transistors
   * - Feedback buffer's current into R_loop past full scale
     - at least 0.5 mA
     - 0.61
     - 0.54
     - 0.66
     - transistors
   * - Feedback buffer's closed-loop peaking
     - at most 1 dB
     - 0.0
     - 0.0
     - 0.0
     - transistors
   * - Logic bench failures against the model
     - 0
     - 0
     - 
     - 
     - logic
   * - Unknown logic outputs after reset
     - 0
     - 0
     - 
     - 
     - logic
   * - Logic setup slack, slow and fast libraries, 5 % derate
     - at least 0 ns
     - 1.249
     - 
     - 
     - logic
   * - Logic hold slack, slow and fast libraries, 5 % derate
     - at least 0 ns
     - 0.106
     - 
     - 
     - logic
   * - Logic routing and DRC violations
     - 0
     - 0
     - 
     - 
     - logic

The channel bench gives the calibration, lag, power and model comparison rows, the taps
bench the step, the opamp_ac bench the margins and the HOLD compensation, the settling bench
the AMP settling, the startup bench the start-up time (the worse of a 1 us supply ramp and a
start from the bias's zero-current state, sampled once a frame), the offset and noise benches
the detector rows, the model bench the model's own tap, the sense bench the sensing rows, the
coil_cds and fb_buffer decks their own rows, the logic bench the logic rows and the flow bench
the slack and routing. The offset bench finds each sample's threshold within 0.5 mV by five
decisions of a successive approximation.

HOLD's first half, from mid-s1 until CMCLK adds the compensation at s2, runs at unity
feedback without it and is not in the row of the calibration phase margin. Its margin is
lower, and on the extracted op-amp, loaded as in the analog top, it falls below 55 degrees at
tt and ff_hot. That was found by a run outside the project's benches: the opamp_ac deck
prints this loop's margin as ``pm_hold_open_deg`` with the detector's own loads only, without
the feedback buffer, R_fb and the coil, and no row judges it.

The sense bench of that run printed the error field's move from the zero-field frames that
precede the step (0.68, 0.96 and 0.65 %). After a MANUAL skip the zero-field error had not
settled in those frames (-0.31, -0.42 and -0.30 uT), so the row now takes the settled error
itself, and the figures above were recomputed from the same run's sense tables by the current
bench code.

Sensing performance
-------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - This channel, tt / ss_cold / ff_hot
     - The seed chip
   * - Range
     - +-50 uT (0.5 mA, VOUT +-407 mV at tt)
     - +-120 uT
   * - Bandwidth
     - 267 / 174 / 408 kHz at tap 2
     - 31 kHz
   * - Linearity, best-line deviation over -50 to +50 uT
     - 0.014 % of full scale at tt (``runs/linearity.rst``)
     -
   * - Noise floor, estimate from ``.noise``
     - 34.7 / 36.6 / 35.5 pT/rtHz (project limit 20)
     - 8 pT/rtHz
   * - Dynamic range, full scale over the rms noise in the bandwidth
     - 69 dB at tt
     - 99 dB
   * - Supply power at zero field, wire excluded
     - 1.42 mW at tt
     - 1.97 mW

The seed chip's figures are those that *An Automatic Loop Gain Enhancement Technique in
Magnetoimpedance-Based Magnetometer* reports for its single-coil loop. Its range and noise
come with a larger coil constant and a longer integration, so its bandwidth is a tenth of this
channel's.

.. image:: step.png

The error field after a +50 uT step, frame by frame. Dots are the transistors (sense bench),
lines the loop model run from the same corner's block decks with the feedback buffer's step
gain. The first frame's error falls by the per-frame loop gain a: 0.55, 0.41 and 0.68 at tt,
ss_cold and ff_hot, against the model's 0.54, 0.38 and 0.64. The step tables were redrawn from
the run's tables by the current bench code, whose model clips VOUT at the buffer's measured
swing.

.. image:: loop_taps.png

The model's bandwidth (solid) and noise floor (dashed) at every tap, with the transistors'
bandwidth at tap 2. Taps 6 to 13 sample the inverted lobe or a zero crossing, where the loop
would not settle, and are left out. The calibrated tap gives the widest band and the lowest
floor at every corner.

At full scale at ss_cold VOUT_N sits 205 mV above VSS and VOUT_P 874 mV below VDD, and the
op-amp's comparator followers reach within 44 mV of VDD, which leaves the comparator idle
while sensing. VOUT moves by 0.18 to 0.23 % of full scale through HOLD, apart from a spike of
40 to 57 mV under a nanosecond as the sampling gates open. The loop recovers from a +100 uT
overload held for three frames within 7, 8 and 5 frames. The coil's IR drop reaches the
integrated sample at under 0.11 % of itself (coil_cds deck).

Tap sweep
---------

.. image:: sweep.png

The channel bench sweeps all 16 taps under MANUAL during the wait and then runs the
search. Dots are the transistors' samples at the sampling instant, lines the model's, squares the calibrated
taps and dotted lines the coil voltage's peak at each corner. The sampled amplitude peaks at
the tap nearest the coil voltage's peak, and the search keeps that tap at every corner.

Detector offset and noise
-------------------------

.. image:: offset.png

Each dot is one fixed-seed mismatch sample of the offset bench, the signed difference
Vs(k+1) - Vs(k) at which COMP flips. Without mismatch the threshold is +0.5, -0.5 and
+0.5 mV at tt, ss_cold and ff_hot with the five decisions of this bench.

.. image:: noise.png

The noise is an estimate: ngspice has no periodic noise analysis, so each phase that
leaves noise on a capacitor gets its own ``.noise`` run, referred to the channel input. HOLD
dominates, as the op-amp's noise frozen on C0 reaches the input through AMP's noise gain.

Model
-----

``apposite_peak/model.py`` holds the channel's equations: the head's damped ring driven by
the wire current's ramp and scaled by the field, the coil pins and C1 following it through
the measured lags, the share of the ring that the coil's load leaves at the pins, the step
that the sampling gate leaves on C1, tap quantization at the measured tap instants, the
detector's threshold and noise for each decision, the delay line's jitter, and the search
decision by decision, with the RECAL rule beside the power-on one.
``apposite_peak/loop.py`` holds the sensing loop: one integration a frame, the per-frame
loop gain a = (C1/C2) S g beta / R_loop, the exact bandwidth of the discrete loop, clipping
and recovery, the staircase's linearity and the noise floor over the taps. Each parameter comes
from a block deck run at the same corner inside the bench, and the bench prints it with the
deck's name.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block deck
     - tt
     - ss_cold
     - ff_hot
   * - Wire current's step
     - ``benches/frontend.spice``
     - 52.9 mA
     - 47.3 mA
     - 58.5 mA
   * - Wire edge, centroid of dI/dt after FIRE
     - ``benches/frontend.spice``
     - 0.479 ns
     - 0.608 ns
     - 0.407 ns
   * - Coil pins' lag, C1's lag
     - ``benches/frontend.spice``
     - 36, 63 ps
     - 41, 84 ps
     - 31, 53 ps
   * - Ring kept at the pins under R_fb and the feedback buffer
     - ``benches/frontend.spice``
     - 0.995
     - 0.997
     - 0.993
   * - Calibration gain C1/C2c, integrator gain C1/C2
     - ``benches/cap_ratio.spice``
     - 3.987, 0.500
     - 3.989, 0.500
     - 3.986, 0.500
   * - Detector threshold without mismatch
     - ``benches/offset.spice``
     - +0.5 mV
     - -0.5 mV
     - +0.5 mV
   * - Detector noise
     - ``benches/noise.spice``
     - 242 uV
     - 213 uV
     - 280 uV
   * - Frame noise in sensing, tracked sample and AMP
     - ``benches/noise.spice``
     - 365 uV
     - 346 uV
     - 410 uV
   * - One delay stage's jitter, estimate from ``.noise``
     - ``benches/jitter.spice``
     - 4.1 ps
     - 0.66 ps
     - 5.6 ps
   * - Feedback buffer's gain over a step's first frame
     - ``benches/fb_buffer.spice``
     - 0.84
     - 0.73
     - 0.79

The jitter deck now bisects its input to the stage's switching point. Its DC sweep alone had
left the output at 1.74 V at tt, where the stage does not switch, and the earlier figures of
0.27 and 0.17 ps at tt and ss_cold came from that. At ss_cold the bisected figure stays low;
its cause was not looked for.

The success rate draws f_res evenly within 10 % of 50 MHz for each of 1,000 seeded runs,
with the detector's threshold spread by the specification's 3 mV sigma around the corner's
own, a noise draw for each decision and jitter on each tap instant. A run succeeds when it
ends within one tap of its ring's peak without CAL_FAIL.

Logic
-----

``rtl/mi_logic.sv`` is the frame sequencer, the search and the modes. A two-flop synchroniser
asserts the reset at once and releases it on CLK's falling edge, the edge of the mode
registers, so the wait is 24 frames whichever clock phase RST_N is released in. CE, FB, TAP,
CAL_DONE and CAL_FAIL change only at mid-s7, 468.75 ns after FIRE. The logic bench runs the
RTL in Icarus against the model: the design review's sign-chain sequences, a peak at tap 14,
no ring at all, seeded rings with f_res, threshold and noise drawn, RST_N pulsed during the
search, MANUAL and TAP_SET changed during it, the MANUAL skip, and RECAL searches under
backgrounds of -30, -10 and +30 uT with both lobe signs. It checks each tap, flag, decision
and frame count against the model, POL, RST2, STROBE, CE and FB in every frame, and the wait's
length for a release in each clock phase. Its reset test counts the outputs that are unknown
from power-up, while reset is held and for four frames after its release.

The flow takes the logic through OpenROAD-flow-scripts on sky130hd with the slow (ss,
1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) libraries and a 5 % derate. The flow bench times
the routed design with one library loaded at a time: 1.249 ns of setup slack and 0.106 ns of
hold slack. The logic takes 0.069 mW at 16 MHz by the flow's power report (the fast library,
OpenSTA's default switching activity), which the supply power includes.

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
     - 260 x 309 um
     - phase margin in HOLD at unity feedback with CMCLK high 98.9 / 103.4 / 99.7 deg
   * - comparator
     - 16.7 x 15.4 um
     - decision time at 1 mV 2.27 / 3.22 / 1.84 ns
   * - cap_bank
     - 159 x 279 um
     - calibration gain 3.987 / 3.989 / 3.986

.. image:: layout_ota.png
   :width: 45%
.. image:: layout_comparator.png
   :width: 25%
.. image:: layout_cap_bank.png
   :width: 25%

The op-amp's input pair is one interdigitated array with a dummy at each end, and its
twin devices sit side by side with mirrored wiring. The twins MP3/MP4, MP14/MP15 and
MP14C/MP15C have odd finger counts and are drawn as mirror images of each other, which swaps
their source and drain sides, and the HOLD compensation's switches MXP and MXN are one finger
each. Clock tracks keep 2.4 um from quiet nets. The comparator's input pair is interdigitated
with dummies, and the capacitor bank's 375 fF units form a common-centroid array in a ring of
dummies, with VSS shields between summing-node and output wires. C2's eight units a side take
two rows of their own at the array's edges, each with two dummies, so that C2 shares the
array's centre with C0, C1 and C2c.

The feedback buffer, the wire driver, the delay line and its bias, the tap MUX and the
sampler's gates run from their schematics with estimated wire loads.

Power
-----

At tt the channel draws 1.340 mW from VDD and VDD_DRV over the search's frames once the
wire's own dissipation is taken off, the feedback buffer's 39 uA of rest current included.
The logic's 0.069 mW from the flow's power report is added to that, which gives the judged
1.409 mW against 1.5 mW. Sensing at zero field the channel draws 1.418 mW with the logic. At
full scale the coil current adds about 0.9 mW from VDD. The wire driver's last stage is sized
for a pull-up resistance near 1 ohm, because its conduction loss during the 62.5 ns pulse
counts in this figure and the wire's does not.

Limitations
-----------

The field noise floor is 34.7 to 36.6 pT/rtHz against the project's 20. The op-amp's noise
above the integrator's loop bandwidth sets it (``runs/sense_noise.rst``). Without mismatch
the detector's threshold is within 0.5 mV of zero at every corner at the channel's coil level,
but at ss_cold it moves to -10.5 mV at a coil level of 150 mV (``runs/detector_offset.rst``).
A search under a field larger than the 10 uT calibration field, at power-on or by RECAL under
a background, can therefore fail, ss_cold first: it ends a tap or more late without
CAL_FAIL, or sees no fall. A RECAL under a background that leaves a total field within about
6 uT of zero can end at a wrong tap without CAL_FAIL, in up to 24 % of seeded model runs at
-12 uT. After a MANUAL skip the zero-field error settles over about ten frames. The whole CI
takes longer than its 45 minutes. All of these stand in ``signoff/pending``.

While sensing, OCK stays high, so the op-amp's switched-capacitor common-mode feedback is not
refreshed and C0 is not sampled again. Both hold their charge through the benches' tens of
microseconds. Over longer sensing their leakage is not simulated, and a periodic RECAL
refreshes both.
