// filtemp ready logic

`timescale 1ns / 1ps

module filtemp_ctrl #(
    parameter int COUNT = 16
) (
    input  logic clk,
    input  logic en,
    input  logic good_lv,
    output logic ready
);

    localparam int WIDTH = $clog2(COUNT + 1);

    logic             good_meta;
    logic             good_sync;
    logic [WIDTH-1:0] count;
    logic             count_done;

    // Synchronise good_lv
    // en needs no synchroniser of its own: until good_meta has sampled a 1, every register's
    // next state is its cleared value, so a release of en near an edge upsets nothing.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            good_meta <= 1'b0;
            good_sync <= 1'b0;
        end else begin
            good_meta <= good_lv;
            good_sync <= good_meta;
        end
    end

    // Count settling periods while good holds
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            count <= '0;
        end else if (!good_sync) begin
            count <= '0;
        end else if (!count_done) begin
            count <= count + 1'b1;
        end
    end

    assign count_done = (count == WIDTH'(COUNT));

    // Register ready
    // ready also takes the first stage, so it falls at the second edge after good_lv falls,
    // within three periods from any phase, where the second stage alone would need a third edge.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            ready <= 1'b0;
        end else begin
            ready <= good_meta & good_sync & count_done;
        end
    end

endmodule
