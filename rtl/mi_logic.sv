// Frame sequencer and tap search

module mi_logic (
    input  logic       CLK,
    input  logic       RST_N,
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
    output logic [3:0] TAP,
    output logic       CAL_DONE,
    output logic       CAL_FAIL
);

    localparam int WAIT_FRAMES = 24;

    typedef enum logic [1:0] {
        WAITING     = 2'd0,
        CALIBRATING = 2'd1,
        DONE        = 2'd2
    } state_t;

    logic [2:0] slot;
    logic [2:0] next_slot;
    logic [4:0] wait_count;
    state_t     state;
    logic       frame_b;
    logic [3:0] search_tap;

    // Phase halves on the rising edge
    logic fire_r, sw_r, hold_r, amp_r, strobe_r, cmclk_r, pol_r;

    // Phase halves on the falling edge
    logic sw_f, hold_f, amp_f, cmclk_f;

    assign next_slot = slot + 3'd1;

    // Count slots
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) slot <= 3'd7;
        else        slot <= next_slot;
    end

    // Register the rising-edge halves
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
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
            if (next_slot == 3'd1) pol_r <= frame_b;
        end
    end

    // Register the falling-edge halves
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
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

    // Step the search at mid-s7, a half slot before the next FIRE
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state      <= WAITING;
            wait_count <= 5'd0;
            frame_b    <= 1'b0;
            search_tap <= 4'd0;
            TAP        <= 4'd0;
            CE         <= 1'b0;
            CAL_DONE   <= 1'b0;
            CAL_FAIL   <= 1'b0;
        end else if (slot == 3'd7) begin
            frame_b <= !frame_b;
            case (state)
                WAITING: begin
                    if (wait_count == 5'(WAIT_FRAMES - 1)) begin
                        state      <= CALIBRATING;
                        frame_b    <= 1'b0;
                        search_tap <= 4'd0;
                        TAP        <= 4'd0;
                        CE         <= 1'b1;
                    end else begin
                        wait_count <= wait_count + 5'd1;
                        TAP        <= MANUAL ? TAP_SET : 4'd0;
                    end
                end
                CALIBRATING: begin
                    if (!frame_b) begin
                        TAP <= search_tap + 4'd1;
                    end else if (COMP && search_tap == 4'd14) begin
                        state      <= DONE;
                        search_tap <= 4'd15;
                        TAP        <= MANUAL ? TAP_SET : 4'd15;
                        CE         <= 1'b0;
                        CAL_DONE   <= 1'b1;
                        CAL_FAIL   <= 1'b1;
                    end else if (COMP) begin
                        search_tap <= search_tap + 4'd1;
                        TAP        <= search_tap + 4'd1;
                    end else begin
                        // Tap 0 opens ahead of any peak, so a fall at k = 0 means that no rise was seen
                        state    <= DONE;
                        TAP      <= MANUAL ? TAP_SET : search_tap;
                        CE       <= 1'b0;
                        CAL_DONE <= 1'b1;
                        CAL_FAIL <= search_tap == 4'd0;
                    end
                end
                default: begin
                    TAP <= MANUAL ? TAP_SET : search_tap;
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
