// ============================================================================
// remlim_ctrl.sv            REMLIM mode and acquisition sequencer
// ============================================================================

module remlim_ctrl #(
    parameter int         POWERUP_CYCLES    = 1000,
    parameter int         SETTLE_CYCLES     = 12,
    parameter int         ACQUIRE_FAST      = 16,
    parameter int         ACQUIRE_LOW_POWER = 16,
    parameter int         ACQUIRE_QUARTER   = 120,
    parameter int         ACQUIRE_AFTER_QUARTER = 64,
    parameter logic [1:0] RESET_RATE        = 2'b10
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] rate_req,
    output logic       fast,
    output logic       quarter,
    output logic       acq,
    output logic       ready
);

    function automatic int larger(input int first, input int second);
        return (first > second) ? first : second;
    endfunction

    localparam int COUNT_MAX   = larger(larger(POWERUP_CYCLES, SETTLE_CYCLES),
                                        larger(larger(ACQUIRE_FAST, ACQUIRE_LOW_POWER),
                                               larger(ACQUIRE_QUARTER, ACQUIRE_AFTER_QUARTER)));
    localparam int COUNT_WIDTH = $clog2(COUNT_MAX + 1);

    // Each wait ends where its count less one is reached, so a zero count
    // would never end.
    if (SETTLE_CYCLES < 1 || ACQUIRE_FAST < 1 || ACQUIRE_LOW_POWER < 1 || ACQUIRE_QUARTER < 1
        || ACQUIRE_AFTER_QUARTER < 1) begin : count_check
        $error("remlim_ctrl: SETTLE_CYCLES and every ACQUIRE_* count must be at least 1");
    end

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

    // rate request synchroniser and filter
    // The two bits can resolve on different edges, so a change between two
    // codes that differ in both bits can show an intermediate code for one
    // cycle. A code is taken only once two consecutive synchronised samples
    // agree. Reset loads every stage with RESET_RATE, so a request for the
    // reset mode at reset release starts no mode change.
    logic [1:0] rate_meta;
    logic [1:0] rate_sync;
    logic [1:0] rate_last;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            rate_meta <= RESET_RATE;
            rate_sync <= RESET_RATE;
            rate_last <= RESET_RATE;
        end else begin
            rate_meta <= rate_req;
            rate_sync <= rate_meta;
            rate_last <= rate_sync;
        end
    end

    // requested mode
    logic want_fast;
    logic want_quarter;
    logic change;

    assign want_fast    = rate_sync[1];
    assign want_quarter = !rate_sync[1] && rate_sync[0];
    assign change       = (rate_sync == rate_last)
                       && ({want_fast, want_quarter} != {fast, quarter});

    // acquisition length of the mode in force
    // A correction acquired in quarter mode stands for about twice the
    // offset in the other modes, and with data present the loop removes
    // that slowly, so leaving quarter mode takes its own, longer count.
    int   acquire_cycles;
    logic held_quarter;

    always_comb begin
        if (quarter)           acquire_cycles = ACQUIRE_QUARTER;
        else if (held_quarter) acquire_cycles = ACQUIRE_AFTER_QUARTER;
        else if (fast)         acquire_cycles = ACQUIRE_FAST;
        else                   acquire_cycles = ACQUIRE_LOW_POWER;
    end

    // sequence
    state_t                 state;
    logic [COUNT_WIDTH-1:0] count;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state   <= POWERUP;
            count   <= '0;
            fast    <= RESET_RATE[1];
            quarter <= !RESET_RATE[1] && RESET_RATE[0];
            acq     <= 1'b0;
            ready   <= 1'b0;
            held_quarter <= 1'b0;
        end else if (change) begin
            // A new request restarts the running sequence. Before the
            // first acquisition that is the whole power-up wait. Between
            // fast and quarter both pins move on this edge, and any overlap
            // at the pins reads as fast mode, because fast wins there.
            fast    <= want_fast;
            quarter <= want_quarter;
            acq     <= 1'b0;
            ready   <= 1'b0;
            count   <= '0;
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
                    if (count == COUNT_WIDTH'(acquire_cycles - 1)) begin
                        state <= READY;
                        count <= '0;
                        acq   <= 1'b0;
                        ready <= 1'b1;
                        held_quarter <= quarter;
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
