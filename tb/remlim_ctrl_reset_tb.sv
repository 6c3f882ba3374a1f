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
    task automatic sample(input string name, input logic [2:0] outputs);
        samples++;
        if (^outputs === 1'bx) begin
            unknowns++;
            if (unknowns <= SHOWN_UNKNOWNS)
                $display("UNKNOWN %t  %s  fast acq ready = %b", $realtime, name, outputs);
        end
    endtask

    // ------------------------------------------------------------------------
    // Reset asserted before the first clock edge
    // ------------------------------------------------------------------------

    logic early_rst_n;
    logic early_mode;
    logic early_fast;
    logic early_acq;
    logic early_ready;

    remlim_ctrl early (
        .clk      (clk),
        .rst_n    (early_rst_n),
        .mode_req (early_mode),
        .fast     (early_fast),
        .acq      (early_acq),
        .ready    (early_ready)
    );

    task automatic watch_early(input int count);
        repeat (count) begin
            @(negedge clk);
            sample("early", {early_fast, early_acq, early_ready});
        end
    endtask

    // ------------------------------------------------------------------------
    // Clock and unknown request running before the first reset
    // ------------------------------------------------------------------------

    logic late_rst_n;
    logic late_mode;
    logic late_fast;
    logic late_acq;
    logic late_ready;

    remlim_ctrl late (
        .clk      (clk),
        .rst_n    (late_rst_n),
        .mode_req (late_mode),
        .fast     (late_fast),
        .acq      (late_acq),
        .ready    (late_ready)
    );

    task automatic watch_late(input int count);
        repeat (count) begin
            @(negedge clk);
            sample("late", {late_fast, late_acq, late_ready});
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------

    bit early_done = 1'b0;
    bit late_done  = 1'b0;

    initial begin
        early_mode = 1'b0;
        #1 early_rst_n = 1'b0;
        watch_early(HELD_CYCLES);
        #2 early_rst_n = 1'b1;
        watch_early(RELEASED_CYCLES);

        // reset in ready, released with the request high
        @(posedge clk);
        #2 early_rst_n = 1'b0;
        early_mode = 1'b1;
        watch_early(HELD_CYCLES);
        #2 early_rst_n = 1'b1;
        watch_early(RELEASED_CYCLES);
        early_done = 1'b1;
    end

    initial begin
        late_rst_n = 1'b1;
        late_mode  = 1'bx;
        repeat (3) @(posedge clk);
        #2 late_mode = 1'bz;
        repeat (3) @(posedge clk);

        // asserted mid-cycle, with the request still floating
        #3 late_rst_n = 1'b0;
        watch_late(HELD_CYCLES);
        late_mode = 1'bx;
        watch_late(HELD_CYCLES);
        #2 late_rst_n = 1'b1;
        late_mode = 1'b0;
        watch_late(RELEASED_CYCLES);

        // a reset pulse within one cycle, during acquisition
        @(posedge clk);
        #2 late_mode = 1'b1;
        repeat (15) @(posedge clk);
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
