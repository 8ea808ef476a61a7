Design review
=============

The plan was reviewed twice before design work, by reading and by arithmetic, and the first landing was reviewed from its netlists and waveforms. Each
finding below gives the case that failed, its severity, the fix and the test or run
that covers it now. Rows R1 to R10 come from the first review, rows S1 to S3 from the
second, and rows D1 to D5 and T1 to T4 from the review of the first landing and of the
plan for the corners and the drawn detector. Rows E1 to E9 come from a reading of the
signed-off channel, rows P1 to P6 from the review of the plan for the sensing loop, and row
F1 from a reading of the documents against the channel.
The channel, sense, taps, opamp_ac, settling, startup, offset, noise, coil_cds and fb_buffer
benches named here are entries of ``signoff/mi_channel.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A ring sampled at 51, 87, 100 and 91 mV kept tap 0, because the stop rule
       and the circuit's sign disagreed.
     - high
     - One sign chain for circuit, logic and search. Frame A samples tap k with POL
       low, frame B tap k+1 with POL high, and COMP = 1 means the samples still rise.
     - The logic bench runs ``rtl/mi_logic.sv`` in Icarus against the model's search on
       the sequences of this row (51, 87, 100 and 91 mV give tap 2; a peak at tap 0 gives
       tap 0 with CAL_FAIL; rising samples give tap 15 with CAL_FAIL; a peak at tap 14)
       and on 240 seeded rings, and checks POL, RST2 and STROBE in each frame (row
       logic_bench). ``tests/test_search.py`` checks that every case file has its answer
       there. The channel bench's calibration rows.
   * - R2
     - CDS freezes kT/C of C0 and the op-amp's noise in every HOLD, which a
       four-term estimate left out.
     - high
     - One ``.noise`` run a phase, HOLD of both frames included. C0 is 3 pF a side.
     - The noise bench prints every term beside ``noise_uv``. The detector_noise row.
   * - R3
     - Phase margin was judged only at the AMP feedback factors, not at unity
       feedback in HOLD and reset, and the common-mode loop had no DC path in AC.
     - high
     - opamp_ac breaks every loop, HOLD and reset at unity feedback included, and
       holds the CMFB capacitors at their settled voltages.
     - The three phase-margin rows, which judge every value printed under their names.
   * - R4
     - A magnitude printed a sample hides a large offset, and a static input misses
       the switch asymmetries that the pair does not cancel.
     - high
     - ``offset_mv`` is the signed Vs(k+1) - Vs(k) at which COMP flips, fed at COIL_P
       and COIL_N through the head's resistance with the channel's own phases, found
       inside one transient and printed once.
     - The detector_offset row (sigma of 30 samples).
   * - R5
     - Unequal settling in frames A and B gives an input-referred error near a 100 mV
       sample that a search near zero input cannot see.
     - medium
     - GBW 30 MHz, 70 dB and settling to 99.5 % in AMP. The offset bench works around
       a 100 mV sample in both frames. The HOLD compensation opens with HOLD's feedback
       switches, so it no longer carries one frame's output into the next HOLD.
     - The offset bench's common level, ``gain_db`` and ``gbw_mhz`` beside the margins in
       opamp_ac, and the settling bench's row amp_settling. Runs of the offset bench with
       the search held at 0 and 100 mV of level measure the frames' gain difference
       (``runs/detector_offset.rst``); what remains of it stands in ``signoff/pending``
       as offset_systematic.
   * - R6
     - Nothing tied the calibrated tap to the induced-voltage peak, so a sweep peak
       that lags by a tap could leave calibration two taps off.
     - high
     - ``cal_peak_error_taps`` judges the calibrated tap against the coil voltage's
       peak in the same run.
     - Rows calibration_peak_typical and calibration_peak.
   * - R7
     - The model's chosen tap needed a transistor search that no short bench had.
     - medium
     - One channel command bench runs the sweep and the search, and beside them the
       block decks that give the model its parameters at the same corner, then the model.
     - Rows model_amplitude and model_tap, and the stretch row
       model_calibration_success.
   * - R8
     - ``at`` sweeps replaced the typical point, so 1.8 V and 27 C were never run.
     - medium
     - The ``at`` lists hold 1.8 V and 27 C.
     - Rows tap_step and the three phase-margin rows.
   * - R9
     - The channel's 40 frames and an offset search of separate decisions took longer
       than planned.
     - medium
     - The channel bench has ``minutes = 45``, and the offset search is a successive
       approximation inside one transient.
     - The CPU times recorded under ``runs/``.
   * - R10
     - ``power_mw`` from VDD alone missed the driver's supply and half-on buffers behind
       1.0 V bridges.
     - low
     - ``power_mw`` takes VDD and VDD_DRV less the wire's dissipation, and every bridge
       drives to ``{vdd}``.
     - Row supply_power.
   * - S1
     - With every tap opening after the ring's peak, tap 0 is kept and is also the
       tap nearest the peak, so both tap differences read 0 while 35 % of the
       amplitude is lost.
     - high
     - ``cal_peak_error_taps`` is the time from the calibrated tap's switch turn-off to
       the coil voltage's peak divided by the measured tap step. ``tap0_lead_taps``
       gives how far tap 0 opens ahead of the peak.
     - Rows calibration_peak_typical and calibration_peak, and the project's row
       tap0_lead (at least one tap).
   * - S2
     - A fast supply ramp couples current into the beta multiplier's gate lines and
       starts it without the start-up circuit, so a dead start-up circuit passes.
     - high
     - The startup bench also starts at full supply from the zero-current state and
       reports the worse settling time.
     - Row bias_startup.
   * - S3
     - ``power_mw`` left out the logic, and a 3 ohm driver alone costs about 0.94 mW.
     - medium
     - ``power_mw`` adds the logic's power from the flow's report (the worse of its slow
       and fast corners), and the driver's last stage is sized near 1 ohm.
     - Row supply_power.
   * - D1
     - At ss, 1.62 V and 0 C the mid-rail sampling gates had 290 to 430 ohm, C1
       tracked the coil 0.75 to 0.9 ns late, and calibration kept a tap 1.13 taps from
       the coil voltage's peak.
     - high
     - The coil, the C1 plates and the summing nodes sit at VCML = VDD/4 from the
       op-amp's divider, where an NMOS gate has 0.8 V of overdrive at 1.62 V. The
       feedback resistors hold the coil there, and the C1 bottom plate returns to VCML in
       AMP, so no common-mode charge moves.
     - The project's row sample_lag (``channel.sample_lag_ns`` at most 0.3 ns at every
       corner) and row calibration_peak.
   * - D2
     - The 40-frame channel run ended before a search for a late peak could finish.
     - medium
     - The run allows 24 wait frames and 16 search steps of two frames, and a
       ``stop when`` on CAL_DONE, delayed by about six frames, ends it early.
     - The channel bench's run length and the CPU times in ``runs/cpu_time.rst``.
   * - D3
     - A head with no ring ended calibrated at tap 0 with no flag.
     - medium
     - The logic sets CAL_FAIL when the first decision is 0.
     - The logic bench's no-ring cases (every sample 0 mV, at offsets of -1 and +1 mV)
       and its case with the peak at tap 0, which now expects tap 0 with CAL_FAIL (row
       logic_bench).
   * - D4
     - The offset bench's operating point converged only by ngspice's transient
       fallback.
     - low
     - Floating plates and the search's hold nodes get weak DC paths, and the latch gets
       nodesets, so the operating point converges by gmin stepping.
     - The offset bench's log, which has no transient operating point.
   * - D5
     - opamp_ac and startup loaded the op-amp with stand-in gates and a 70 fF comparator.
     - low
     - Both benches use the sampler's own tgate cells at their sizes and the comparator
       cell on the buffer outputs. The startup bench clocks the op-amp with CMCLK and its
       inverse, as the channel does.
     - The three phase-margin rows and row bias_startup.
   * - T1
     - A buffer inside the loops costs phase margin or power, and a plain follower
       cannot swing at 1.62 V.
     - high
     - PMOS LVT followers, each in its own well, drive only the comparator and the
       VOUT pins from ports BUFP and BUFN. Their current sources run at 0.1 V of
       saturation, so the outputs reach about 1.2 V at ss_cold.
     - The phase-margin rows, the offset samples with the buffer inside, and
       ``buffer_gain`` and ``buffer_high_v`` printed by the settling bench.
   * - T2
     - Lower HOLD bandwidth alone leaves ff_hot over the noise limit.
     - high
     - A larger Miller capacitor with more input-pair current, 4 pF more compensation in
       HOLD, a smaller zero resistor, narrow NMOS gates on the summing nodes and C0's
       bottom plate turned to the op-amp inputs.
     - Row detector_noise with its terms, and the attempts in
       ``runs/detector_noise.rst``.
   * - T3
     - AMP lasts 156.25 ns and HOLD 93.75 ns, shorter than the budgets assumed.
     - medium
     - The settling bench steps the closed AMP loop of one op-amp by the largest step of
       frame B and prints the settled fraction at the end of the window.
     - The project's row amp_settling (at least 99.5 % at every point of the supply
       and temperature sweep).
   * - T4
     - A fault caught through the channel bench would rerun it at every corner.
     - high
     - Every fault aims at a short bench or at LVS. The fault that moves a figure of the
       model, an inverted wire driver, is caught by the model bench (the block decks and
       the model, about a minute) on the project's row model_peak. The channel bench is
       listed first, its largest step is 2.5 ns, and its transient stops three frames after
       CAL_DONE.
     - The whole CI time in ``runs/cpu_time.rst``.
   * - E1
     - The channel read C1 two slots into the frame, after its floating reference plate had
       followed 93.4 % of the coil's later moves, and the model fitted the same artefact.
     - high
     - The sampled amplitude is C1's voltage 0.3 ns after SMPL falls, on both sides. The model
       drops its held share and takes the step that the gate leaves on C1 as its pedestal.
     - The channel bench prints, for each calibration frame A, C1 after SMPL, C1 in HOLD and
       the op-amp's output after AMP over -G (``amp_charge_ratio`` 1.0027 and
       ``hold_read_ratio`` 0.936 at tt, ``runs/sampled_amplitude.rst``; 1.0005 and 0.936 in the
       whole CI run of 8405cd3). Row model_amplitude.
   * - E2
     - The 6 pF HOLD compensation's switch (standard NMOS W 4) barely conducted at the output
       common mode at 1.62 V and 0 C.
     - high
     - An LVT NMOS of W 12 with a PMOS of W 12. At ss_cold, 1.62 V and 0 C the HOLD loop's
       crossover fell from 37.1 MHz without the compensation to 14.1 MHz with it.
     - The project's row hold_compensation (ratio at most 0.5 at every point of opamp_ac), the
       noise bench and the held-search offset at ss_cold in ``runs/detector_offset.rst``.
   * - E3
     - Matched twins with an odd finger count are drawn as mirror images.
     - low
     - Not mended yet. The op-amp's layout script is rewritten with the other leaf cells.
     - Listed in ``signoff/pending`` as twin_orientation.
   * - E4
     - The buffer headroom figure read its low side only.
     - medium
     - The settling bench prints the headroom of both follower outputs to each rail, in
       both directions of its step. The sense bench prints the same at full scale.
     - ``buffer_headroom_high_mv`` and ``buffer_headroom_low_mv`` of the settling and sense
       benches: 111 mV to VDD and 1172 mV to VSS in the settling bench at ss_cold, 1.62 V and
       0 C, and 44 mV to VDD in sensing at full scale at ss_cold, where the followers drive only
       the comparator, which is idle then.
   * - E5
     - The wait lasted 23 or 24 frames by the clock phase of RST_N's release.
     - medium
     - A two-flop reset synchroniser that asserts at once and releases on CLK's falling edge,
       the edge that the frame's mode registers use.
     - The logic bench releases the reset in both clock phases and counts 24 FIREs (row
       logic_bench).
   * - E6
     - The taps deck ran with relaxed tolerances and its instants lay up to 0.17 ns after the
       channel's, which no row saw.
     - medium
     - The taps deck runs at the channel's tolerances with KLU. The channel bench fits the
       time offset between the model's sweep and the transistors'.
     - The project's row model_time_offset (at most a quarter of a tap at every corner).
   * - E7
     - power_mw subtracted a typed-in wire resistance.
     - medium
     - The channel bench takes r_wire from the head's table.
     - ``tests/test_channel.py::test_power_takes_the_wire_resistance_from_the_head``.
   * - E8
     - bench_time judged seconds, and the stage jitter read 4.93 ps at ff_hot against 0.27
       and 0.17 ps elsewhere.
     - low
     - Run time is recorded in frames and accepted time points. The jitter deck's DC sweep left
       the stage's output far from mid-rail at tt and ss_cold (1.74 V at tt), so those two
       figures were the low ones. It now bisects the input to the switching point, and the
       stage jitter reads 4.1, 0.66 and 5.6 ps at tt, ss_cold and ff_hot. The low ss_cold
       figure was not looked into.
     - ``channel_frames`` and ``channel_time_points``, ``sense_time_points``, and
       ``runs/cpu_time.rst``. The jitter figure at three corners in the datasheet.
   * - E9
     - The op-amp's layout script orders its channel tracks by a topological sort with a cycle
       check and assigns trunks, which is a router inside one cell's script.
     - medium
     - Not mended yet. The script is to list its wires (net, layer, track) and draw them, split
       by block as the schematic is, when it is rewritten with the other leaf cells' layouts.
     - Listed in ``signoff/pending`` as ota_layout_wires. The mended script is to be read, and
       the op-amp's DRC, LVS and own row are to stay as they are.
   * - P1
     - Full scale did not fit around VCML at beta 0.05 uT/uA.
     - high
     - beta 0.1 uT/uA, 0.5 mA and 0.4 V across VOUT at full scale. R_fb (kit poly, 387 ohm at
       tt) is wired from the feedback buffer to the coil, with no switch in the current's path.
     - Row fb_buffer_full_scale, and the sense bench's headroom to each rail at full scale.
   * - P2
     - One buffer at VCML would starve the comparator's NMOS pair.
     - high
     - Two output pairs: the op-amp's PMOS followers for the comparator, and the class-AB
       feedback buffer for VOUT and R_fb.
     - The calibration and offset rows with the feedback buffer in the channel.
   * - P3
     - The power-on sweep would see no ring.
     - high
     - The benches apply the 10 uT calibration field while FB is low.
     - The channel bench's sweep and the calibration rows.
   * - P4
     - The sense bench would not fit the CI's time.
     - high
     - The sense bench runs the MANUAL skip, one +50 uT step and one +100 uT overload, each
       phase ended on its own criterion in ngspice's control loop. The staircase is the
       outside-CI target ``make linearity``.
     - ``sense_time_points`` and the CI time in ``runs/cpu_time.rst``.
   * - P5
     - The noise floor was budgeted below what the measured terms give.
     - high
     - In sensing the 6 pF compensation stays in (OCK held by FB), and HOLD stores no new
       offset, so the HOLD term leaves the frame's noise.
     - The project's row noise_floor with its terms printed by the noise and sense benches.
       Attempts in ``runs/sense_noise.rst``.
   * - P6
     - VOUT dropped in HOLD while sensing, the power row would average settling frames, a
       recalibration under a background field below -10 uT kept tap 0, and R_fb's load was
       missing from the decks.
     - medium
     - With FB high, HOLD neither closes the unity-feedback switches nor takes C2 out of the
       loop. The power row stays over the search's frames and C2 starts from its reset. A
       RECAL search follows the lobe's sign and keeps the previous tap with CAL_FAIL when no
       sign change is seen. The front-end, noise and coil_cds decks load the coil with R_fb
       and the feedback buffer.
     - The project's row vout_droop. The logic bench's recalibration cases under -30, -10 and
       +30 uT of background. Row model_amplitude.
   * - F1
     - Documents promised a search under 10 uT or more, and a calibration phase margin
       omitting HOLD's uncompensated first half.
     - medium
     - They promise the 10 uT field only and name the phases judged.
     - No row judges either. See offset_systematic.
