// ============================================================================
// remlim_ctrl_reset_tb.sv   Unknown outputs of the sequencer after reset
// ============================================================================

`timescale 1ns/1ps

module remlim_ctrl_reset_tb;

    localparam time PERIOD          = 10;
    localparam int  HELD_CYCLES     = 20;
    localparam int  RELEASED_CYCLES = 1100;
    localparam int  SHOWN_UNKNOWNS  = 20;

    logic clk = 1'b0;

    always #(PERIOD / 2) clk = ~clk;

    int unknowns = 0;
    int samples  = 0;

    // Every sample counts, and one with any X or Z bit is an unknown.
    task automatic sample(input string name, input logic [3:0] outputs);
        samples++;
        if (^outputs === 1'bx) begin
            unknowns++;
            if (unknowns <= SHOWN_UNKNOWNS)
                $display("UNKNOWN %t  %s  fast quarter acq ready = %b", $realtime, name, outputs);
        end
    endtask

    // ------------------------------------------------------------------------
    // Reset asserted before the first clock edge
    // ------------------------------------------------------------------------

    logic       early_rst_n;
    logic [1:0] early_rate;
    logic       early_fast;
    logic       early_quarter;
    logic       early_acq;
    logic       early_ready;

    remlim_ctrl early (
        .clk      (clk),
        .rst_n    (early_rst_n),
        .rate_req (early_rate),
        .fast     (early_fast),
        .quarter  (early_quarter),
        .acq      (early_acq),
        .ready    (early_ready)
    );

    task automatic watch_early(input int count);
        repeat (count) begin
            @(negedge clk);
            sample("early", {early_fast, early_quarter, early_acq, early_ready});
        end
    endtask

    // ------------------------------------------------------------------------
    // Clock and unknown request running before the first reset
    // ------------------------------------------------------------------------

    logic       late_rst_n;
    logic [1:0] late_rate;
    logic       late_fast;
    logic       late_quarter;
    logic       late_acq;
    logic       late_ready;

    remlim_ctrl late (
        .clk      (clk),
        .rst_n    (late_rst_n),
        .rate_req (late_rate),
        .fast     (late_fast),
        .quarter  (late_quarter),
        .acq      (late_acq),
        .ready    (late_ready)
    );

    // the same stimulus into a sequencer that leaves reset in low-power mode
    logic       low_fast;
    logic       low_quarter;
    logic       low_acq;
    logic       low_ready;

    remlim_ctrl #(
        .RESET_RATE (2'b00)
    ) low (
        .clk      (clk),
        .rst_n    (late_rst_n),
        .rate_req (late_rate),
        .fast     (low_fast),
        .quarter  (low_quarter),
        .acq      (low_acq),
        .ready    (low_ready)
    );

    task automatic watch_late(input int count);
        repeat (count) begin
            @(negedge clk);
            sample("late", {late_fast, late_quarter, late_acq, late_ready});
            sample("low", {low_fast, low_quarter, low_acq, low_ready});
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------

    bit early_done = 1'b0;
    bit late_done  = 1'b0;

    initial begin
        early_rate = 2'b00;
        #1 early_rst_n = 1'b0;
        watch_early(HELD_CYCLES);
        #2 early_rst_n = 1'b1;
        watch_early(RELEASED_CYCLES);

        // reset in ready, released with a request for quarter mode
        @(posedge clk);
        #2 early_rst_n = 1'b0;
        early_rate = 2'b01;
        watch_early(HELD_CYCLES);
        #2 early_rst_n = 1'b1;
        watch_early(RELEASED_CYCLES);
        early_done = 1'b1;
    end

    initial begin
        late_rst_n = 1'b1;
        late_rate  = 2'bxx;
        repeat (3) @(posedge clk);
        #2 late_rate = 2'bzz;
        repeat (3) @(posedge clk);

        // asserted mid-cycle, with the request still floating
        #3 late_rst_n = 1'b0;
        watch_late(HELD_CYCLES);
        late_rate = 2'bx1;
        watch_late(HELD_CYCLES);
        #2 late_rst_n = 1'b1;
        late_rate = 2'b00;
        watch_late(RELEASED_CYCLES);

        // a reset pulse within one cycle, during acquisition
        @(posedge clk);
        #2 late_rate = 2'b01;
        repeat (22) @(posedge clk);
        #2 late_rst_n = 1'b0;
        #3 late_rst_n = 1'b1;
        watch_late(RELEASED_CYCLES);
        late_done = 1'b1;
    end

    initial begin
        $timeformat(-9, 1, " ns", 12);
        wait (early_done && late_done);
        $display("%0d samples", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

    // Simulated time only, well beyond the sequences above.
    initial begin
        #(PERIOD * 100000);
        $fatal(1, "the reset test did not finish");
    end

endmodule
