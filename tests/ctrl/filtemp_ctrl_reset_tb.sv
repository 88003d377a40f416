// filtemp ready logic reset test

`timescale 1ns / 1ps

module filtemp_ctrl_reset_tb;

    parameter int COUNT = 16;

    localparam int PERIOD = 1000;
    localparam real OFF_GRID = 0.25;

    logic clk = 1'b0;
    logic en = 1'bx;
    logic good_lv = 1'bx;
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

    // Drive the 1 MHz clock
    always #(PERIOD / 2) clk = ~clk;

    // Sample ready every nanosecond once en has fallen
    int unknown_outputs = 0;
    int samples = 0;
    int rises = 0;
    bit watching = 1'b0;

    always #1 begin
        if (watching) begin
            samples++;
            if ($isunknown(ready)) unknown_outputs++;
        end
    end

    always @(ready) if (watching && $isunknown(ready)) unknown_outputs++;
    always @(posedge ready) if (watching) rises++;

    initial begin
        // Run the clock with every register and input unknown
        $display("run: registers and inputs unknown for 3 periods");
        #(3 * PERIOD + OFF_GRID);

        // Hold en low with good_lv still unknown
        $display("run: en low for 3 periods");
        en = 1'b0;
        watching = 1'b1;
        #(3 * PERIOD);

        // Run to ready, then drop good_lv and en
        $display("run: en and good_lv high for %0d periods", COUNT + 6);
        good_lv = 1'b1;
        #(PERIOD / 3);
        en = 1'b1;
        #((COUNT + 6) * PERIOD);
        good_lv = 1'b0;
        #(4 * PERIOD);
        en = 1'b0;
        #(2 * PERIOD);

        $display("reset_samples = %0d", samples);
        $display("reset_ready_rises = %0d", rises);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
