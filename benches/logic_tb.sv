// Calibration logic against the model
`timescale 1ns / 1ps

module logic_tb;

    localparam real SLOT_NS = 62.5;
    localparam int TAPS = 16;
    localparam int DRAWS = 3 * (TAPS - 1);
    localparam int WAIT_FRAMES = 24;
    localparam int MAX_CYCLES = 8 * 320;
    localparam int MAX_REASONS = 5;
    localparam int OUTPUTS = 16;

    // Reset modes as the case file numbers them
    localparam int RESET_WAIT = 1;
    localparam int RESET_SEARCH = 2;
    localparam int RESET_SENSING = 3;
    localparam int RESET_RECAL = 4;

    // RECAL outside sensing, in slots from the first FIRE
    // After a skip RECAL rises in the wait and stays high, so sensing starts with it high.
    localparam int WAIT_PULSE_SLOT = 75;
    localparam int SEARCH_PULSE_SLOT = 8 * WAIT_FRAMES + 2;
    localparam int ACROSS_START_SLOT = 8 * 19;

    typedef enum int {OUTSIDE, FRAME_A, FRAME_B, SENSING} kind_t;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       recal = 1'b0;
    logic       manual = 1'b0;
    logic [3:0] tap_set = 4'd0;
    logic       comp = 1'b0;
    logic       fire, sw, hold, amp, rst2, pol, strobe, ce, cmclk, fb, cal_done, cal_fail;
    logic [3:0] tap;
    wire [OUTPUTS-1:0] outputs = {fire, sw, hold, amp, rst2, pol, strobe, ce, cmclk, fb, tap, cal_done, cal_fail};

    mi_logic dut (
        .CLK(clk), .RST_N(rst_n), .RECAL(recal), .MANUAL(manual), .TAP_SET(tap_set), .COMP(comp),
        .FIRE(fire), .SW(sw), .HOLD(hold), .AMP(amp), .RST2(rst2), .POL(pol), .STROBE(strobe), .CE(ce),
        .CMCLK(cmclk), .FB(fb), .TAP(tap), .CAL_DONE(cal_done), .CAL_FAIL(cal_fail)
    );

    always #(SLOT_NS / 2) clk = !clk;

    // Case under test
    string  name = "";
    real    samples [0:TAPS-1];
    real    recal_samples [0:TAPS-1];
    real    noise [0:DRAWS-1];
    real    offset_mv;
    integer reset_mode, reset_frame, release_high, manual_seed, tap_after, manual_tap, manual_fall, manual_back;
    integer sweep, recal_outside, recals, recal_slot, recal_clocks;
    string  decisions;
    bit     decision;
    integer reasons, draws, frames, cycles, pairs, search_frames, searches, ce_frames;
    integer result_tap, result_fail, result_done;
    bit     checking = 1'b0;
    bit     timed_out = 1'b0;
    bit     wiggling = 1'b0;
    integer wiggle_state, wiggle_draw;

    // Frame record
    kind_t  kind = OUTSIDE;
    bit     recording = 1'b0;
    bit     recal_search = 1'b0;
    bit     sensed = 1'b0;
    integer frame_tap, tap_a, tap_b, rst2_pulses, strobe_pulses, hold_pulses, amp_pulses, cmclk_pulses, sw_pulses;
    realtime fire_time = 0;

    // Wait length after each release
    bit     in_wait = 1'b0;
    integer wait_fires, last_wait;

    // Slots since the first FIRE, the slot within the frame, and the stimuli timed by them
    bit     driving = 1'b0;
    integer slot_index, frame_slot;
    bit     recal_request = 1'b0;
    integer recal_delay, recal_left;

    // RECAL's expected start
    bit     recal_watch = 1'b0;
    integer recal_edges;
    bit     recal_due = 1'b0;
    realtime recal_due_time = 0;

    // Reset test
    logic [OUTPUTS-1:0] unknown = '0;
    bit     watching = 1'b0;

    task automatic fail(input string reason);
        reasons = reasons + 1;
        if (reasons <= MAX_REASONS) $display("error %s %s at %.1f ns", name, reason, $realtime);
    endtask

    function automatic string kind_name(input kind_t value);
        case (value)
            FRAME_A: return "A";
            FRAME_B: return "B";
            SENSING: return "of sensing";
            default: return "outside the search";
        endcase
    endfunction

    function automatic bit judged();
        return checking && rst_n === 1'b1;
    endfunction

    task automatic close_frame;
        if (kind == FRAME_A && (rst2_pulses != 1 || strobe_pulses != 0))
            fail($sformatf("frame A had %0d RST2 and %0d STROBE pulses, not 1 and 0", rst2_pulses, strobe_pulses));
        if (kind == FRAME_B && (rst2_pulses != 0 || strobe_pulses != 1))
            fail($sformatf("frame B had %0d RST2 and %0d STROBE pulses, not 0 and 1", rst2_pulses, strobe_pulses));
        if ((kind == SENSING || kind == OUTSIDE) && (rst2_pulses != 0 || strobe_pulses != 0))
            fail($sformatf("a frame %s had %0d RST2 and %0d STROBE pulses", kind_name(kind), rst2_pulses,
                           strobe_pulses));
        if (hold_pulses != 1 || amp_pulses != 1 || cmclk_pulses != 1 || sw_pulses != 1)
            fail($sformatf("a frame %s had %0d HOLD, %0d AMP, %0d CMCLK and %0d SW pulses, not one each",
                           kind_name(kind), hold_pulses, amp_pulses, cmclk_pulses, sw_pulses));
    endtask

    // Restart the record with every reset
    always @(negedge rst_n) begin
        recording = 1'b0;
        kind = OUTSIDE;
        sensed = 1'b0;
        in_wait = 1'b0;
        frames = 0;
        tap_a = -1;
        tap_b = -1;
    end

    // Count the wait's frames from each release
    always @(posedge rst_n) if (checking) begin
        in_wait = 1'b1;
        wait_fires = 0;
    end

    task automatic end_wait(input string what);
        if (in_wait) begin
            in_wait = 1'b0;
            last_wait = wait_fires;
            if (wait_fires != WAIT_FRAMES)
                fail($sformatf("the wait before %s lasted %0d frames, not %0d", what, wait_fires, WAIT_FRAMES));
        end
    endtask

    always @(posedge clk) begin
        cycles = cycles + 1;
        if (checking && cycles > MAX_CYCLES && !timed_out) begin
            timed_out = 1'b1;
            fail($sformatf("the case ran past %0d clock periods", MAX_CYCLES));
        end
    end

    // Open a frame at FIRE and note the tap that it samples
    always @(posedge fire) if (checking) begin
        if (recording) close_frame();
        recording = 1'b1;
        fire_time = $realtime;
        frames = frames + 1;
        if (in_wait) wait_fires = wait_fires + 1;
        rst2_pulses = 0;
        strobe_pulses = 0;
        hold_pulses = 0;
        amp_pulses = 0;
        cmclk_pulses = 0;
        sw_pulses = 0;
        frame_tap = $isunknown(tap) ? -1 : int'(tap);
        if (frame_tap < 0) fail("TAP is unknown at FIRE");

        if (ce === 1'b1 && fb === 1'b1) fail("CE and FB are both high");
        if (ce === 1'b1) begin
            ce_frames = ce_frames + 1;
            search_frames = search_frames + 1;
            if (search_frames % 2 == 1) begin
                kind = FRAME_A;
                tap_a = frame_tap;
                if (frame_tap != pairs) fail($sformatf("frame A samples tap %0d in place of %0d", frame_tap, pairs));
            end else begin
                kind = FRAME_B;
                tap_b = frame_tap;
                if (frame_tap != tap_a + 1)
                    fail($sformatf("frame B samples tap %0d after tap %0d in frame A", frame_tap, tap_a));
            end
        end else if (fb === 1'b1) begin
            kind = SENSING;
        end else begin
            kind = OUTSIDE;
        end

        // A sweep sets TAP_SET to the frame's number, which TAP shows from the next frame
        if (sweep && in_wait) begin
            if (frames >= 2 && 8 * (frames - 2) + 7 < manual_fall && frame_tap != (frames - 1) % TAPS)
                fail($sformatf("TAP is %0d in wait frame %0d of the sweep", frame_tap, frames));
            tap_set <= 4'(frames % TAPS);
        end
    end

    // Check that TAP holds through the sample, which ends within s0
    always @(negedge fire) if (checking && recording && frame_tap >= 0 && tap !== 4'(frame_tap))
        fail("TAP changes while FIRE is high");

    always @(posedge hold) if (judged()) hold_pulses = hold_pulses + 1;
    always @(posedge amp) if (judged()) amp_pulses = amp_pulses + 1;
    always @(posedge cmclk) if (judged()) cmclk_pulses = cmclk_pulses + 1;
    // SW rises with the first FIRE after a release, and at mid-s6 in every frame
    always @(posedge sw) if (judged()) begin
        #0.01;
        if (fire !== 1'b1) sw_pulses = sw_pulses + 1;
    end

    // Decide as the comparator would, from the taps of the pair's two frames
    always @(posedge strobe) if (judged()) begin
        strobe_pulses = strobe_pulses + 1;
        if (kind != FRAME_B) begin
            fail($sformatf("STROBE in frame %s", kind_name(kind)));
        end else if (tap_a < 0 || tap_b < 0) begin
            fail("STROBE without two sampled taps");
        end else if (draws >= DRAWS) begin
            fail("more decisions than noise draws");
        end else begin
            if (recal_search) decision = recal_samples[tap_b] - recal_samples[tap_a] + noise[draws] > offset_mv;
            else decision = samples[tap_b] - samples[tap_a] + noise[draws] > offset_mv;
            draws = draws + 1;
            pairs = pairs + 1;
            decisions = {decisions, decision ? "1" : "0"};
            comp <= #3 decision;
        end
    end

    // Registers reset in any order, so RST2 can pulse for no time as RST_N falls in frame B.
    // The logic restarts then, so phases are judged only while RST_N is high.
    always @(posedge rst2) if (judged()) begin
        rst2_pulses = rst2_pulses + 1;
        if (kind != FRAME_A || ce !== 1'b1) fail($sformatf("RST2 in frame %s", kind_name(kind)));
    end

    // Check POL through HOLD and AMP of every search and sensing frame
    always @(posedge hold or posedge amp or negedge amp)
        if (judged() && kind != OUTSIDE && pol !== (kind != FRAME_A))
            fail($sformatf("POL is %b in frame %s", pol, kind_name(kind)));

    // Check that the modes change only at mid-s7
    always @(fb or ce or cal_done or cal_fail or tap) if (judged() && recording) begin
        if ($realtime - fire_time < 7.5 * SLOT_NS - 0.01 || $realtime - fire_time > 7.5 * SLOT_NS + 0.01)
            fail($sformatf("an output changes %.2f ns after FIRE, not at mid-s7", $realtime - fire_time));
    end

    // A search starts at the end of the wait or at a RECAL, and its first frame is frame A
    always @(posedge ce) if (judged()) begin
        #0.01;
        searches = searches + 1;
        search_frames = 0;
        pairs = 0;
        tap_a = -1;
        tap_b = -1;
        recal_search = sensed;
        if (fb !== 1'b0) fail("CE rises with FB high");
        if (sensed && (cal_done !== 1'b0 || cal_fail !== 1'b0))
            fail("a RECAL search starts with CAL_DONE or CAL_FAIL set");
        end_wait("the search");
    end

    // Sensing starts with CE low, with CAL_DONE after a search and without it after a skip
    always @(posedge fb) if (judged()) begin
        #0.01;
        if (ce !== 1'b0) fail("FB rises with CE high");
        if (in_wait && cal_done !== 1'b0) fail("CAL_DONE is set after a skip");
        if (!in_wait && cal_done !== 1'b1) fail("FB rises after a search without CAL_DONE");
        sensed = 1'b1;
        end_wait("sensing");
    end

    always @(negedge fb) if (judged()) begin
        #0.01;
        if (recal_watch) fail("FB falls before the edge that RECAL asks for");
        else if (!recal_due) fail("FB falls without a RECAL");
        else if ($realtime - recal_due_time > 0.02)
            fail($sformatf("FB falls %.2f ns after the edge that RECAL asks for", $realtime - recal_due_time));
        if (ce !== 1'b1) fail("FB falls without CE rising");
        recal_watch = 1'b0;
        recal_due = 1'b0;
    end

    always @(posedge cal_fail) if (judged()) begin
        #1;
        if (cal_done !== 1'b1) fail("CAL_FAIL rises without CAL_DONE");
    end

    always @(negedge cal_done) if (judged()) begin
        #0.01;
        if (fb !== 1'b0 || ce !== 1'b1) fail("CAL_DONE falls without a reset or a RECAL");
    end

    // Time MANUAL, TAP_SET and RECAL by the slot, a quarter slot after each rising edge
    always @(posedge clk) begin
        #(SLOT_NS / 4);
        if (fire === 1'b1) frame_slot = 0;
        else frame_slot = frame_slot + 1;
        if (driving) begin
            if (slot_index < 0 && fire === 1'b1) slot_index = 0;
            else if (slot_index >= 0) slot_index = slot_index + 1;
            if (slot_index >= 0 && slot_index == manual_fall) manual = 1'b0;
            if (slot_index >= 0 && slot_index == manual_back) manual = 1'b1;
            if (recal_outside && slot_index >= 0) begin
                if (manual_tap >= 0) begin
                    if (slot_index == ACROSS_START_SLOT) recal = 1'b1;
                end else begin
                    if (slot_index == WAIT_PULSE_SLOT || slot_index == SEARCH_PULSE_SLOT) recal = 1'b1;
                    if (slot_index == WAIT_PULSE_SLOT + 2 || slot_index == SEARCH_PULSE_SLOT + 2) recal = 1'b0;
                end
            end
        end
        if (recal_left > 0) begin
            recal_left = recal_left - 1;
            if (recal_left == 0) recal = 1'b0;
        end
        if (recal_request) begin
            if (recal_delay == 0) begin
                recal_request = 1'b0;
                recal = 1'b1;
                recal_left = recal_clocks;
                recal_watch = 1'b1;
                recal_edges = 0;
            end else begin
                recal_delay = recal_delay - 1;
            end
        end
    end

    // RECAL is read on falling edges through two flops and a third for its rise, so the search
    // starts at the first mid-s7 from the third falling edge after RECAL rises
    always @(negedge clk) if (recal_watch) begin
        recal_edges = recal_edges + 1;
        if (recal_edges >= 3 && frame_slot == 7) begin
            recal_watch = 1'b0;
            recal_due = 1'b1;
            recal_due_time = $realtime;
            #1;
            if (judged() && (fb !== 1'b0 || ce !== 1'b1))
                fail("no RECAL search starts at the edge that RECAL asks for");
        end
    end

    // Move MANUAL and TAP_SET between clock edges
    always @(clk) if (wiggling) begin
        wiggle_draw = $random(wiggle_state);
        #(1 + wiggle_draw[3:0]);
        if (wiggling) begin
            if (wiggle_draw[4]) manual = !manual;
            if (wiggle_draw[5]) tap_set = wiggle_draw[9:6];
        end
    end

    // Release RST_N a quarter slot into the low or the high half of CLK
    task automatic release_reset(input bit clock_high = 1'b0);
        if (clock_high) @(posedge clk);
        else @(negedge clk);
        #(SLOT_NS / 4) rst_n = 1'b1;
    endtask

    // Pulse reset in HOLD of the frame that has just begun
    task automatic pulse_reset;
        #(2.75 * SLOT_NS) rst_n = 1'b0;
        #(3 * SLOT_NS);
        release_reset(release_high);
    endtask

    // Wait whole frames and stop away from the clock edges
    task automatic wait_frames(input int count);
        repeat (8 * count) @(posedge clk);
        #(SLOT_NS / 4);
    endtask

    function automatic string output_name(input int index);
        case (index)
            15: return "FIRE";
            14: return "SW";
            13: return "HOLD";
            12: return "AMP";
            11: return "RST2";
            10: return "POL";
            9: return "STROBE";
            8: return "CE";
            7: return "CMCLK";
            6: return "FB";
            5: return "TAP[3]";
            4: return "TAP[2]";
            3: return "TAP[1]";
            2: return "TAP[0]";
            1: return "CAL_DONE";
            default: return "CAL_FAIL";
        endcase
    endfunction

    task automatic look;
        for (int index = 0; index < OUTPUTS; index++)
            if ($isunknown(outputs[index]) && !unknown[index]) begin
                unknown[index] = 1'b1;
                $display("reset unknown %s at %.1f ns", output_name(index), $realtime);
            end
    endtask

    always @(outputs) if (watching) look();

    // Assert reset from power-up and watch every output bit, held and for four frames after release
    task automatic reset_test;
        int powerup;
        powerup = 0;
        #(2.2 * SLOT_NS);
        for (int index = 0; index < OUTPUTS; index++) if ($isunknown(outputs[index])) powerup++;
        $display("reset powerup_unknowns=%0d", powerup);

        rst_n = 1'b0;
        #1 watching = 1'b1;
        look();
        repeat (4 * 62) #1 look();

        release_reset();
        repeat (4 * 500) #1 look();
        watching = 1'b0;
        $display("reset_unknowns %0d", $countones(unknown));
    endtask

    function automatic bit read_case(input integer file);
        bit ok;
        ok = $fscanf(file, "%s %f %d %d %d %d %d %d %d %d %d %d %d %d %d", name, offset_mv, reset_mode, reset_frame,
                     release_high, manual_seed, tap_after, manual_tap, manual_fall, manual_back, sweep,
                     recal_outside, recals, recal_slot, recal_clocks) == 15;
        for (int index = 0; index < TAPS && ok; index++) ok = $fscanf(file, "%f", samples[index]) == 1;
        for (int index = 0; index < TAPS && ok; index++) ok = $fscanf(file, "%f", recal_samples[index]) == 1;
        for (int index = 0; index < DRAWS && ok; index++) ok = $fscanf(file, "%f", noise[index]) == 1;
        return ok;
    endfunction

    task automatic run_case;
        reasons = 0;
        draws = 0;
        decisions = "";
        searches = 0;
        ce_frames = 0;
        last_wait = -1;
        result_tap = -1;
        result_fail = -1;
        result_done = -1;
        recal_search = 1'b0;
        recal_request = 1'b0;
        recal_left = 0;
        recal_watch = 1'b0;
        recal_due = 1'b0;
        recal = 1'b0;
        comp = 1'b0;
        manual = manual_tap >= 0;
        tap_set = manual_tap >= 0 ? 4'(manual_tap) : 4'd0;

        // Start from reset, with MANUAL and TAP_SET held or moving if the case asks
        rst_n = 1'b0;
        #(3 * SLOT_NS);
        cycles = 0;
        timed_out = 1'b0;
        checking = 1'b1;
        slot_index = -1;
        driving = 1'b1;
        release_reset(release_high);
        wiggle_state = manual_seed;
        wiggling = manual_seed != 0;

        // Pulse reset in HOLD of the wait or search frame that the case names
        if (reset_mode == RESET_WAIT || reset_mode == RESET_SEARCH) begin
            wait (frames == reset_frame || fb === 1'b1 || timed_out);
            if (frames == reset_frame && fb !== 1'b1) pulse_reset();
            else fail($sformatf("sensing started before frame %0d, where reset was due", reset_frame));
        end

        // Sense, with a reset in sensing if the case asks
        wait (fb === 1'b1 || timed_out);
        wiggling = 1'b0;
        if (reset_mode == RESET_SENSING && !timed_out) begin
            repeat (reset_frame) @(posedge fire);
            pulse_reset();
            wait (fb === 1'b1 || timed_out);
        end

        // Pulse RECAL in sensing, with a reset in the first RECAL search if the case asks
        for (int index = 0; index < recals && !timed_out; index++) begin
            @(posedge fire);
            recal_delay = recal_slot;
            recal_request = 1'b1;
            wait (fb === 1'b0 || timed_out);
            if (reset_mode == RESET_RECAL && index == 0 && !timed_out) begin
                repeat (reset_frame) @(posedge fire);
                pulse_reset();
            end
            wait (fb === 1'b1 || timed_out);
        end
        wait ((recal_left == 0 && !recal_request) || timed_out);
        if (recal_watch || recal_due) fail("a RECAL in sensing started no search");
        driving = 1'b0;
        #(SLOT_NS / 4) manual = 1'b0;

        // Read the result, then check that TAP follows MANUAL
        if (fb !== 1'b1) begin
            fail($sformatf("not sensing after %0d clock periods", cycles));
        end else begin
            wait_frames(2);
            result_tap = $isunknown(tap) ? -1 : int'(tap);
            result_fail = $isunknown(cal_fail) ? -1 : int'(cal_fail);
            result_done = $isunknown(cal_done) ? -1 : int'(cal_done);
            if (ce !== 1'b0) fail("CE stays high in sensing");

            manual = 1'b1;
            tap_set = 4'(tap_after);
            wait_frames(2);
            if (tap !== 4'(tap_after)) fail($sformatf("TAP is %0d under MANUAL with TAP_SET %0d", tap, tap_after));

            manual = 1'b0;
            wait_frames(2);
            if (tap !== 4'(result_tap)) fail($sformatf("TAP is %0d after MANUAL falls, not %0d", tap, result_tap));
            if (fb !== 1'b1) fail("FB falls in sensing without a RECAL");
        end
        checking = 1'b0;
        if (decisions.len() == 0) decisions = "-";
        $display("case %s tap=%0d fail=%0d done=%0d wait=%0d searches=%0d frames=%0d decisions=%s", name, result_tap,
                 result_fail, result_done, last_wait, searches, ce_frames, decisions);
    endtask

    initial begin
        string  path;
        integer file, count;

        reset_test();

        if (!$value$plusargs("cases=%s", path)) $fatal(1, "no +cases=FILE given");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        if ($fscanf(file, "cases %d", count) != 1) $fatal(1, "%s: no case count", path);
        for (int index = 0; index < count; index++) begin
            if (!read_case(file)) $fatal(1, "%s: case %0d is unreadable", path, index + 1);
            run_case();
        end
        $fclose(file);
        $display("end cases=%0d", count);
        $finish(0);
    end

endmodule
