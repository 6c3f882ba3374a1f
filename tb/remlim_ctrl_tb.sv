// ============================================================================
// remlim_ctrl_tb.sv         Self-checking testbench of the mode sequencer
// ============================================================================

`timescale 1ns/1ps

module remlim_ctrl_tb;

    localparam int  POWERUP_CYCLES = 1000;
    localparam int  SETTLE_CYCLES  = 12;
    localparam int  ACQUIRE_CYCLES = 16;
    localparam bit  RESET_FAST     = 1'b1;
    localparam time PERIOD         = 10;
    localparam int  STRESS_CYCLES  = 300000;
    localparam int  STRESS_SEED    = 20260;
    localparam int  READY_TIMEOUT  = 3000;
    localparam int  SHOWN_FAILURES = 20;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    logic clk      = 1'b0;
    logic rst_n;
    logic mode_req = 1'b0;
    logic fast;
    logic acq;
    logic ready;

    always #(PERIOD / 2) clk = ~clk;

    remlim_ctrl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .mode_req (mode_req),
        .fast     (fast),
        .acq      (acq),
        .ready    (ready)
    );

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------

    // The model works from edge numbers. Edge 1 is the first rising edge
    // after rst_n rises; a wait that began at edge `origin` puts acq high
    // from origin + acq_delay() for ACQUIRE_CYCLES edges and ready high after it.
    // The power-up wait counts from edge 2, so acq first rises at edge
    // POWERUP_CYCLES + 3.
    typedef enum int {POWERUP, SETTLE, ACQUIRE, READY} phase_t;

    int   edge_number;
    int   origin;
    bit   powering_up;
    logic level [0:3];
    logic model_fast;
    logic model_acq;
    logic model_ready;

    int   changes_in [4];
    int   resets_in  [4];

    function automatic int acq_delay();
        return powering_up ? POWERUP_CYCLES + 1 : SETTLE_CYCLES;
    endfunction

    function automatic phase_t phase();
        int elapsed = edge_number - origin;
        if (elapsed < acq_delay())                       return powering_up ? POWERUP : SETTLE;
        if (elapsed < acq_delay() + ACQUIRE_CYCLES)      return ACQUIRE;
        return READY;
    endfunction

    function automatic void model_clear();
        edge_number = 0;
        origin      = 2;
        powering_up = 1'b1;
        foreach (level[index]) level[index] = RESET_FAST;
        model_fast  = RESET_FAST;
        model_acq   = 1'b0;
        model_ready = 1'b0;
    endfunction

    function automatic void model_edge();
        logic request;
        int   elapsed;

        edge_number++;
        level[edge_number % 4] = mode_req;
        if (edge_number < 3) return;

        // a level taken at edge k acts at edge k + 2, and edge 3 takes the first
        request = (edge_number >= 5) ? level[(edge_number - 2) % 4] : RESET_FAST;
        elapsed = edge_number - origin;

        if (request !== model_fast) begin
            changes_in[phase()]++;
            if (powering_up && elapsed > acq_delay()) powering_up = 1'b0;
            origin      = edge_number;
            model_fast  = request;
            model_acq   = 1'b0;
            model_ready = 1'b0;
        end else begin
            model_acq   = (elapsed >= acq_delay()) && (elapsed < acq_delay() + ACQUIRE_CYCLES);
            model_ready = (elapsed >= acq_delay() + ACQUIRE_CYCLES);
        end
    endfunction

    initial model_clear();

    always @(negedge rst_n) begin
        if (edge_number >= 3) resets_in[phase()]++;
        model_clear();
    end

    always @(posedge clk)
        if (rst_n === 1'b1) model_edge();

    // ------------------------------------------------------------------------
    // Comparison with the model
    // ------------------------------------------------------------------------

    int failures = 0;
    int checks   = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN_FAILURES)
            $display("FAIL %t  %s  fast %b acq %b ready %b  expected %b %b %b",
                     $time, what, fast, acq, ready, model_fast, model_acq, model_ready);
        else if (failures == SHOWN_FAILURES + 1)
            $display("further failures are counted but not shown");
    endtask

    always @(negedge clk) begin
        checks++;
        if (fast !== model_fast || acq !== model_acq || ready !== model_ready)
            fail("cycle differs from the model");
    end

    // The clear is asynchronous, so it is checked within the cycle too.
    always @(negedge rst_n) begin
        #0.5;
        checks++;
        if (fast !== RESET_FAST || acq !== 1'b0 || ready !== 1'b0)
            fail("reset did not take effect at once");
    end

    // ------------------------------------------------------------------------
    // Start-up wait and acquisition length
    // ------------------------------------------------------------------------

    time released_at;
    bit  first_pending = 1'b0;
    time acq_rose      = 0;
    time acq_fell      = 0;
    int  powerups      = 0;
    int  acquisitions  = 0;

    always @(posedge rst_n) begin
        released_at   = $time;
        first_pending = 1'b1;
    end

    always @(posedge acq or posedge ready)
        if (rst_n === 1'b1 && first_pending) begin
            first_pending = 1'b0;
            powerups++;
            checks++;
            if ($time - released_at < POWERUP_CYCLES * PERIOD)
                fail($sformatf("acq or ready high %0d ns after reset release", $time - released_at));
        end

    always @(posedge acq) acq_rose = $time;
    always @(negedge acq) acq_fell = $time;

    // ready must rise on the edge where acq falls, after exactly ACQUIRE_CYCLES
    always @(posedge ready) begin
        time rose;
        rose = $time;
        #1;
        acquisitions++;
        checks++;
        if (acq_fell != rose || acq_fell - acq_rose != ACQUIRE_CYCLES * PERIOD)
            fail($sformatf("acq high %0d ns, falling %0d ns before ready", acq_fell - acq_rose, rose - acq_fell));
    end

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------

    // Inputs move a few ns after a rising edge, clear of the sampling edges.
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic request(input logic value);
        @(posedge clk);
        #3 mode_req = value;
    endtask

    task automatic toggle();
        request(~mode_req);
    endtask

    task automatic release_reset();
        @(posedge clk);
        #7 rst_n = 1'b1;
    endtask

    task automatic hold_reset(input int count);
        @(posedge clk);
        #2 rst_n = 1'b0;
        cycles(count);
        #7 rst_n = 1'b1;
    endtask

    // a reset pulse that spans no clock edge
    task automatic short_reset();
        @(posedge clk);
        #2 rst_n = 1'b0;
        #2.5 rst_n = 1'b1;
    endtask

    // a request pulse that spans no clock edge
    task automatic short_request();
        logic previous;
        previous = fast;
        @(posedge clk);
        #1.5 mode_req = ~mode_req;
        #7   mode_req = ~mode_req;
        cycles(4);
        checks++;
        if (fast !== previous) fail("a pulse between two edges changed fast");
    endtask

    task automatic await_ready(input string what);
        int count = 0;
        while (ready !== 1'b1 && count < READY_TIMEOUT) begin
            @(negedge clk);
            count++;
        end
        checks++;
        if (ready !== 1'b1) fail({"ready never rose ", what});
        cycles(3);
    endtask

    // ------------------------------------------------------------------------
    // Random stress
    // ------------------------------------------------------------------------

    int seed = STRESS_SEED;

    function automatic int draw(input int range);
        return $unsigned($random(seed)) % range;
    endfunction

    // an offset in the cycle, away from both clock edges
    function automatic real offset();
        int tenths = 10 + draw(70);
        if (tenths >= 45) tenths += 11;
        return tenths / 10.0;
    endfunction

    task automatic swap(inout real first, inout real second);
        real kept = first;
        first  = second;
        second = kept;
    endtask

    task automatic stress(input int count);
        int held  = 0;
        int style = 0;
        real opens;
        real closes;

        for (int cycle = 0; cycle < count; cycle++) begin
            @(posedge clk);
            if (cycle % 500 == 0) style = draw(4);
            opens = offset();

            if (held > 0) begin
                held--;
                if (held == 0) #(opens) rst_n = 1'b1;
            end else if (draw(6000) == 0) begin
                held = draw(4);
                if (held == 0) begin
                    closes = offset();
                    if (closes < opens) swap(opens, closes);
                    #(opens) rst_n = 1'b0;
                    #(closes - opens + 0.5) rst_n = 1'b1;
                end else begin
                    #(opens) rst_n = 1'b0;
                end
            end else begin
                case (style)
                    0: if (draw(400) == 0) #(opens) mode_req = ~mode_req;
                    1: if (draw(8) == 0)   #(opens) mode_req = ~mode_req;
                    2: if (draw(20) == 0) begin
                           closes = offset();
                           if (closes < opens) swap(opens, closes);
                           #(opens) mode_req = ~mode_req;
                           #(closes - opens + 0.5) mode_req = ~mode_req;
                       end
                    default: if (draw(30) == 0) #(opens) mode_req = ~mode_req;
                endcase
            end
        end

        if (rst_n !== 1'b1) release_reset();
    endtask

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------

    initial begin
        $timeformat(-9, 1, " ns", 12);
        rst_n = 1'b0;

        // power-up
        cycles(3);
        release_reset();
        await_ready("after power-up");

        // request changes in ready and in every cycle of a sequence
        toggle();
        await_ready("after a change");
        for (int wait_cycles = 0; wait_cycles <= SETTLE_CYCLES + ACQUIRE_CYCLES + 2; wait_cycles++) begin
            toggle();
            cycles(wait_cycles);
            toggle();
            await_ready($sformatf("after a change %0d cycles into a sequence", wait_cycles));
        end

        // back-to-back changes
        repeat (6) toggle();
        repeat (5) begin
            toggle();
            cycles(1);
        end
        await_ready("after back-to-back changes");

        // pulses that no edge sees, then one that a single edge sees
        short_request();
        toggle();
        cycles(5);
        short_request();
        cycles(SETTLE_CYCLES + 2);
        short_request();
        await_ready("after short pulses");
        #3 mode_req = ~mode_req;
        @(posedge clk);
        #2 mode_req = ~mode_req;
        await_ready("after a one-cycle pulse");

        // a request already present at release, and a change during power-up
        request(~RESET_FAST);
        hold_reset(3);
        await_ready("with a request present at release");
        hold_reset(2);
        cycles(300);
        request(RESET_FAST);
        await_ready("after a change during power-up");

        // changes around the end of the power-up wait
        for (int wait_cycles = POWERUP_CYCLES - 5; wait_cycles <= POWERUP_CYCLES + 3; wait_cycles++) begin
            request(RESET_FAST);
            hold_reset(2);
            cycles(wait_cycles);
            toggle();
            await_ready($sformatf("after a change %0d cycles after release", wait_cycles));
        end

        // reset during power-up, settle, acquire and ready
        hold_reset(1);
        cycles(500);
        hold_reset(4);
        await_ready("after a reset during power-up");
        toggle();
        cycles(5);
        hold_reset(2);
        await_ready("after a reset during settle");
        toggle();
        cycles(SETTLE_CYCLES + 6);
        hold_reset(2);
        await_ready("after a reset during acquisition");
        hold_reset(2);
        await_ready("after a reset in ready");

        // reset pulses within one cycle
        short_reset();
        cycles(700);
        short_reset();
        await_ready("after a short reset during power-up");
        toggle();
        cycles(SETTLE_CYCLES + 4);
        short_reset();
        await_ready("after a short reset during acquisition");
        short_reset();
        await_ready("after a short reset in ready");

        // random stress
        stress(STRESS_CYCLES);
        await_ready("after the random stress");

        // every case above must have been reached
        for (int index = 0; index < 4; index++) begin
            checks++;
            if (changes_in[index] == 0) fail($sformatf("no request change in phase %0d", index));
            checks++;
            if (resets_in[index] == 0) fail($sformatf("no reset in phase %0d", index));
        end
        checks++;
        if (acquisitions == 0 || powerups == 0) fail("no complete power-up or acquisition");

        $display("%0d checks, %0d power-ups, %0d acquisitions", checks, powerups, acquisitions);
        $display("changes in power-up, settle, acquire, ready: %0d %0d %0d %0d",
                 changes_in[POWERUP], changes_in[SETTLE], changes_in[ACQUIRE], changes_in[READY]);
        $display("resets in power-up, settle, acquire, ready: %0d %0d %0d %0d",
                 resets_in[POWERUP], resets_in[SETTLE], resets_in[ACQUIRE], resets_in[READY]);
        $display("failures = %0d", failures);
        $finish;
    end

    // Simulated time only, well beyond the sequences above.
    initial begin
        #(PERIOD * 2000000);
        $fatal(1, "the bench did not finish");
    end

endmodule
