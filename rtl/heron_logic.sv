// ==========================================================================
//  heron_logic.sv -- flip counting and word framing of heron-current
// ==========================================================================

`timescale 1ns / 1ps

module heron_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        flip_up,
    input  logic        flip_down,
    input  logic        range_hi,
    input  logic [18:0] frame_cycles,
    output logic [19:0] word,
    output logic        word_valid,
    output logic        word_range,
    output logic        word_settled
);

    logic        up_sync;
    logic        down_sync;
    logic        range_sync;
    logic [19:0] count;
    logic [19:0] count_next;

    // Synchronisers
    heron_synchronizer sync_up    (.clk, .rst_n, .async_in(flip_up),   .sync_out(up_sync));
    heron_synchronizer sync_down  (.clk, .rst_n, .async_in(flip_down), .sync_out(down_sync));
    heron_synchronizer sync_range (.clk, .rst_n, .async_in(range_hi),  .sync_out(range_sync));

    // Flip counter
    heron_flip_counter #(.WIDTH(20), .HOLDOFF(3)) counter (
        .clk, .rst_n,
        .up_toggle   (up_sync),
        .down_toggle (down_sync),
        .count, .count_next
    );

    // Framing
    heron_frame #(.WIDTH(20)) frame (
        .clk, .rst_n, .frame_cycles, .count_next,
        .range_hi (range_sync),
        .word, .word_valid, .word_range, .word_settled
    );

endmodule
