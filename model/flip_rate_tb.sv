// ==========================================================================
//  flip_rate_tb.sv -- steady flip rate of the model at one current
// ==========================================================================

`timescale 1ns / 1fs

module flip_rate_tb;

    real  iin = 0.0;
    logic rng = 1;
    logic flip_up, flip_dn, range_hi;
    real  times [$];
    int   skip = 4;
    int   count = 8;

    heron_model model (.iin, .rng, .flip_up, .flip_dn, .range_hi);

    // A flip of either sense ends a period, so the rate is taken over
    // periods after the start-up flips.
    always @(flip_up or flip_dn)
        if ($realtime > 0.0) begin
            times.push_back($realtime);
            if (times.size() == skip + count + 1) begin
                $display("rate = %.9e", count * 1.0e9 / (times[skip + count] - times[skip]));
                $finish;
            end
        end

    initial begin
        real current, limit;
        int  range_value;
        if (!$value$plusargs("iin=%f", current) || !$value$plusargs("rng=%d", range_value)) begin
            $display("flip_rate_tb: +iin and +rng are required");
            $fatal(1);
        end
        void'($value$plusargs("skip=%d", skip));
        void'($value$plusargs("count=%d", count));
        rng = range_value[0];
        iin = current;

        limit = 1.0e9 * (skip + count + 2) * 20.0e-12 / (current < 0.0 ? -current : current);
        #(limit);
        $display("flip_rate_tb: %0d flips in %g s", times.size(), $realtime * 1.0e-9);
        $fatal(1);
    end

endmodule
