Design failures
===============

Each failure met while designing the channel is kept here with its cause and fix.

Op-amp
------

Second stage latched at unity feedback
   A common-source second stage latched when the op-amp was closed at unity feedback
   with a low input common mode. The input pair turned off, the first stage's output
   rose and pulled the outputs further down. The second stage is now a differential
   pair with its own tail, and the first stage has a common-mode loop of its own.

Positive common-mode loop
   The second stage's tail sat near triode at 0.18 V, so the output common-mode loop
   had a gain of about -150 with the wrong sign. The first stage's common-mode target
   was raised by 0.3 V (resistor RREP) and the tails were made longer.

Outputs latched high
   The first stage's common-mode feedback acted on the sinks and could not make up a
   shortfall of the top sources, which starved the cascode. The feedback now steers a
   large share of the top PMOS sources.

Bias stuck near zero at 1.62 V
   With pfet_01v8 (threshold near 1 V at the slow corner) the beta multiplier had an
   operating point near zero current. The core and its mirrors use LVT PMOS devices.

Slow common-mode start-up
   VCM came from a 55 kohm divider and settled slowly against C0 and its decoupling
   capacitor. The divider now draws 16 uA.

Common-mode injection corrupted the loop gain
   In the AC bench, single-ended Tian quantities were disturbed by the common-mode
   injection run at the same time. The bench takes differential quantities and a form
   of the double-injection formula that divides by nothing near zero.

Model bin with a negative saturation velocity
   A pfet_01v8 of 3.5 um fingers at L = 1 um falls in a model bin whose saturation
   velocity is negative, and ngspice stops with a BSIM fatal error. Fingers of 3 or
   5 um are used.

Sampler and comparator
----------------------

Comparator hysteresis
   The NAND latch loaded the StrongARM outputs differently in each of its states, which
   gave more than 3 mV of hysteresis. Inverters now buffer the StrongARM outputs, and a
   NOR latch follows them.

Gain error in frame B
   The C2c select switch sat on the output side, so its injected charge followed the
   held output and cost 6 % of frame B's gain, or -5.5 mV at the input. The select
   switches now sit on the summing-node side, where they always open at the same level.

Break-before-make margin
   The HOLD edges relied on a delay cell with about 0.3 ns of margin to open one switch
   before the next closed. Each enable now waits for the driven gate of the other.

Successive-approximation step halved
   In the offset bench, charge sharing between the master and slave holds halved every
   step of the search. The master hold is buffered.

Op-amp outputs at the rail in the benches
   The operating point at unity feedback put the op-amp's outputs at a rail and pulled
   VCM to 0.62 V. The offset and noise benches start at mid-HOLD, tie the op-amp's
   common-mode sense nodes to their settled charge through 1 Gohm, and set nodesets.

Comparator noise
   The first comparator sizing gave 440 uV at the input of the detector. The input pair
   is now W 32 um and the tail W 1 um L 1 um, which gives 40 uV.

Delay line, tap MUX and wire driver
-----------------------------------

Bias pulled along the line
   With the starving transistor next to each stage's output, every turn-on pulled VBN
   down, so later stages ran up to 7 % faster. A 5 pF decoupling capacitor still left
   3 %. The starving transistors now sit at the rails, and 200 fF holds each bias line.

Second inverter tripping near threshold
   A standard-threshold second inverter switched slowly at ss, 1.62 V and 0 C, which
   added 0.44 ns a stage (0.16 ns at tt). An LVT inverter with a strong PMOS cut the
   step's spread over corners.

Steps alternating with the code
   Taps wired straight into the transmission-gate tree saw the selected branch's load
   on even or odd taps only, so steps alternated between 1.43 and 1.50 ns. One inverter
   a tap now isolates the line from the tree.

Skew between SMPL and SMPL_B
   An always-on transmission gate in the SMPL path made SMPL fall 94 ps after SMPL_B
   rose (147 ps at ss_cold). Without it, and with resized gates, the two cross within
   3 ps.

Driver on-resistance
   The kit's junction-area template gave 1.16 ohm at 3300 um, so the output PMOS is
   3840 um wide for 1.0 ohm.

FIRE pulse shorter than SW in the taps bench
   A FIRE pulse that ended before SW let SMPL rise and fall twice a slot. FIRE now stays
   high until SW falls, as in slot s0.

