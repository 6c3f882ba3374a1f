// ============================================================================
// remlim_ctrl.sv            REMLIM mode and acquisition sequencer
// ============================================================================

module remlim_ctrl #(
    parameter int POWERUP_CYCLES = 1000,
    parameter int SETTLE_CYCLES  = 12,
    parameter int ACQUIRE_CYCLES = 16
) (
    input  logic clk,
    input  logic rst_n,
    input  logic mode_req,
    output logic fast,
    output logic acq,
    output logic ready
);

    localparam int COUNT_MAX   = (POWERUP_CYCLES > SETTLE_CYCLES)
                               ? ((POWERUP_CYCLES > ACQUIRE_CYCLES) ? POWERUP_CYCLES : ACQUIRE_CYCLES)
                               : ((SETTLE_CYCLES > ACQUIRE_CYCLES) ? SETTLE_CYCLES : ACQUIRE_CYCLES);
    localparam int COUNT_WIDTH = $clog2(COUNT_MAX + 1);

    typedef enum logic [1:0] {
        POWERUP,
        SETTLE,
        ACQUIRE,
        READY
    } state_t;

    // reset release
    // rst_n asserts at once and releases through two flip-flops, so every
    // other register leaves reset on a clock edge with full recovery time.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // mode request synchroniser
    logic [1:0] mode_sync;
    logic       mode;

    // Reset leaves the block in fast mode, the line's normal rate, so a
    // request for fast mode at reset release starts no mode change.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) mode_sync <= 2'b11;
        else          mode_sync <= {mode_sync[0], mode_req};
    end

    assign mode = mode_sync[1];

    // sequence
    state_t                 state;
    logic [COUNT_WIDTH-1:0] count;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= POWERUP;
            count <= '0;
            fast  <= 1'b1;
            acq   <= 1'b0;
            ready <= 1'b0;
        end else if (mode != fast) begin
            // A new request restarts the running sequence. Before the
            // first acquisition that is the whole power-up wait.
            fast  <= mode;
            acq   <= 1'b0;
            ready <= 1'b0;
            count <= '0;
            if (state != POWERUP) state <= SETTLE;
        end else begin
            case (state)
                POWERUP: begin
                    if (count == COUNT_WIDTH'(POWERUP_CYCLES)) begin
                        state <= ACQUIRE;
                        count <= '0;
                        acq   <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                SETTLE: begin
                    if (count == COUNT_WIDTH'(SETTLE_CYCLES - 1)) begin
                        state <= ACQUIRE;
                        count <= '0;
                        acq   <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                ACQUIRE: begin
                    if (count == COUNT_WIDTH'(ACQUIRE_CYCLES - 1)) begin
                        state <= READY;
                        count <= '0;
                        acq   <= 1'b0;
                        ready <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                READY: ;

                default: state <= POWERUP;
            endcase
        end
    end

endmodule
