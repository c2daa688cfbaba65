// ==========================================================================
//  word_record_tb.sv -- signed flip counts of the model over frames
// ==========================================================================

`timescale 1ns / 1fs

module word_record_tb;

    real    iin = 0.0;
    logic   rng = 0;
    logic   flip_up, flip_dn, range_hi;
    integer count = 0;

    heron_model model (.iin, .rng, .flip_up, .flip_dn, .range_hi);

    always @(flip_up) if ($realtime > 0.0) count = count + 1;
    always @(flip_dn) if ($realtime > 0.0) count = count - 1;

    // Frames are timed from the start, so the first word also holds the
    // travel from the window centre to the first threshold.
    initial begin
        real    current, frame;
        int     range_value, words;
        integer last;
        if (!$value$plusargs("iin=%f", current) || !$value$plusargs("rng=%d", range_value)
            || !$value$plusargs("frame=%f", frame) || !$value$plusargs("words=%d", words)) begin
            $display("word_record_tb: +iin, +rng, +frame and +words are required");
            $fatal(1);
        end
        rng = range_value[0];
        iin = current;

        last = 0;
        for (int k = 0; k < words; k++) begin
            #(frame * 1.0e9);
            $display("word %0d %0d", k, count - last);
            last = count;
        end
        $display("record done");
        $finish;
    end

endmodule