Channel and benches
-------------------

Print step taken as the largest time step
   ngspice uses the transient's print step as its largest time step when none is given,
   so ``tran 50p`` in the channel bench forced at least 400,000 points and ran past an
   hour. The print step is 0.5 ns and the edges refine the step, and KLU cut a further
   quarter of the run time.

Benches over their time budget
   The channel bench takes about 20 CPU minutes at tt against 15, the taps bench about
   35 s a run against 30 s, and the offset bench about 31 s a sample against 20 s (all on
   a shared machine). The records are in ``runs/cpu_time.rst``.

Marginal decision at the slow corner
   At ss_cold the mid-rail sampling gates and the coil's 40 ohm tracked C1 with a time
   constant near 0.5 ns, so the sampled amplitude peaked later than the coil voltage,
   between taps 2 and 3, and the search kept tap 3, 1.13 taps from the coil voltage's
   peak. The sampled side now sits at VCML = VDD/4, where the NMOS gates have 0.8 V of
   overdrive, and the channel bench prints the tracking lag.

Frame B's gain 8 % high
   The HOLD compensation was first switched in with CMCLK at the start of s1, while
   C2c still held frame A's output. The charge step upset the op-amp for longer than the
   31 ns before HOLD, the summing node had not recovered when HOLD opened C2c, and the
   nominal offset came out at -9.6 mV. CMCLK now rises at s2, once HOLD has settled the
   big step, and falls when AMP starts at mid-s3.

HOLD compensation storing the output that C2c holds
   With CMCLK falling at mid-s3, the HOLD compensation stayed on the outputs for 31 ns
   after HOLD's feedback switches had opened, while C2c again held the frame's output. It
   carried that output's charge into the next HOLD, so the two frames of a pair started
   HOLD from different states. At ss_cold, with the search held at a difference of zero,
   COMP's input moved by 0.29 mV for each mV of coil level, and the nominal offset was
   -6.6 mV. The sampler now gates the op-amp's CMCLK with hs, the enable of its
   unity-feedback switches, so the compensation opens with them and stores the HOLD level
   in every frame. The slope fell to 0.12 mV/mV and the nominal offset to -1.75 mV at
   ss_cold (``runs/detector_offset.rst``).

HOLD bandwidth held up by the zero resistor
   With 2.2 kohm in series with the Miller capacitors, gm1 times the resistor was near
   1, so the HOLD loop's gain stayed flat above the capacitors' corner and crossed over
   at 98 MHz whatever the compensation. The resistor is now about 0.55 kohm, just above
   1/gm2.

AMP slewing on the cascode branch
   Each folded branch carried 5 uA, which slewed the Miller capacitor at 2.8 V/us, so
   the largest step of frame B took most of AMP. The branches now carry 11 uA.

Settling reference drifting in the bench
   The 1 Gohm DC path from each output to the opposite input of the closed AMP loop
   moved C2c's charge by 0.4 % a microsecond, which read as overshoot against a final
   value taken after a microsecond. That loop's DC paths are 1 Tohm.

Stop condition on a node not saved
   ngspice's ``stop when`` reads a vector, so with a save list it printed "no such
   node" at every point and never stopped. The delayed CAL_DONE node is saved too.

Offset bench starting by transient
   C1, C2 and C2c float in HOLD, and so do the search's hold nodes, so every DC method
   failed and the operating point came from ngspice's transient fallback. Weak DC paths
   and latch nodesets now let gmin stepping converge.

Noise over the limit with the drawn capacitor bank
   The bank's VSS shields between summing-node and output tracks, needed to keep the
   calibration gain at 3.99, add about 180 fF to ground on each summing node. The noise
   gain rose and noise_uv at ff_hot went from 288 to 304 uV. More HOLD compensation and
   a smaller zero resistor brought it to 294 uV (``runs/detector_noise.rst``).

Bias kicked by the op-amp's clock wiring
   In the first drawing of the op-amp, clock trunks and tracks ran 0.5 um from the bias
   and CMFB control lines, with 11 fF from CMCLK to BN and to CMC2S, and 23 fF from the
   CMFB replica's node T2R to the bias core's RB node. Every CMCLK edge moved the bias
   current by 10 % and the output common mode by 2.7 %. Clock tracks and trunks now keep
   2.4 um from quiet nets, BN stays in the bias rows, and VREF1, VBP1 and VBP2 each have
   1 pF of decoupling.

