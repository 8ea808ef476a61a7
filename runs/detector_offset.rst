Detector offset
===============

The detector_offset row (sigma of 30 fixed-seed samples at most 3 mV) was met by the
first landing on the schematic, and was missed at ss_cold on the extracted detector in
``bash .ci/run`` on a fresh clone of the commit that decoupled the op-amp's bias lines
(``signoff run signoff/mi_channel.toml``, offset bench). Those figures are these.

.. list-table::
   :header-rows: 1

   * - Corner
     - sigma
     - Samples at exactly 0.125 mV
     - Other samples
   * - tt
     - 2.55 mV
     - 20 of 30
     - -3.1 to -7.4 mV
   * - ss_cold
     - 3.42 mV
     - 8 of 30
     - -3.9 to -9.9 mV
   * - ff_hot
     - 1.60 mV
     - 2 of 30
     - -4.4 to 2.9 mV

Analysis of the records, without a new run
------------------------------------------

The search starts at a difference of 0 mV with steps of 8, 4, 2 mV and so on. A result of
exactly 0.125 mV is the one sequence of a first decision of 0 followed by decisions of 1
only. A sample whose threshold is negative gives that sequence whenever its first decision
is wrong, because every later difference is positive and so above its threshold. The
first decision is taken in the first frame pair after the operating point, before the
op-amp and its common-mode feedback have run a full frame, so it is the likely wrong one.
The samples at 0.125 mV would then hide negative thresholds, the true spread is wider
than printed at tt, and the detector has a systematic negative offset of a few millivolts,
which the corner crossings also show at 1.98 V (``runs/corner_crossings.rst``). The
nominal run's own 0.125 mV is the same sequence and may hide a negative threshold too.

Attempt 1
---------

The search's first decision now follows two whole frame pairs, and the run is 2 us longer.
It was run with ``signoff sim signoff/mi_channel.toml offset --corner C --samples 30`` at each
corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - sigma
   * - tt
     - 1.75 mV (every sample from -7.4 to -0.4 mV)
   * - ss_cold
     - 1.89 mV
   * - ff_hot
     - 1.60 mV

The row is met at every corner. Without mismatch the offset is -2.6 mV at tt
(``--samples 0``), so the detector has a systematic offset that the earlier search hid. Its
cause is not found yet, and it stands in ``signoff/pending`` as ``offset_systematic``.

Attempt 2: the frames of a pair, and a shorter search
-----------------------------------------------------

What was read. With the search held at a difference of zero (a copy of the deck that
``signoff sim signoff/mi_channel.toml offset --corner ss_cold --samples 0`` wrote, with
``s_first = 0``, run by ngspice alone), COMP's input at the strobe of each frame B was
+25 mV with both frames at 100 mV of coil level, +13.3 mV at 50 mV and -4.3 mV at 0 mV.
The offset grows with the level, so the two frames of a pair are not amplified alike: 0.29
mV at COMP for each mV of level, about 7.7 % of the signal referred to the coil. CMCLK fell
at mid-s3, 31 ns after HOLD's feedback switches had opened and C2c had returned, so the
HOLD compensation stored the output that C2c held and carried it into the next HOLD. The
same copy with CMCLK falling at s3 gave -6.0 and +4.3 mV at 0 and 100 mV (0.10 mV/mV), which
confirmed the cause.

What changed.

- The channel gates the op-amp's CMCLK with hs, the enable of HOLD's unity-feedback
  switches, through a NAND and an inverter, so the compensation opens with the switches,
  after the sampling instant of HOLD's noise and before C2c returns. The gate first stood in
  the channel's netlist, with a copy in the offset bench, and now sits in the sampler, which
  makes hs, so both use the same cell. The slope is 0.12 mV/mV at ss_cold (COMP at -6.2 and
  +5.6 mV for 0 and 100 mV).
- The op-amp is drawn with fingers of 8 to 10 um in its largest devices (259 extracted
  transistors become 186), which cuts every bench's run time.
- The bench's search takes its first decision in the second whole frame pair: with the
  search held, COMP's input there lay within 0.3 mV of its later value at all three
  corners. Six decisions from 8 mV left the threshold within 0.25 mV, and the result is
  read from the master hold. The holds switch on edges that the phases already have. A
  sample took 7.36 us of simulated time in place of 9.36 us. The figures below are of this
  bench.
- For the whole CI's 30 minutes the search was then cut to five decisions (within 0.5 mV,
  which adds under 0.3 mV rms to each sample) in 6.36 us, with steps of up to 10 ns between
  the phases' edges. The 10 ns steps gave the same nominal thresholds as 5 ns steps at all
  three corners. In the whole CI run of commit 5027282 (``runs/cpu_time.rst``) this last
  bench gave a sigma of 1.48, 1.57 and 1.67 mV at tt, ss_cold and ff_hot, with samples from
  -1.5 to +4.5, -4.5 to +1.5 and -1.5 to +5.5 mV.
- The clock's gate then moved from the channel's netlist into the sampler. The nominal
  threshold at tt (+0.5 mV) and the noise figure stayed the same to the last digit, but the
  devices' order changed, and with it each seed's mismatch draw. The whole CI run of commit
  6f36caa gave a sigma of 1.63, 1.44 and 1.83 mV, with samples from -2.5 to +3.5, -4.5 to
  +1.5 and -3.5 to +4.5 mV. The spread between the two runs is that of two sets of 30
  samples.

