// ============================================================================
// remlim_ctrl_pins.sv       remlim_ctrl on two vectors for d_cosim
// ============================================================================

`timescale 1ns / 1ps

// d_cosim takes its first listed node as a vector's top bit. The digital
// outputs start at 0 in a bench's operating point. With FAST_INVERTED set,
// pins_out[3] leaves as fast_n and the bench reaches fast mode through one
// kit inverter, as after a reset into fast mode. A bench that starts in
// low-power mode clears it and takes fast through two inverters, like the
// other pins.
module remlim_ctrl_pins #(
    parameter int         POWERUP_CYCLES    = 1000,
    parameter int         ACQUIRE_FAST      = 16,
    parameter int         ACQUIRE_LOW_POWER = 16,
    parameter int         ACQUIRE_QUARTER   = 120,
    parameter int         ACQUIRE_AFTER_QUARTER = 64,
    parameter logic [1:0] RESET_RATE        = 2'b10,
    parameter bit         FAST_INVERTED     = 1'b1
) (
    input  wire [3:0] pins_in,    // clk, rst_n, req1, req0
    output wire [3:0] pins_out    // fast_n (or fast), quarter, acq, ready
);

    wire fast;

    remlim_ctrl #(
        .POWERUP_CYCLES    (POWERUP_CYCLES),
        .ACQUIRE_FAST      (ACQUIRE_FAST),
        .ACQUIRE_LOW_POWER (ACQUIRE_LOW_POWER),
        .ACQUIRE_QUARTER   (ACQUIRE_QUARTER),
        .ACQUIRE_AFTER_QUARTER (ACQUIRE_AFTER_QUARTER),
        .RESET_RATE        (RESET_RATE)
    ) ctrl (
        .clk      (pins_in[3]),
        .rst_n    (pins_in[2]),
        .rate_req (pins_in[1:0]),
        .fast     (fast),
        .quarter  (pins_out[2]),
        .acq      (pins_out[1]),
        .ready    (pins_out[0])
    );

    assign pins_out[3] = FAST_INVERTED ? ~fast : fast;

endmodule