HOLD compensation switches kicking the outputs
   Wide switches (W 12 um) on the HOLD compensation, with the PMOS on the op-amp's slow
   internal CK1B, moved the output common mode by 1 % at every CMCLK edge. The switches
   are W 4 um NMOS and PMOS on CMCLK and CMCLK_B, so their clock feedthrough cancels, and
   the inverter that makes CK1B is four times stronger.

Start-up judged on clock spikes
   With its outputs clocked, the op-amp repeats a common-mode pattern every frame (about
   0.6 % between phases and spikes of 1 % for 2 ns at the CMCLK edges), which the start-up
   bench's continuous 1 % band read as never settled. The bench now samples the outputs
   and the bias once a frame, where the circuit has been still for 400 ns, and prints the
   common-mode ripple beside the settling time. The band and the limit are unchanged. The
   bench's old non-overlapping clocks are replaced by CMCLK and its inverse, as in the
   channel.

First-stage CMFB divider
   Doubling the CMFB share of the top sources doubled the gate capacitance under the
   first stage's sense capacitors, and at ss, 1.8 V and 0 C the CMFB loop's gain stayed
   under 1, so opamp_ac found no crossover. The sense and store capacitors are now
   100 fF.

Whole CI over its 30 minutes
   The whole CI took 54 minutes on 8 cores. The opamp_ac bench ran its AMP settling
   transient on all five of its extracted op-amps, 248 s of CPU at each of its 27 points,
   where one op-amp was needed. The extracted op-amp had 259 transistors, because each of
   its 4 to 5 um fingers is a device of its own, and a run of the offset bench, 9.36 us of
   nine frame pairs, took about 100 s of CPU with the default sparse solver. The settling
   transient now has a deck of its own with one op-amp (about 9 s a point, 18 s for opamp_ac's
   loops), the op-amp's largest devices are drawn with fingers of 8 to 10 um (186
   transistors), the offset, startup and opamp_ac benches use KLU, and the offset search
   decides from the second frame pair on, five times, in 6.36 us with steps of up to 10 ns
   (about 50 s a sample). The planted delay-bias fault is judged on the 10 mismatch samples
   at tt in place of 27 sweep points.

Channel bench's samples against its step
   Raising the channel bench's largest step from 0.5 to 2.5 ns moved the samples by up
   to 0.67 mV, while a 0.4 ns run moved them by up to 0.93 mV from the same 0.5 ns run.
   The samples carry that much of the simulator's own edge-timing noise, so the 0.1 mV
   agreement aimed for is not reached at any step (``runs/channel_step.rst``).


Model
-----

Model's sampled amplitude 7 % high
   The first model took the sample as C1's voltage at the tap's instant and read 105.5 mV
   at tap 2 at tt, where the transistors held 98.6 mV. Once SMPL has fallen, C1's reference
   plate floats while the coil plate still follows the coil until HOLD, so the plate's own
   capacitance takes about 6.6 % of every later move. The front-end deck now runs a whole
   frame with SMPL and HOLD at their channel times, fits that share and the pedestal that no
   tap changes, and the model holds 0.934 of C1's voltage plus the pedestal (0.43 % from the
   transistors at tap 2, ``signoff sim signoff/mi_channel.toml channel --corner tt``).

Model's ring peak 37 ps early
   Timed from the wire current's mid-point, the model's ring peaked 4.683 ns after the edge
   and the coil's pins 4.720 ns after it. The wire current settles through its 0.15 ns L/R
   tail, so the centroid of dI/dt lies after the mid-point, and the coil resistance with C1
   delays the pins. The model's ramp is centred on the centroid, and the pins follow the
   resonator through a pole of the lag that the front-end deck reads (4.7198 ns).

Front-end deck stopped at HOLD
   With a largest step of 20 ps the front-end deck stopped at HOLD's edge with "timestep too
   small", although 1 Gohm paths held every floating plate. A largest step of 10 ps runs
   through at every corner.

Detector
--------

C2c switched at both plates
   Floating C2c whole in HOLD removed the frame gain difference at ss_cold, but made one
   of -0.10 mV/mV at tt and raised the nominal offset to +5.5 mV at tt and +7.5 mV at
   ff_hot. Opening the output-side gates later brought the ss_cold difference back. The
   change was withdrawn (``runs/detector_offset.rst``, attempt 3).

