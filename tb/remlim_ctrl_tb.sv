// ============================================================================
// remlim_ctrl_tb.sv         Self-checking testbench of the mode sequencer
// ============================================================================

`timescale 1ns/1ps

package remlim_ctrl_tb_modes;

    localparam logic [1:0] RESET_CODE = 2'b10;

    typedef enum int {POWERUP, SETTLE, ACQUIRE, READY} phase_t;

    // mode numbers for the coverage tables
    localparam int LOW_POWER = 0;
    localparam int QUARTER   = 1;
    localparam int FAST      = 2;

    // {fast, quarter} for a request code
    function automatic logic [1:0] pins_of(input logic [1:0] code);
        return {code[1], !code[1] && code[0]};
    endfunction

    function automatic int mode_of(input logic [1:0] pins);
        return pins[1] ? FAST : (pins[0] ? QUARTER : LOW_POWER);
    endfunction

endpackage

// ============================================================================
// One sequencer with its reference model
// ============================================================================

module remlim_ctrl_check
    import remlim_ctrl_tb_modes::*;
#(
    parameter int         POWERUP_CYCLES    = 1000,
    parameter int         SETTLE_CYCLES     = 12,
    parameter int         ACQUIRE_FAST      = 16,
    parameter int         ACQUIRE_LOW_POWER = 16,
    parameter int         ACQUIRE_QUARTER   = 120,
    parameter int         ACQUIRE_AFTER_QUARTER = 64,
    parameter logic [1:0] RESET_RATE        = RESET_CODE
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] rate_req,
    output wire        fast,
    output wire        quarter,
    output wire        acq,
    output wire        ready
);

    localparam int READY_TIMEOUT  = 3000;
    localparam int SHOWN_FAILURES = 20;
    localparam int WATCH_CYCLES   = 8;

    remlim_ctrl #(
        .POWERUP_CYCLES    (POWERUP_CYCLES),
        .SETTLE_CYCLES     (SETTLE_CYCLES),
        .ACQUIRE_FAST      (ACQUIRE_FAST),
        .ACQUIRE_LOW_POWER (ACQUIRE_LOW_POWER),
        .ACQUIRE_QUARTER   (ACQUIRE_QUARTER),
        .ACQUIRE_AFTER_QUARTER (ACQUIRE_AFTER_QUARTER),
        .RESET_RATE        (RESET_RATE)
    ) dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .rate_req (rate_req),
        .fast     (fast),
        .quarter  (quarter),
        .acq      (acq),
        .ready    (ready)
    );

    // held: the correction in force was acquired in quarter mode
    bit model_held;

    function automatic int acquire_after(input logic [1:0] pins, input bit held);
        if (mode_of(pins) == QUARTER) return ACQUIRE_QUARTER;
        if (held)                     return ACQUIRE_AFTER_QUARTER;
        return (mode_of(pins) == FAST) ? ACQUIRE_FAST : ACQUIRE_LOW_POWER;
    endfunction

    function automatic int acquire_length(input logic [1:0] pins);
        return acquire_after(pins, model_held);
    endfunction

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------

    // The model works from edge numbers. Edge 1 is the first rising edge
    // after rst_n rises, and edge 3 is the first that takes a request code.
    // A code taken at edge k is compared at edge k + 2 with the code taken
    // at edge k - 1, and acts there if the two agree. A wait that began at
    // edge `origin` puts acq high from origin + acq_delay() for the target
    // mode's acquisition length and ready high after it. The power-up wait
    // counts from edge 2, so acq first rises at edge POWERUP_CYCLES + 3.
    int         edge_number;
    int         origin;
    bit         powering_up;
    logic [1:0] code_at [0:3];
    logic [1:0] model_pins;
    logic       model_acq;
    logic       model_ready;

    int changes_in [4][3];
    int resets_in  [4];
    int started    [3][3];
    int directed   [3][3];
    int acquired   [3];

    function automatic int acq_delay();
        return powering_up ? POWERUP_CYCLES + 1 : SETTLE_CYCLES;
    endfunction

    function automatic phase_t phase();
        int elapsed = edge_number - origin;
        int settled = acq_delay() + acquire_length(model_pins);
        if (elapsed < acq_delay()) return powering_up ? POWERUP : SETTLE;
        if (elapsed < settled)     return ACQUIRE;
        return READY;
    endfunction

    function automatic void model_clear();
        edge_number = 0;
        origin      = 2;
        powering_up = 1'b1;
        foreach (code_at[index]) code_at[index] = RESET_RATE;
        model_pins  = pins_of(RESET_RATE);
        model_acq   = 1'b0;
        model_ready = 1'b0;
        model_held  = 1'b0;
    endfunction

    function automatic void model_edge();
        logic [1:0] newest;
        logic [1:0] older;
        int         elapsed;

        edge_number++;
        code_at[edge_number % 4] = rate_req;
        if (edge_number < 3) return;

        newest  = (edge_number >= 5) ? code_at[(edge_number - 2) % 4] : RESET_RATE;
        older   = (edge_number >= 6) ? code_at[(edge_number - 3) % 4] : RESET_RATE;
        elapsed = edge_number - origin;

        if (newest === older && pins_of(newest) !== model_pins) begin
            changes_in[phase()][mode_of(pins_of(newest))]++;
            started[mode_of(model_pins)][mode_of(pins_of(newest))]++;
            if (powering_up && elapsed > acq_delay()) powering_up = 1'b0;
            if (model_ready) model_held = (mode_of(model_pins) == QUARTER);
            origin      = edge_number;
            model_pins  = pins_of(newest);
            model_acq   = 1'b0;
            model_ready = 1'b0;
        end else begin
            model_acq   = (elapsed >= acq_delay()) && (elapsed < acq_delay() + acquire_length(model_pins));
            model_ready = (elapsed >= acq_delay() + acquire_length(model_pins));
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
            $display("FAIL %t  %m  %s  fast %b quarter %b acq %b ready %b  model %b %b %b %b",
                     $time, what, fast, quarter, acq, ready,
                     model_pins[1], model_pins[0], model_acq, model_ready);
        else if (failures == SHOWN_FAILURES + 1)
            $display("%m: further failures are counted but not shown");
    endtask

    always @(negedge clk) begin
        checks++;
        if ({fast, quarter} !== model_pins || acq !== model_acq || ready !== model_ready)
            fail("cycle differs from the model");
        checks++;
        if (fast !== 1'b0 && quarter !== 1'b0) fail("fast and quarter both high");
    end

    // The clear is asynchronous, so it is checked within the cycle too.
    always @(negedge rst_n) begin
        #0.5;
        checks++;
        if ({fast, quarter} !== pins_of(RESET_RATE) || acq !== 1'b0 || ready !== 1'b0)
            fail("reset did not take effect at once");
    end

    // ------------------------------------------------------------------------
    // Start-up wait and acquisition length
    // ------------------------------------------------------------------------

    int released_edges = 0;
    bit first_pending  = 1'b0;
    int acq_run        = 0;
    bit was_ready      = 1'b0;
    int powerups       = 0;
    int acquisitions   = 0;

    always @(posedge rst_n) begin
        released_edges = 0;
        first_pending  = 1'b1;
    end

    always @(posedge clk)
        if (rst_n === 1'b1) released_edges++;

    always @(negedge clk) begin
        if (rst_n === 1'b1 && first_pending && (acq === 1'b1 || ready === 1'b1)) begin
            first_pending = 1'b0;
            powerups++;
            checks++;
            if (released_edges < POWERUP_CYCLES)
                fail($sformatf("acq or ready high %0d edges after reset release", released_edges));
        end

        // ready must rise where acq falls, after the mode's acquisition length
        if (ready === 1'b1 && !was_ready) begin
            acquisitions++;
            acquired[mode_of({fast, quarter})]++;
            checks++;
            if (acq !== 1'b0 || acq_run != acquire_length({fast, quarter}))
                fail($sformatf("acq high %0d cycles before ready", acq_run));
        end

        acq_run   = (acq === 1'b1) ? acq_run + 1 : 0;
        was_ready = (ready === 1'b1);
    end

    // ------------------------------------------------------------------------
    // Directed checks
    // ------------------------------------------------------------------------

    // Started from ready just after the request changed to `code`, between
    // two edges. Every cycle of the sequence is checked against its own
    // expectation, apart from the model.
    task automatic trace(input logic [1:0] code);
        logic [1:0] source   = {fast, quarter};
        logic [1:0] target   = pins_of(code);
        int         acquire  = acquire_after(target, mode_of(source) == QUARTER);
        int         settled  = 4 + SETTLE_CYCLES;
        int         last     = settled + acquire + 1;
        logic [3:0] expected;

        for (int cycle = 0; cycle <= last; cycle++) begin
            @(negedge clk);
            if (target === source || cycle < 4)  expected = {source, 2'b01};
            else if (cycle < settled)            expected = {target, 2'b00};
            else if (cycle < settled + acquire)  expected = {target, 2'b10};
            else                                 expected = {target, 2'b01};
            checks++;
            if ({fast, quarter, acq, ready} !== expected)
                fail($sformatf("cycle %0d from %b to %b, expected %b", cycle, source, target, expected));
        end
        if (target !== source) directed[mode_of(source)][mode_of(target)]++;
    endtask

    // Until ready is high again and at least WATCH_CYCLES have passed, the
    // mode pins may show only `first` or `second` and must change exactly
    // `changes` times.
    task automatic follow(input logic [1:0] first, input logic [1:0] second,
                          input int changes, input string what);
        logic [1:0] shown = {fast, quarter};
        int         moved = 0;
        int         count = 0;

        do begin
            @(negedge clk);
            count++;
            if ({fast, quarter} !== shown) moved++;
            shown = {fast, quarter};
            checks++;
            if (shown !== first && shown !== second) fail({"mode pins left their two modes ", what});
        end while ((ready !== 1'b1 || count < WATCH_CYCLES) && count < READY_TIMEOUT);

        checks++;
        if (moved != changes || ready !== 1'b1)
            fail($sformatf("mode pins changed %0d times, not %0d, %s", moved, changes, what));
    endtask

    task automatic await_ready(input string what);
        int count = 0;
        while (ready !== 1'b1 && count < READY_TIMEOUT) begin
            @(negedge clk);
            count++;
        end
        checks++;
        if (ready !== 1'b1) fail({"ready never rose ", what});
    endtask

    // ------------------------------------------------------------------------
    // Coverage
    // ------------------------------------------------------------------------

    task automatic summary();
        string phases [4] = '{"power-up", "settle", "acquire", "ready"};
        string modes  [3] = '{"low-power", "quarter", "fast"};

        // The first edge that can take a new code is 4 edges after the model's
        // origin, so a power-up wait of fewer than 4 cycles sees no change.
        bit early_change = (POWERUP_CYCLES + 1 > 4);

        for (int target = 0; target < 3; target++) begin
            for (int index = 0; index < 4; index++) begin
                if (index == POWERUP && !early_change) continue;
                checks++;
                if (changes_in[index][target] == 0)
                    fail({"no change to ", modes[target], " mode in ", phases[index]});
            end
            for (int source = 0; source < 3; source++) if (source != target) begin
                checks++;
                if (started[source][target] == 0 || directed[source][target] == 0)
                    fail({"no directed or random change from ", modes[source], " to ", modes[target]});
            end
            checks++;
            if (acquired[target] == 0) fail({"no complete acquisition in ", modes[target], " mode"});
        end
        for (int index = 0; index < 4; index++) begin
            checks++;
            if (resets_in[index] == 0) fail({"no reset in ", phases[index]});
        end
        checks++;
        if (powerups == 0) fail("no complete power-up");

        $display("%m: %0d checks, %0d power-ups, %0d acquisitions, %0d failures",
                 checks, powerups, acquisitions, failures);
        for (int index = 0; index < 4; index++)
            $display("%m: changes in %-8s to low-power, quarter, fast: %0d %0d %0d, resets %0d",
                     phases[index], changes_in[index][LOW_POWER], changes_in[index][QUARTER],
                     changes_in[index][FAST], resets_in[index]);
    endtask

endmodule

// ============================================================================
// Stimulus
// ============================================================================

module remlim_ctrl_tb;

    import remlim_ctrl_tb_modes::*;

    localparam time PERIOD        = 10;
    localparam int  STRESS_CYCLES = 300000;
    localparam int  STRESS_SEED   = 20260;

    // Nominal parameters, a set with a short power-up wait and unequal
    // acquisition lengths up to the counter's 255-cycle case, and the
    // quarter-rate bench's set, which leaves reset in low-power mode.
    localparam int         POWERUP_CYCLES = 1000;
    localparam int         SETTLE_CYCLES  = 12;
    localparam int         SHORT_POWERUP  = 6;
    localparam int         SKEWED_FAST    = 3;
    localparam int         SKEWED_LOW     = 37;
    localparam int         SKEWED_QUARTER = 255;
    localparam int         SKEWED_AFTER   = 5;
    localparam int         BENCH_POWERUP  = 2;
    localparam logic [1:0] LOW_POWER_CODE = 2'b00;

    logic       clk      = 1'b0;
    logic       rst_n;
    logic [1:0] rate_req = RESET_CODE;
    wire  [2:0] fast;
    wire  [2:0] quarter;
    wire  [2:0] acq;
    wire  [2:0] ready;

    always #(PERIOD / 2) clk = ~clk;

    remlim_ctrl_check nominal (
        .clk      (clk),
        .rst_n    (rst_n),
        .rate_req (rate_req),
        .fast     (fast[0]),
        .quarter  (quarter[0]),
        .acq      (acq[0]),
        .ready    (ready[0])
    );

    remlim_ctrl_check #(
        .POWERUP_CYCLES    (SHORT_POWERUP),
        .ACQUIRE_FAST      (SKEWED_FAST),
        .ACQUIRE_LOW_POWER (SKEWED_LOW),
        .ACQUIRE_QUARTER   (SKEWED_QUARTER),
        .ACQUIRE_AFTER_QUARTER (SKEWED_AFTER)
    ) skewed (
        .clk      (clk),
        .rst_n    (rst_n),
        .rate_req (rate_req),
        .fast     (fast[1]),
        .quarter  (quarter[1]),
        .acq      (acq[1]),
        .ready    (ready[1])
    );

    remlim_ctrl_check #(
        .POWERUP_CYCLES (BENCH_POWERUP),
        .RESET_RATE     (LOW_POWER_CODE)
    ) low_power_reset (
        .clk      (clk),
        .rst_n    (rst_n),
        .rate_req (rate_req),
        .fast     (fast[2]),
        .quarter  (quarter[2]),
        .acq      (acq[2]),
        .ready    (ready[2])
    );

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------

    // Inputs move a few ns after a rising edge, clear of the sampling edges.
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic request(input logic [1:0] code);
        @(posedge clk);
        #3 rate_req = code;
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

    task automatic await_ready(input string what);
        fork
            nominal.await_ready(what);
            skewed.await_ready(what);
            low_power_reset.await_ready(what);
        join
        cycles(3);
    endtask

    task automatic settle(input logic [1:0] code);
        request(code);
        await_ready($sformatf("after a request for %b", code));
    endtask

    // one of the six transitions, each cycle of it checked
    task automatic transition(input logic [1:0] code);
        request(code);
        fork
            nominal.trace(code);
            skewed.trace(code);
            low_power_reset.trace(code);
        join
        cycles(2);
    endtask

    task automatic follow(input logic [1:0] first, input logic [1:0] second,
                          input int changes, input string what);
        fork
            nominal.follow(pins_of(first), pins_of(second), changes, what);
            skewed.follow(pins_of(first), pins_of(second), changes, what);
            low_power_reset.follow(pins_of(first), pins_of(second), changes, what);
        join
    endtask

    // From `source`, the bit `early` moves one edge before the other, so the
    // synchroniser sees the intermediate code for exactly one edge.
    task automatic split_change(input logic [1:0] source, input logic [1:0] target, input int early);
        settle(source);
        @(posedge clk);
        #3 rate_req[early] = target[early];
        @(posedge clk);
        #3 rate_req = target;
        follow(source, target, 1, $sformatf("from %b to %b with bit %0d early", source, target, early));
    endtask

    // a code that the synchroniser sees at `edges` rising edges
    task automatic pulse(input logic [1:0] base, input logic [1:0] other, input int edges);
        settle(base);
        @(posedge clk);
        #3 rate_req = other;
        cycles(edges - 1);
        @(posedge clk);
        #3 rate_req = base;
        follow(base, other, (edges > 1 && pins_of(other) !== pins_of(base)) ? 2 : 0,
               $sformatf("after %b for %0d edges in %b", other, edges, base));
    endtask

    // a pulse on one bit that spans no clock edge
    task automatic short_request(input int bit_index);
        logic [1:0] base = rate_req;
        @(posedge clk);
        #1.5 rate_req[bit_index] = ~rate_req[bit_index];
        #7   rate_req[bit_index] = ~rate_req[bit_index];
        follow(base, base, 0, $sformatf("after a pulse between edges on bit %0d", bit_index));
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

    function automatic logic [1:0] other_code(input logic [1:0] code);
        return code ^ (2'd1 + 2'(draw(3)));
    endfunction

    task automatic swap(inout real first, inout real second);
        real kept = first;
        first  = second;
        second = kept;
    endtask

    // Styles: rare and frequent changes, pulses between edges, codes whose
    // bits move on different edges, and codes held for a single edge.
    task automatic stress(input int count);
        int         held    = 0;
        int         style   = 0;
        int         delay   = 0;
        logic [1:0] pending;
        logic [1:0] target;
        int         early;
        real        opens;
        real        closes;

        for (int cycle = 0; cycle < count; cycle++) begin
            @(posedge clk);
            if (cycle % 500 == 0) style = draw(5);
            opens  = offset();
            closes = offset();
            if (closes < opens) swap(opens, closes);

            if (held > 0) begin
                held--;
                if (held == 0) #(opens) rst_n = 1'b1;
            end else if (draw(6000) == 0) begin
                held = draw(4);
                if (held == 0) begin
                    #(opens) rst_n = 1'b0;
                    #(closes - opens + 0.5) rst_n = 1'b1;
                end else begin
                    #(opens) rst_n = 1'b0;
                end
            end else if (delay > 0) begin
                delay--;
                if (delay == 0) #(opens) rate_req = pending;
            end else begin
                case (style)
                    0: if (draw(400) == 0) #(opens) rate_req = other_code(rate_req);
                    1: if (draw(8) == 0)   #(opens) rate_req = other_code(rate_req);
                    2: if (draw(20) == 0) begin
                           early = draw(2);
                           #(opens) rate_req[early] = ~rate_req[early];
                           #(closes - opens + 0.5) rate_req[early] = ~rate_req[early];
                       end
                    3: if (draw(30) == 0) begin
                           target = other_code(rate_req);
                           early  = draw(2);
                           #(opens) rate_req[early] = target[early];
                           if (draw(2) == 0) begin
                               #(closes - opens + 0.5) rate_req = target;
                           end else begin
                               pending = target;
                               delay   = 1 + (draw(4) == 0);
                           end
                       end
                    default: if (draw(30) == 0) begin
                           pending = rate_req;
                           delay   = 1;
                           #(opens) rate_req = other_code(rate_req);
                       end
                endcase
            end
        end

        if (delay > 0) request(pending);
        if (rst_n !== 1'b1) release_reset();
    endtask

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------

    logic [1:0] codes [4] = '{2'b00, 2'b01, 2'b10, 2'b11};

    // a code of a mode other than that of `code`, chosen by `choice`
    function automatic logic [1:0] away(input logic [1:0] code, input int choice);
        int found = 0;
        foreach (codes[index])
            if (pins_of(codes[index]) !== pins_of(code)) found++;
        choice = choice % found;
        foreach (codes[index])
            if (pins_of(codes[index]) !== pins_of(code)) begin
                if (choice == 0) return codes[index];
                choice--;
            end
        return RESET_CODE;
    endfunction

    initial begin
        int failures;
        int checks;

        $timeformat(-9, 1, " ns", 12);
        rst_n = 1'b0;

        // power-up
        cycles(3);
        release_reset();
        await_ready("after power-up");

        // the six transitions, and a fast code for fast mode
        transition(2'b00);
        transition(2'b01);
        transition(2'b11);
        transition(2'b10);
        transition(2'b01);
        transition(2'b00);
        transition(2'b10);

        // request changes in ready and in every cycle of a sequence
        for (int wait_cycles = 0; wait_cycles <= SETTLE_CYCLES + SKEWED_QUARTER + 2; wait_cycles++) begin
            logic [1:0] first;
            first = away(rate_req, wait_cycles);
            request(first);
            cycles(wait_cycles);
            request(away(first, wait_cycles / 3));
            await_ready($sformatf("after a change %0d cycles into a sequence", wait_cycles));
        end

        // back-to-back changes
        foreach (codes[index]) request(codes[3 - index]);
        repeat (5) begin
            request(away(rate_req, 1));
            cycles(1);
        end
        await_ready("after back-to-back changes");

        // intermediate codes while both bits move
        for (int early = 0; early < 2; early++) begin
            split_change(2'b10, 2'b01, early);
            split_change(2'b01, 2'b10, early);
            split_change(2'b00, 2'b11, early);
            split_change(2'b11, 2'b00, early);
        end

        // codes seen at one edge are ignored and at two edges taken
        foreach (codes[base])
            foreach (codes[other])
                if (base != other) pulse(codes[base], codes[other], 1);
        pulse(2'b10, 2'b00, 2);
        pulse(2'b01, 2'b11, 2);
        pulse(2'b00, 2'b01, 2);

        // pulses that no edge sees
        foreach (codes[index]) begin
            settle(codes[index]);
            short_request(0);
            short_request(1);
        end

        // a request already present at release, and changes during power-up
        foreach (codes[index]) begin
            request(codes[index]);
            hold_reset(3);
            await_ready($sformatf("with %b present at release", codes[index]));
        end
        request(RESET_CODE);
        hold_reset(2);
        cycles(300);
        request(2'b01);
        cycles(300);
        request(2'b00);
        cycles(300);
        request(2'b11);
        await_ready("after changes during power-up");

        // changes around the end of either power-up wait
        for (int wait_cycles = 0; wait_cycles <= POWERUP_CYCLES + 3; wait_cycles++) begin
            if (wait_cycles == SHORT_POWERUP + 4) wait_cycles = POWERUP_CYCLES - 5;
            request(codes[wait_cycles % 3]);
            hold_reset(2);
            cycles(wait_cycles);
            request(away(rate_req, wait_cycles));
            await_ready($sformatf("after a change %0d cycles after release", wait_cycles));
        end

        // reset during power-up, settle, acquire and ready
        hold_reset(1);
        cycles(2);
        hold_reset(2);
        await_ready("after a reset early in power-up");
        hold_reset(1);
        cycles(500);
        hold_reset(4);
        await_ready("after a reset during power-up");
        request(2'b01);
        cycles(5);
        hold_reset(2);
        await_ready("after a reset during settle");
        request(2'b00);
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
        request(2'b01);
        cycles(SETTLE_CYCLES + 4);
        short_reset();
        await_ready("after a short reset during acquisition");
        short_reset();
        await_ready("after a short reset in ready");

        // random stress
        stress(STRESS_CYCLES);
        await_ready("after the random stress");

        // every case above must have been reached
        nominal.summary();
        skewed.summary();
        low_power_reset.summary();
        failures = nominal.failures + skewed.failures + low_power_reset.failures;
        checks   = nominal.checks + skewed.checks + low_power_reset.checks;
        $display("%0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Simulated time only, well beyond the sequences above.
    initial begin
        #(PERIOD * 2000000);
        $fatal(1, "the bench did not finish");
    end

endmodule
