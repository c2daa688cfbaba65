// ==========================================================================
//  reset_toggle_tb.sv -- toggles left high across the release of reset
// ==========================================================================

`timescale 1ns / 1ps

module reset_toggle_tb;

    localparam int FRAME = 40;
    localparam int FLIPS = 5;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        flip_up = 1'b1;
    logic        flip_down = 1'b1;
    logic        range_hi = 1'b1;
    logic [19:0] word;
    logic        word_valid;
    logic        word_range;
    logic        word_settled;
    int          errors = 0;
    int          words_seen = 0;
    int          total = 0;

    heron_logic dut (
        .clk, .rst_n, .flip_up, .flip_down, .range_hi,
        .frame_cycles (19'(FRAME)),
        .word, .word_valid, .word_range, .word_settled
    );

    always #125 clk = ~clk;

    // Word checks
    // Both toggles start high, so the first word must read zero and be unsettled.
    always @(posedge clk) begin
        if (word_valid) begin
            words_seen++;
            total += $signed(word);
            $display("word %0d = %0d settled %b range %b", words_seen, $signed(word), word_settled, word_range);
            if (^{word, word_settled, word_range} === 1'bx) begin
                $display("FAIL: unknown output in word %0d", words_seen);
                errors++;
            end
            if (words_seen == 1 && word != 0) begin
                $display("FAIL: first word after reset reads %0d", $signed(word));
                errors++;
            end
            if (words_seen <= 2 && word_settled) begin
                $display("FAIL: word %0d is settled within two frames of reset", words_seen);
                errors++;
            end
        end
    end

    // Stimulus
    initial begin
        #1000.3 rst_n = 1'b1;
        wait (words_seen == 1);
        repeat (FLIPS) #2000.7 flip_up = ~flip_up;
        wait (words_seen == 4);
        @(negedge clk);

        if (total != FLIPS) begin
            $display("FAIL: words add up to %0d for %0d up flips", total, FLIPS);
            errors++;
        end
        if (errors == 0)
            $display("PASS: reset with both toggles high");
        else
            $display("FAIL: %0d errors", errors);
        $finish;
    end

endmodule