Channel and benches, continued
------------------------------

Whole CI over its 30 minutes, again
   With the model, the logic bench and the flow, ``make test`` took 1868 s (31.1 minutes)
   on a fresh clone of commit 140b69f. The flow (170 s) ran ahead of every configuration, and
   the channel's configuration was bound by CPU: besides the three channel transients its
   benches needed about 120 CPU-minutes, the block decks of the channel and model benches
   among them, so the taps and model runs ended 1.5 minutes after the channel runs. The
   flow now runs at the start of the channel's configuration, beside the drawn cells'
   configurations and pytest, and the model bench's own row is judged at tt alone, which
   also shortens its planted fault.

Sensing loop
------------

Model's sampled amplitude read from HOLD
   The channel read C1 two slots into the frame, where its floating reference plate had
   followed 93.4 % of the coil's later moves, and the model fitted that share. The op-amp's
   output after frame A's AMP over -G matches C1's voltage 0.3 ns after SMPL to 0.3 % at tt,
   so the charge follows the sampling instant. Both sides now read the sample there, and the
   model keeps only the step that the gate leaves on C1.

Ring modulated by its own current
   The head's error field first took the whole coil current, so the 50 MHz ring current into
   the sampling capacitors fed back on the ring and raised its peak by 11 % (117.6 mV where
   the model gave 105.8 mV for the same wire current). The head now takes the coil current's
   field through two poles at 10 MHz, which pass a frame's feedback step within 150 ns.

Jitter deck off its switching point
   The jitter deck set its input at the trip point that a 1 mV DC sweep interpolated. Two
   stages give a gain near 1e5, so at tt the stage's output sat at 1.74 V and its noise was
   that of a saturated stage. The deck now bisects the input to mid-rail, and the stage
   jitter reads about 4 ps at tt in place of 0.27 ps.

HOLD compensation switch drawn with fingers
   An LVT switch of W 16 in two or four fingers shorted OUTP to OUTN in the op-amp's layout,
   because the script's track assignment expects one finger for these devices. One finger
   of W 12 draws clean, and the switch's rewrite comes with the op-amp script's rewrite.

Three C2 units a side in a row of six
   C2 of 2.5 C1 needs ten units a side, and the extra six would sit three a side in each of
   two new rows, whose centroid cannot fall on the array's centre under the bank's
   180 degree rule. C2 is eight units, 2 C1, with two dummies in each new row.

Feedback buffer's common-mode loop
   The first feedback buffer was one fully differential amplifier with a class-AB output and
   a resistor-sensed common-mode loop, which had no phase margin at rest and -104 to -119
   degrees at full scale. The buffer is now two single-ended class-AB amplifiers, each a
   difference amplifier of gain 1/2 about VCML, so no common-mode loop is left.

Feedback buffer's standard PMOS
   With pfet_01v8 the class-AB stack needed 0.88 V of VSG at 1 uA (0.96 V at ss_cold) and
   collapsed at 1.62 V. The output, replica and floating PMOS devices are LVT.

Loop gain negative past the first lobe
   At taps 7 to 13 the sample inverts, so a loop held there by MANUAL runs away to a rail.
   The loop model refuses a negative gain and its tap sweep marks those taps.

Logic
-----

Reset synchroniser on the rising edge
   A synchroniser released on CLK's rising edge still gave 23 frames in both phases, because
   the falling-edge mode register saw slot 7 before the first FIRE. It releases on the
   falling edge, and the wait is 24 frames in either phase.

MANUAL stuck high in the logic testbench
   The bench's driver compared a slot counter of -1 before the first FIRE with -1, the value
   that meant no dip, and raised MANUAL, so every case skipped its search. The driver acts
   only once the slot count has started.

Offset bench five times slower
   With FB joined to the op-amp's clock gate by one AND-OR-invert cell (a21oi_2), the offset
   bench took 180 to 400 s of CPU a sample in place of about 40 s, and the channel bench's
   block decks slowed with it, although the gate's logic was unchanged while FB was low. Its
   slower edges clock the compensation switch and the op-amp's switched-capacitor common-mode
   feedback. FB now enters through two OR gates ahead of the original NAND (39 s at tt, the
   same +0.5 mV threshold).
