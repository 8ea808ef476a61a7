// Frame sequencer, tap search and modes

module mi_logic (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       RECAL,
    input  logic       MANUAL,
    input  logic [3:0] TAP_SET,
    input  logic       COMP,
    output logic       FIRE,
    output logic       SW,
    output logic       HOLD,
    output logic       AMP,
    output logic       RST2,
    output logic       POL,
    output logic       STROBE,
    output logic       CE,
    output logic       CMCLK,
    output logic       FB,
    output logic [3:0] TAP,
    output logic       CAL_DONE,
    output logic       CAL_FAIL
);

    localparam int WAIT_FRAMES = 24;
    localparam int LAST_TAP = 15;

    typedef enum logic [1:0] {
        WAITING     = 2'd0,
        CALIBRATING = 2'd1,
        SENSING     = 2'd2
    } state_t;

    logic       reset_meta, reset_n;
    logic [2:0] slot;
    logic [2:0] next_slot;
    logic [4:0] wait_count;
    state_t     state;
    logic       frame_b;
    logic [3:0] search_tap;
    logic [3:0] kept_tap;
    logic       manual_held;
    logic       recal_search;
    logic       inverted;

    // RECAL synchroniser and request
    logic recal_meta, recal_sync, recal_last, recal_pending;
    logic recal_rise, recal_start;

    // Search step
    logic       first_decision, stepping, finishing, result_fail;
    logic [3:0] result_tap;

    // Phase halves on the rising edge
    logic fire_r, sw_r, hold_r, amp_r, strobe_r, cmclk_r, pol_r;

    // Phase halves on the falling edge
    logic sw_f, hold_f, amp_f, cmclk_f;

    // Synchronise the reset
    // The release is taken on the falling edge, so the first edge that the logic sees after it is
    // the rising edge of s0. The wait then holds 24 FIREs whichever clock phase RST_N rose in.
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    assign next_slot = slot + 3'd1;

    // Count slots
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) slot <= 3'd7;
        else          slot <= next_slot;
    end

    // Register the rising-edge halves
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            fire_r   <= 1'b0;
            sw_r     <= 1'b0;
            hold_r   <= 1'b0;
            amp_r    <= 1'b0;
            strobe_r <= 1'b0;
            cmclk_r  <= 1'b0;
            pol_r    <= 1'b0;
        end else begin
            fire_r   <= next_slot == 3'd0;
            sw_r     <= next_slot == 3'd7 || next_slot == 3'd0;
            hold_r   <= next_slot == 3'd1 || next_slot == 3'd2;
            amp_r    <= next_slot >= 3'd3 && next_slot <= 3'd5;
            strobe_r <= next_slot == 3'd6 && state == CALIBRATING && frame_b;
            cmclk_r  <= next_slot == 3'd2 || next_slot == 3'd3;
            if (next_slot == 3'd1) pol_r <= frame_b || state == SENSING;
        end
    end

    // Register the falling-edge halves
    always_ff @(negedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            sw_f    <= 1'b0;
            hold_f  <= 1'b0;
            amp_f   <= 1'b0;
            cmclk_f <= 1'b0;
        end else begin
            sw_f    <= slot == 3'd6 || slot == 3'd7;
            hold_f  <= slot == 3'd1 || slot == 3'd2;
            amp_f   <= slot >= 3'd3 && slot <= 3'd5;
            cmclk_f <= slot == 3'd1 || slot == 3'd2;
        end
    end

    // Read RECAL through two flops and keep its rise until the frame ends
    // Only a rise in sensing counts, so a RECAL held high across the end of a search starts nothing.
    always_ff @(negedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            recal_meta    <= 1'b0;
            recal_sync    <= 1'b0;
            recal_last    <= 1'b0;
            recal_pending <= 1'b0;
        end else begin
            recal_meta    <= RECAL;
            recal_sync    <= recal_meta;
            recal_last    <= recal_sync;
            recal_pending <= state == SENSING && !recal_start && (recal_pending || recal_rise);
        end
    end

    assign recal_rise  = recal_sync && !recal_last;
    assign recal_start = state == SENSING && slot == 3'd7 && (recal_pending || recal_rise);

    // Decide the search step
    // A RECAL search always steps on its first decision, which gives the lobe's sign.
    assign first_decision = recal_search && search_tap == 4'd0;
    assign stepping       = first_decision || COMP != inverted;
    assign finishing      = !stepping || search_tap == 4'(LAST_TAP - 1);
    assign result_tap     = !stepping ? search_tap : recal_search ? kept_tap : 4'(LAST_TAP);
    assign result_fail    = stepping || (!recal_search && search_tap == 4'd0);

    // Note a low MANUAL on every falling edge of the wait
    always_ff @(negedge CLK or negedge reset_n) begin
        if (!reset_n)                            manual_held <= 1'b1;
        else if (state == WAITING && !MANUAL)    manual_held <= 1'b0;
    end

    // Step the modes at mid-s7, a half slot before the next FIRE
    always_ff @(negedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            state        <= WAITING;
            wait_count   <= 5'd0;
            frame_b      <= 1'b0;
            search_tap   <= 4'd0;
            kept_tap     <= 4'd0;
            recal_search <= 1'b0;
            inverted     <= 1'b0;
            TAP          <= 4'd0;
            CE           <= 1'b0;
            FB           <= 1'b0;
            CAL_DONE     <= 1'b0;
            CAL_FAIL     <= 1'b0;
        end else if (slot == 3'd7) begin
            frame_b <= !frame_b;
            case (state)
                WAITING: begin
                    if (wait_count != 5'(WAIT_FRAMES - 1)) begin
                        wait_count <= wait_count + 5'd1;
                        TAP        <= MANUAL ? TAP_SET : 4'd0;
                    end else if (manual_held && MANUAL) begin
                        // Skip the search and keep TAP_SET, which TAP returns to when MANUAL falls
                        state    <= SENSING;
                        kept_tap <= TAP_SET;
                        TAP      <= TAP_SET;
                        FB       <= 1'b1;
                    end else begin
                        // Start the power-on search
                        state      <= CALIBRATING;
                        frame_b    <= 1'b0;
                        search_tap <= 4'd0;
                        inverted   <= 1'b0;
                        TAP        <= 4'd0;
                        CE         <= 1'b1;
                    end
                end
                CALIBRATING: begin
                    if (!frame_b) begin
                        TAP <= search_tap + 4'd1;
                    end else if (finishing) begin
                        // End the search and sense
                        // Tap 0 opens ahead of any peak, so a power-on fall at k = 0 means that no rise was seen.
                        state        <= SENSING;
                        kept_tap     <= result_tap;
                        TAP          <= MANUAL ? TAP_SET : result_tap;
                        recal_search <= 1'b0;
                        CE           <= 1'b0;
                        FB           <= 1'b1;
                        CAL_DONE     <= 1'b1;
                        CAL_FAIL     <= result_fail;
                    end else begin
                        // Step to the next pair
                        search_tap <= search_tap + 4'd1;
                        TAP        <= search_tap + 4'd1;
                        if (first_decision) inverted <= !COMP;
                    end
                end
                default: begin
                    if (recal_start) begin
                        // Start a RECAL search from tap 0 without a wait
                        state        <= CALIBRATING;
                        frame_b      <= 1'b0;
                        search_tap   <= 4'd0;
                        recal_search <= 1'b1;
                        inverted     <= 1'b0;
                        TAP          <= 4'd0;
                        CE           <= 1'b1;
                        FB           <= 1'b0;
                        CAL_DONE     <= 1'b0;
                        CAL_FAIL     <= 1'b0;
                    end else begin
                        TAP <= MANUAL ? TAP_SET : kept_tap;
                    end
                end
            endcase
        end
    end

    // Join the halves into glitch-free phases
    assign FIRE   = fire_r;
    assign SW     = sw_r | sw_f;
    assign HOLD   = hold_r & hold_f;
    assign AMP    = amp_r & amp_f;
    assign RST2   = hold_r & hold_f & CE & !frame_b;
    assign POL    = pol_r;
    assign STROBE = strobe_r;
    // CMCLK adds the op-amp's HOLD compensation from s2, once HOLD has settled the big step, until
    // AMP starts at mid-s3. Switched in before HOLD, it would upset the output that C2c still holds.
    // The sampler ends the op-amp's clock earlier, as HOLD's feedback switches open, so CMCLK only
    // has to outlast them.
    assign CMCLK  = cmclk_r & cmclk_f;

endmodule
