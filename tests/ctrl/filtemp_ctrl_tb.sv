// filtemp ready logic testbench

`timescale 1ns / 1ps

module filtemp_ctrl_tb;

    parameter int COUNT = 16;
    parameter int SEED = 20261226;
    parameter int SEGMENTS = 3000;

    localparam int PERIOD = 1000;
    localparam int SETTLE = COUNT + 2;
    // Inputs move a quarter nanosecond off the integer grid, so they never meet a clock edge
    localparam real OFF_GRID = 0.25;
    localparam real GATE_DELAY = 1.0;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic good_lv = 1'b0;
    logic ready;

    // Instantiate the RTL, or the routed netlist, which has no parameter
`ifdef GATE_LEVEL
    filtemp_ctrl dut (
`else
    filtemp_ctrl #(.COUNT(COUNT)) dut (
`endif
        .clk(clk),
        .en(en),
        .good_lv(good_lv),
        .ready(ready)
    );

    int failures = 0;
    int checks = 0;
    int seed = SEED;

    // Drive the 1 MHz clock
    always #(PERIOD / 2) clk = ~clk;

    // Model ready from the sampled inputs alone
    // ready after an edge is 1 exactly when en was high throughout and good_lv was sampled
    // high at each of the SETTLE edges before it.
    int run_length = 0;
    logic expected = 1'b0;

    always @(posedge clk) begin
        expected = en && run_length >= SETTLE;
        run_length = (en && good_lv) ? run_length + 1 : 0;
    end

    // Count where en falls, then clear the model
    int en_falls_counting = 0;
    int en_falls_after_ready = 0;

    always @(negedge en) begin
        if (ready === 1'b1) en_falls_after_ready++;
        else if (run_length > 2) en_falls_counting++;
        run_length = 0;
        expected = 1'b0;
    end

    // Keep the good_lv samples ahead of the current edge
    logic [SETTLE-1:0] history = '0;
    logic [SETTLE-1:0] history_before = '0;

    always @(posedge clk) begin
        history_before = history;
        history = {history[SETTLE-2:0], good_lv};
    end

    task automatic fail(input string message);
        failures++;
        if (failures <= 20) $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    // Compare ready with the model after every edge
    always @(posedge clk) begin
        #(GATE_DELAY);
        checks++;
        if (ready !== expected) fail($sformatf("ready is %b, the model expects %b", ready, expected));
    end

    // Check ready falls with en, without the clock
    always @(negedge en) begin
        #(GATE_DELAY);
        checks++;
        if (ready !== 1'b0) fail("ready still high a gate delay after en fell");
    end

    // Check every rise against the samples and the model
    int rises = 0;

    always @(posedge ready) begin
        rises++;
        checks += 3;
        if (!en) fail("ready rose while en is low");
        if (history_before !== '1) fail($sformatf("ready rose after samples %b", history_before));
        if (!expected) fail("ready rose where the model holds it low");
    end

    // Check ready falls within three periods of good_lv falling
    realtime good_fell = 0.0;
    realtime good_rose = 0.0;
    realtime worst_fall = 0.0;
    int good_falls_after_ready = 0;

    always @(posedge good_lv) good_rose = $realtime;

    always @(negedge good_lv) begin
        good_fell = $realtime;
        if (en && ready === 1'b1) begin
            good_falls_after_ready++;
            fork
                deadline_check(good_fell);
            join_none
        end
    end

    task automatic deadline_check(input realtime fell);
        #(3 * PERIOD);
        if (good_rose < fell) begin
            checks++;
            if (ready !== 1'b0) fail($sformatf("ready still high 3 periods after good_lv fell at %0.1f ns", fell));
        end
    endtask

    always @(negedge ready) begin
        if (en && !good_lv && good_rose < good_fell && $realtime - good_fell > worst_fall)
            worst_fall = $realtime - good_fell;
    end

    int glitches_low = 0;
    int glitches_high = 0;

    // Draw a time in ns
    function automatic int draw(input int low, input int high);
        return low + ($unsigned($random(seed)) % (high - low + 1));
    endfunction

    task automatic hold_periods(input int low, input int high);
        #(draw(low, high) * PERIOD + draw(0, PERIOD - 1));
    endtask

    // Drive en and good_lv at random phases
    initial begin
        $display("run: COUNT = %0d, seed %0d, %0d segments", COUNT, SEED, SEGMENTS);
        #(OFF_GRID);
        #(draw(100, 2 * PERIOD));
        en = 1'b1;

        for (int segment = 0; segment < SEGMENTS; segment++) begin
            case (draw(0, 9))
                // Settle up to ready, near its edge or well past it
                0, 1, 2: begin
                    en = 1'b1;
                    #(draw(0, PERIOD - 1));
                    good_lv = 1'b1;
                    hold_periods(SETTLE - 2, SETTLE + 6);
                end
                // Drop good_lv for a few periods
                3: begin
                    good_lv = 1'b0;
                    hold_periods(0, 5);
                end
                // Pull good_lv low briefly, often for under 300 ns
                4: begin
                    if (good_lv) begin
                        glitches_low++;
                        good_lv = 1'b0;
                        #(draw(2, draw(0, 1) ? 300 : PERIOD + PERIOD / 2));
                        good_lv = 1'b1;
                    end
                    hold_periods(0, 3);
                end
                // Pulse good_lv high briefly
                5: begin
                    if (!good_lv) begin
                        glitches_high++;
                        good_lv = 1'b1;
                        #(draw(2, draw(0, 1) ? 300 : PERIOD + PERIOD / 2));
                        good_lv = 1'b0;
                    end
                    hold_periods(0, 3);
                end
                // Power down for a while, or for a short pulse
                6, 7: begin
                    en = 1'b0;
                    if (draw(0, 1)) #(draw(2, 200));
                    else hold_periods(0, 4);
                    en = 1'b1;
                end
                // Move both inputs together
                8: begin
                    en = 1'b0;
                    good_lv = 1'b0;
                    hold_periods(0, 2);
                    en = 1'b1;
                    good_lv = 1'b1;
                    hold_periods(0, SETTLE + 2);
                end
                // Hold everything
                default: hold_periods(0, 3);
            endcase
            if (segment % 500 == 499) $display("run: %0d segments, %0d checks, %0d failures",
                                               segment + 1, checks, failures);
        end

        good_lv = 1'b0;
        #(4 * PERIOD);

        // Fail a run that missed a case
        if (rises == 0) fail("ready never rose");
        if (en_falls_counting == 0) fail("en never fell mid-count");
        if (en_falls_after_ready == 0) fail("en never fell after ready");
        if (good_falls_after_ready == 0) fail("good_lv never fell after ready");
        if (glitches_low == 0 || glitches_high == 0) fail("good_lv never glitched");

        $display("ready_rises = %0d", rises);
        $display("en_falls_counting = %0d", en_falls_counting);
        $display("en_falls_after_ready = %0d", en_falls_after_ready);
        $display("good_falls_after_ready = %0d", good_falls_after_ready);
        $display("glitches = %0d", glitches_low + glitches_high);
        $display("worst_fall_ns = %0.1f", worst_fall);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
