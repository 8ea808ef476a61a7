// Logic behind one input and one output vector

module mi_logic_cosim (
    input  logic [8:0]  in_bits,
    output logic [15:0] out_bits
);

    logic [3:0] tap;

    mi_logic logic_core (
        .CLK      (in_bits[8]),
        .RST_N    (in_bits[7]),
        .RECAL    (in_bits[6]),
        .MANUAL   (in_bits[5]),
        .TAP_SET  (in_bits[4:1]),
        .COMP     (in_bits[0]),
        .FIRE     (out_bits[15]),
        .SW       (out_bits[14]),
        .HOLD     (out_bits[13]),
        .AMP      (out_bits[12]),
        .RST2     (out_bits[11]),
        .POL      (out_bits[10]),
        .STROBE   (out_bits[9]),
        .CE       (out_bits[8]),
        .CMCLK    (out_bits[7]),
        .FB       (out_bits[6]),
        .TAP      (tap),
        .CAL_DONE (out_bits[1]),
        .CAL_FAIL (out_bits[0])
    );

    assign out_bits[5:2] = tap;

endmodule