Nominal offsets (``--samples 0``) after the change, against before it:

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - After
   * - tt
     - -1.75 mV
     - +0.75 mV
   * - ss_cold
     - -6.6 mV
     - -1.75 mV
   * - ff_hot
     - +0.125 mV
     - +0.75 mV

The "before" column is the bench of attempt 1 on the op-amp of fingers 8 to 10 um, except
at tt, which is the new bench before the gating.

Sigma of 30 samples, ``signoff sim signoff/mi_channel.toml offset --corner C`` after the
change:

.. list-table::
   :header-rows: 1

   * - Corner
     - sigma
     - Samples
   * - tt
     - 1.47 mV
     - -1.75 to +4.75 mV
   * - ss_cold
     - 1.52 mV
     - -4.75 to +1.75 mV
   * - ff_hot
     - 1.63 mV
     - -1.75 to +5.25 mV

The row is met at every corner. The spread grew against runs of the shortened search
before the gating (1.02, 1.21 and 1.18 mV at tt, ss_cold and ff_hot), while the means moved
toward zero.
The remaining slope of 0.12 mV/mV at ss_cold is not explained yet; a residue of HOLD's
settling from frame A's output would give it, and the offset_systematic row stays in
``signoff/pending`` with these figures.


Attempt 3: C2c switched at both plates, tried and withdrawn
-----------------------------------------------------------

What was read. Copies of the deck that ``signoff sim signoff/mi_channel.toml offset --corner
ss_cold --samples 0`` wrote, with the search held at a difference of zero (``s_first = 0``)
and run by ngspice alone, saved C2c's switched top plates and the outputs through frames A and
B. In frame B's HOLD the outputs move by frame A's whole swing (OUT_N from 990 to 774 mV and
OUT_P from 590 to 773 mV at 100 mV of coil level), and C2c's floating top plates follow them
(c2p from 454 to 240 mV, c2n from 454 to 616 mV). C2c's switches to the summing nodes then
close in AMP from a level that grows with the coil level. The HOLD residue on C0 was also
read: 1.1 mV at the end of frame B's HOLD against 0.4 mV in frame A, at 100 mV of level.

What was tried, each in the same copies at ss_cold and in copies of the tt deck:

.. list-table::
   :header-rows: 1

   * - Change
     - COMP's input at 100 mV against 0 mV, tt
     - The same, ss_cold
   * - None (the design as it stands)
     - -2.1 against -2.8 mV (0.007 mV/mV)
     - +4.5 against -4.4 mV (0.089 mV/mV)
   * - C2c also switched at its output-side plates (gates of W 40/70 um on C2c's enable), so it
       floats whole in HOLD, with the reset across its plates
     - -12.6 against -2.5 mV (-0.10 mV/mV)
     - -3.2 against -3.5 mV (0.003 mV/mV)
   * - The same with the output-side gates opening three inverter delays after the top-plate
       gates
     - -1.2 against -2.9 mV (0.018 mV/mV)
     - +4.4 against -3.8 mV (0.082 mV/mV)

With C2c switched at both plates, ``signoff sim signoff/mi_channel.toml offset --corner C
--samples 0`` gave +5.5, +1.5 and +7.5 mV at tt, ss_cold and ff_hot, against +0.5, -1.5 and
+0.5 mV for the design as it stands. The phase margins at ss_cold (``opamp_ac``) and the noise
at ff_hot (291.3 uV) still met their rows.

The slope follows the order in which C2c's gates move charge at the start of HOLD, and that
order shifts with the corner, so no change of this kind removed it at both corners. The change
was withdrawn, and the design is the one of attempt 2. Its figures stand as the best: a
nominal offset of +0.75, -1.75 and +0.75 mV at tt, ss_cold and ff_hot, and a frame gain
difference of 0.12 mV at COMP for each mV of coil level at ss_cold (0.09 mV/mV in the held
copies above). offset_systematic stays in ``signoff/pending`` after these three attempts.

Attempt 4: the HOLD compensation's switch
-----------------------------------------

A reading of the op-amp found that the switch adding its 6 pF HOLD compensation (NMOS W 4,
standard threshold) barely conducted at the output common mode at ss, 1.62 V and 0 C, so the
compensation acted through kilo-ohms while frame B's step still slewed in HOLD. The switch is
now an LVT NMOS of W 12 beside a PMOS of W 12 (one finger each, see ``doc/failures.rst``). At
ss_cold, 1.62 V and 0 C the HOLD loop's crossover is 14.1 MHz with the compensation in against
37.1 MHz without it (``signoff sim signoff/mi_channel.toml opamp_ac --corner ss_cold --at
vdd=1.62 --at temp=0``).

.. list-table::
   :header-rows: 1

   * - Run (offset bench, five decisions, no mismatch)
     - tt
     - ss_cold
     - ff_hot
   * - Before, coil level 100 mV
     - +0.5 mV
     - -1.5 mV
     - +0.5 mV
   * - With the new switch, coil level 100 mV
     - +0.5 mV
     - -0.5 mV
     - +0.5 mV
   * - With the new switch, coil level 50 and 150 mV
     -
     - +1.5 and -10.5 mV
     -

The rows came from ``signoff sim signoff/mi_channel.toml offset --corner C --samples 0`` and,
for the other coil levels, ``--at level_a=0.05,0.15`` at ss_cold. At the channel's own level
(the ring sampled near 100 mV) the threshold is now within the search's 0.5 mV step of zero at
every corner. At 150 mV the threshold moves by 10 mV, so a level dependence remains at
ss_cold above the channel's level. Its cause was not looked for in this attempt.
offset_systematic stays in ``signoff/pending`` with these figures.
