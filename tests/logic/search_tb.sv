// Search testbench with a comparator played from sampled values
`timescale 1ns / 1ps

module search_tb;

    localparam real SLOT_NS = 62.5;
    localparam int MAX_FRAMES = 24 + 2 * 16 + 4;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       manual = 1'b0;
    logic [3:0] tap_set = 4'd0;
    logic       comp = 1'b0;
    logic       fire, sw, hold, amp, rst2, pol, strobe, ce, cmclk, cal_done, cal_fail;
    logic [3:0] tap;

    integer samples_uv [0:15];
    integer frame_tap = 0;
    integer previous_tap = 0;
    integer frames = 0;
    integer file, count, index;
    string  path;

    mi_logic dut (
        .CLK(clk), .RST_N(rst_n), .MANUAL(manual), .TAP_SET(tap_set), .COMP(comp),
        .FIRE(fire), .SW(sw), .HOLD(hold), .AMP(amp), .RST2(rst2), .POL(pol),
        .STROBE(strobe), .CE(ce), .CMCLK(cmclk), .TAP(tap), .CAL_DONE(cal_done), .CAL_FAIL(cal_fail)
    );

    always #(SLOT_NS / 2) clk = !clk;

    // Record the tap of every frame
    always @(posedge fire) begin
        previous_tap = frame_tap;
        frame_tap = tap;
        frames = frames + 1;
    end

    // Decide as the comparator would
    always @(posedge strobe) begin
        if (!pol) $fatal(1, "strobe in a frame with POL low");
        comp <= samples_uv[frame_tap] - samples_uv[previous_tap] > 0;
    end

    initial begin
        if (!$value$plusargs("samples=%s", path)) $fatal(1, "no +samples=FILE given");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        for (index = 0; index < 16; index = index + 1) begin
            count = $fscanf(file, "%d\n", samples_uv[index]);
            if (count != 1) $fatal(1, "%s: sample %0d unreadable", path, index);
        end
        $fclose(file);

        #(3 * SLOT_NS) rst_n = 1'b1;
        wait (cal_done === 1'b1 || frames > MAX_FRAMES);
        #(2 * SLOT_NS);
        if (cal_done !== 1'b1) $fatal(1, "no CAL_DONE after %0d frames", frames);
        if ($isunknown({tap, cal_fail})) $fatal(1, "unknown TAP or CAL_FAIL");
        $display("result tap=%0d fail=%0d frames=%0d", tap, cal_fail, frames);
        $finish;
    end

endmodule
