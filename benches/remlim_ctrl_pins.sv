// ============================================================================
// remlim_ctrl_pins.sv       remlim_ctrl on two vectors for d_cosim
// ============================================================================

`timescale 1ns / 1ps

// d_cosim takes its first listed node as a vector's top bit. fast leaves
// inverted because the digital outputs start at 0 in the bench's operating
// point, which then sees fast mode through one kit inverter, as after reset.
module remlim_ctrl_pins #(
    parameter int POWERUP_CYCLES = 1000
) (
    input  wire [2:0] pins_in,    // clk, rst_n, mode_req
    output wire [2:0] pins_out    // fast_n, acq, ready
);

    wire fast;

    remlim_ctrl #(
        .POWERUP_CYCLES(POWERUP_CYCLES)
    ) ctrl (
        .clk      (pins_in[2]),
        .rst_n    (pins_in[1]),
        .mode_req (pins_in[0]),
        .fast     (fast),
        .acq      (pins_out[1]),
        .ready    (pins_out[0])
    );

    assign pins_out[2] = ~fast;

endmodule
