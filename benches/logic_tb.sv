// Calibration logic against the model
`timescale 1ns / 1ps

module logic_tb;

    localparam real SLOT_NS = 62.5;
    localparam int TAPS = 16;
    localparam int DRAWS = 2 * (TAPS - 1);
    localparam int WAIT_FRAMES = 24;
    localparam int MAX_FRAMES = WAIT_FRAMES + 2 * TAPS + 4;
    localparam int MAX_REASONS = 5;
    localparam int OUTPUTS = 15;

    typedef enum int {OUTSIDE, FRAME_A, FRAME_B} kind_t;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       manual = 1'b0;
    logic [3:0] tap_set = 4'd0;
    logic       comp = 1'b0;
    logic       fire, sw, hold, amp, rst2, pol, strobe, ce, cmclk, cal_done, cal_fail;
    logic [3:0] tap;
    wire [OUTPUTS-1:0] outputs = {fire, sw, hold, amp, rst2, pol, strobe, ce, cmclk, tap, cal_done, cal_fail};

    mi_logic dut (
        .CLK(clk), .RST_N(rst_n), .MANUAL(manual), .TAP_SET(tap_set), .COMP(comp),
        .FIRE(fire), .SW(sw), .HOLD(hold), .AMP(amp), .RST2(rst2), .POL(pol),
        .STROBE(strobe), .CE(ce), .CMCLK(cmclk), .TAP(tap), .CAL_DONE(cal_done), .CAL_FAIL(cal_fail)
    );

    always #(SLOT_NS / 2) clk = !clk;

    // Case under test
    string  name = "";
    real    samples [0:TAPS-1];
    real    noise [0:DRAWS-1];
    real    offset_mv;
    integer reset_frame, manual_seed, tap_after;
    string  decisions;
    bit     decision;
    integer reasons, draws, frames, done_frame, cycles, pairs, search_frames;
    integer result_tap, result_fail;
    bit     checking = 1'b0;
    bit     wiggling = 1'b0;
    integer wiggle_state, wiggle_draw;

    // Frame record
    kind_t  kind = OUTSIDE;
    bit     recording = 1'b0;
    integer frame_tap, tap_a, tap_b, rst2_pulses, strobe_pulses;

    // Reset test
    logic [OUTPUTS-1:0] unknown = '0;
    bit     watching = 1'b0;

    task automatic fail(input string reason);
        reasons = reasons + 1;
        if (reasons <= MAX_REASONS) $display("error %s %s at %.1f ns", name, reason, $realtime);
    endtask

    function automatic string kind_name(input kind_t value);
        return value == FRAME_A ? "A" : value == FRAME_B ? "B" : "outside the search";
    endfunction

    task automatic close_frame;
        if (kind == FRAME_A && (rst2_pulses != 1 || strobe_pulses != 0))
            fail($sformatf("frame A had %0d RST2 and %0d STROBE pulses, not 1 and 0", rst2_pulses, strobe_pulses));
        if (kind == FRAME_B && (rst2_pulses != 0 || strobe_pulses != 1))
            fail($sformatf("frame B had %0d RST2 and %0d STROBE pulses, not 0 and 1", rst2_pulses, strobe_pulses));
    endtask

    // Restart the record with every reset
    always @(negedge rst_n) begin
        recording = 1'b0;
        kind = OUTSIDE;
        search_frames = 0;
        pairs = 0;
        frames = 0;
        cycles = 0;
        tap_a = -1;
        tap_b = -1;
    end

    always @(posedge clk) if (rst_n) cycles = cycles + 1;

    // Open a frame at FIRE and note the tap that it samples
    always @(posedge fire) if (checking) begin
        if (recording) close_frame();
        recording = 1'b1;
        frames = frames + 1;
        rst2_pulses = 0;
        strobe_pulses = 0;
        frame_tap = $isunknown(tap) ? -1 : int'(tap);
        if (frame_tap < 0) fail("TAP is unknown at FIRE");

        if (ce !== 1'b1) begin
            kind = OUTSIDE;
        end else begin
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
        end
    end

    // Check that TAP holds through the sample, which ends within s0
    always @(negedge fire) if (checking && recording && frame_tap >= 0 && tap !== 4'(frame_tap))
        fail("TAP changes while FIRE is high");

    // Decide as the comparator would, from the taps of the pair's two frames
    always @(posedge strobe) if (checking && rst_n === 1'b1) begin
        strobe_pulses = strobe_pulses + 1;
        if (kind != FRAME_B) begin
            fail($sformatf("STROBE in frame %s", kind_name(kind)));
        end else if (tap_a < 0 || tap_b < 0) begin
            fail("STROBE without two sampled taps");
        end else if (draws >= DRAWS) begin
            fail("more decisions than noise draws");
        end else begin
            decision = samples[tap_b] - samples[tap_a] + noise[draws] > offset_mv;
            draws = draws + 1;
            pairs = pairs + 1;
            decisions = {decisions, decision ? "1" : "0"};
            comp <= #3 decision;
        end
    end

    // Registers reset in any order, so RST2 can pulse for no time as RST_N falls in frame B.
    // The logic restarts then, so phases are judged only while RST_N is high.
    always @(posedge rst2) if (checking && rst_n === 1'b1) begin
        rst2_pulses = rst2_pulses + 1;
        if (kind != FRAME_A || ce !== 1'b1) fail($sformatf("RST2 in frame %s", kind_name(kind)));
    end

    // Check POL through HOLD and AMP of every search frame
    always @(posedge hold or posedge amp or negedge amp)
        if (checking && rst_n === 1'b1 && kind != OUTSIDE && pol !== (kind == FRAME_B))
            fail($sformatf("POL is %b in frame %s", pol, kind_name(kind)));

    always @(posedge cal_done) done_frame = frames;

    always @(posedge cal_fail) if (checking) begin
        #1;
        if (cal_done !== 1'b1) fail("CAL_FAIL rises without CAL_DONE");
    end

    always @(negedge cal_done) if (checking && rst_n === 1'b1) fail("CAL_DONE falls without a reset");

    // Move MANUAL and TAP_SET between clock edges
    always @(clk) if (wiggling) begin
        wiggle_draw = $random(wiggle_state);
        #(1 + wiggle_draw[3:0]);
        if (wiggling) begin
            if (wiggle_draw[4]) manual = !manual;
            if (wiggle_draw[5]) tap_set = wiggle_draw[9:6];
        end
    end

    task automatic release_reset;
        @(negedge clk);
        #(SLOT_NS / 4) rst_n = 1'b1;
    endtask

    // Wait whole frames and stop away from the clock edges
    task automatic wait_frames(input int count);
        repeat (8 * count) @(posedge clk);
        #(SLOT_NS / 4);
    endtask

    function automatic string output_name(input int index);
        case (index)
            14: return "FIRE";
            13: return "SW";
            12: return "HOLD";
            11: return "AMP";
            10: return "RST2";
            9: return "POL";
            8: return "STROBE";
            7: return "CE";
            6: return "CMCLK";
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
        ok = $fscanf(file, "%s %f %d %d %d", name, offset_mv, reset_frame, manual_seed, tap_after) == 5;
        for (int index = 0; index < TAPS && ok; index++) ok = $fscanf(file, "%f", samples[index]) == 1;
        for (int index = 0; index < DRAWS && ok; index++) ok = $fscanf(file, "%f", noise[index]) == 1;
        return ok;
    endfunction

    task automatic run_case;
        reasons = 0;
        draws = 0;
        decisions = "";
        done_frame = -1;
        result_tap = -1;
        result_fail = -1;
        manual = 1'b0;
        tap_set = 4'd0;
        comp = 1'b0;

        // Start from reset, with MANUAL and TAP_SET moving if the case asks
        rst_n = 1'b0;
        #(3 * SLOT_NS);
        checking = 1'b1;
        release_reset();
        wiggle_state = manual_seed;
        wiggling = manual_seed != 0;

        // Pulse reset in HOLD of the frame that the case names
        if (reset_frame > 0) begin
            wait (frames == reset_frame || cal_done === 1'b1 || cycles > 8 * MAX_FRAMES);
            if (frames == reset_frame && cal_done !== 1'b1) begin
                #(2.75 * SLOT_NS) rst_n = 1'b0;
                #(3 * SLOT_NS);
                release_reset();
            end else begin
                fail($sformatf("the search ended before frame %0d, where reset was due", reset_frame));
            end
        end

        wait (cal_done === 1'b1 || cycles > 8 * MAX_FRAMES);
        wiggling = 1'b0;
        #(SLOT_NS / 4) manual = 1'b0;

        // Read the result, then check that TAP follows MANUAL
        if (cal_done !== 1'b1) begin
            fail($sformatf("no CAL_DONE after %0d frames", frames));
        end else begin
            wait_frames(2);
            result_tap = $isunknown(tap) ? -1 : int'(tap);
            result_fail = $isunknown(cal_fail) ? -1 : int'(cal_fail);
            if (ce !== 1'b0) fail("CE stays high after CAL_DONE");

            manual = 1'b1;
            tap_set = 4'(tap_after);
            wait_frames(2);
            if (tap !== 4'(tap_after)) fail($sformatf("TAP is %0d under MANUAL with TAP_SET %0d", tap, tap_after));

            manual = 1'b0;
            wait_frames(2);
            if (tap !== 4'(result_tap)) fail($sformatf("TAP is %0d after MANUAL falls, not %0d", tap, result_tap));
        end
        checking = 1'b0;
        if (decisions.len() == 0) decisions = "-";
        $display("case %s tap=%0d fail=%0d frames=%0d decisions=%s", name, result_tap, result_fail, done_frame,
                 decisions);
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
