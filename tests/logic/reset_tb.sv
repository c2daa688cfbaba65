// ==========================================================================
//  reset_tb.sv -- unknown outputs of heron_logic through reset
// ==========================================================================

`timescale 1ns / 1ps

module reset_tb;

    localparam int FRAME    = 40;
    localparam int CHECKED  = 3 * FRAME;     // cycles checked after each release
    localparam int HELD     = 3;             // cycles at each level during reset
    localparam int RELEASES = 8;

    logic        clk          = 1'b0;
    logic        rst_n        = 1'bx;
    logic        flip_up      = 1'bx;
    logic        flip_down    = 1'bx;
    logic        range_hi     = 1'bx;
    logic [18:0] frame_cycles = 'x;
    logic [19:0] word;
    logic        word_valid;
    logic        word_range;
    logic        word_settled;

    heron_logic dut (
        .clk, .rst_n, .flip_up, .flip_down, .range_hi, .frame_cycles,
        .word, .word_valid, .word_range, .word_settled
    );

    always #125 clk = ~clk;

    int unknown_outputs = 0;
    int cycles_checked  = 0;
    int words_seen      = 0;
    bit checking        = 0;

    // ----------------------------------------------------------------------
    //  Output checks
    // ----------------------------------------------------------------------

    task automatic check_bit(input logic value, input string name);
        if (value !== 1'b0 && value !== 1'b1) begin
            unknown_outputs++;
            $display("FAIL at %0.3f us: %s is %b", $realtime / 1000.0, name, value);
        end
    endtask

    always @(negedge clk) begin
        if (checking) begin
            cycles_checked++;
            foreach (word[b])
                check_bit(word[b], $sformatf("word[%0d]", b));
            check_bit(word_valid,   "word_valid");
            check_bit(word_range,   "word_range");
            check_bit(word_settled, "word_settled");
            if (word_valid === 1'b1)
                words_seen++;
        end
    end

    // ----------------------------------------------------------------------
    //  Inputs through reset
    // ----------------------------------------------------------------------

    task automatic drive_all(input logic level);
        flip_up      = level;
        flip_down    = level;
        range_hi     = level;
        frame_cycles = {19{level}};
    endtask

    task automatic hold_cycles(input int cycles);
        repeat (cycles) @(negedge clk);
        #10;
    endtask

    // Toggles at known levels while the outputs are checked
    task automatic run_checked(input int release_number);
        checking = 1;
        for (int c = 0; c < CHECKED; c++) begin
            @(posedge clk);
            #60;
            if (c % 7 == release_number % 7)
                flip_up = ~flip_up;
            if (c % 11 == 3)
                flip_down = ~flip_down;
            if (c == FRAME + 5)
                range_hi = ~range_hi;
        end
        @(negedge clk);
        #10;
        checking = 0;
    endtask

    initial begin
        $display("reset test, %0d releases, %0d cycles checked after each", RELEASES, CHECKED);

        // Everything unknown before the first assertion
        hold_cycles(HELD);

        for (int r = 0; r < RELEASES; r++) begin
            rst_n = 1'b0;
            drive_all(1'bx);
            hold_cycles(HELD);
            drive_all(1'b0);
            hold_cycles(HELD);
            drive_all(1'b1);
            hold_cycles(HELD);
            drive_all(1'bx);
            hold_cycles(HELD);

            // Known levels at the release, each combination once
            flip_up      = r[0];
            flip_down    = r[1];
            range_hi     = r[2];
            frame_cycles = 19'(FRAME);
            hold_cycles(1);
            rst_n = 1'b1;
            run_checked(r);
        end

        if (cycles_checked != RELEASES * CHECKED || words_seen < RELEASES * 2) begin
            $display("ERROR: the test stopped short (%0d cycles, %0d words)", cycles_checked, words_seen);
            $fatal(1);
        end
        $display("cycles checked %0d, words %0d", cycles_checked, words_seen);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (unknown_outputs == 0)
            $display("PASS: reset test");
        else
            $display("FAIL: reset test");
        $finish;
    end

endmodule
