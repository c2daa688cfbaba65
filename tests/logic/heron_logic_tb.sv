// ==========================================================================
//  heron_logic_tb.sv -- heron_logic with the model, self-checking
// ==========================================================================

`timescale 1ns / 1fs

module heron_logic_tb;

    // ----------------------------------------------------------------------
    //  Settings
    // ----------------------------------------------------------------------

    localparam real PERIOD    = 250.0;      // ns, 4 MHz
    localparam int  FRAME     = 400;        // cycles, 100 us
    localparam int  LATENCY   = 2;          // cycles from a toggle's sample to its count
    localparam real C_HI      = 10.0e-12;
    localparam real C_LO      = 0.5e-12;
    localparam real C_FIX     = 0.5e-12;
    localparam real WINDOW    = 0.5;        // V each side of VB
    localparam real MARGIN    = 0.05;       // V, overshoot at full scale and anchor error
    localparam real BLANK_MAX = 0.95e-6;    // s, longest blanking with its loop delay
    localparam real SPACING   = 1000.0;     // ns, a flip this long after the last one started at a threshold
    localparam real FULL_HI   = 5.0e-6;
    localparam real FULL_LO   = 250.0e-9;
    localparam real OVER      = 2.0;        // full scales above which the blanking limits the rate
    localparam int  SEGMENTS  = 48;
    localparam int  WINDOWS   = 4096;

    // ----------------------------------------------------------------------
    //  Design and model
    // ----------------------------------------------------------------------

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        rng   = 1'b1;
    real         iin   = 0.0;
    logic        flip_up;
    logic        flip_dn;
    logic        range_hi;
    logic [19:0] word;
    logic        word_valid;
    logic        word_range;
    logic        word_settled;

    heron_model model (.iin, .rng, .flip_up, .flip_dn, .range_hi);

    heron_logic dut (
        .clk, .rst_n, .flip_up,
        .flip_down    (flip_dn),
        .range_hi,
        .frame_cycles (19'(FRAME)),
        .word, .word_valid, .word_range, .word_settled
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // ----------------------------------------------------------------------
    //  Tallies of the bench
    // ----------------------------------------------------------------------

    int     seed          = 7;
    int     failures      = 0;
    int     checks        = 0;
    int     words_checked = 0;
    int     band_checks   = 0;
    int     anchors       = 0;
    int     resets        = 0;
    int     range_changes = 0;
    int     over_frames   = 0;
    int     mixed_frames  = 0;

    real    q_input   = 0.0;                // C delivered up to t_input
    real    t_input   = 0.0;
    real    peak      = 0.0;                // largest |iin| in the open window

    int     net_edges  = 0;
    int     up_edges   = 0;
    int     down_edges = 0;
    int     all_flips  = 0;
    real    moved      = 0.0;               // model charge after the last toggle
    real    moved_before;
    real    t_toggle   = -1.0e9;
    logic   up_level;
    logic   down_level;

    // Windows of the present reset epoch
    int     edge_count = 0;
    int     words_done = 0;
    bit     epoch      = 0;
    real    start_charge [WINDOWS];
    real    start_moved  [WINDOWS];
    int     start_net    [WINDOWS];
    int     start_up     [WINDOWS];
    int     start_down   [WINDOWS];
    real    window_peak  [WINDOWS];
    bit     changed      [WINDOWS];
    bit     over         [WINDOWS];
    bit     mixed        [WINDOWS];
    logic   end_range    [WINDOWS];
    logic   range_sample;

    // Charge left over by the words, and the anchor that places it
    real    residue        = 0.0;
    real    offset         = 0.0;
    bit     offset_valid   = 0;
    bit     anchor_pending = 0;
    real    anchor_part    = 0.0;
    int     anchor_window  = 0;
    int     anchor_after   = 1;
    logic   anchor_range;

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real input_charge();
        return q_input + iin * ($realtime - t_input) * 1.0e-9;
    endfunction

    function automatic real flipped(input logic high);
        return high ? C_HI : C_LO;
    endfunction

    function automatic real full_scale(input logic high);
        return high ? FULL_HI : FULL_LO;
    endfunction

    function automatic int window_of(input int edge_number);
        return (edge_number + LATENCY - 1) / FRAME + 1;
    endfunction

    // Largest u at a flip that the blanking explains for a window's peak
    function automatic real allowed_u(input int window);
        real c, slope, contraction, u;
        c           = flipped(end_range[window]);
        slope       = window_peak[window] / (c + C_FIX);
        contraction = (c - C_FIX) / (c + C_FIX);
        u           = slope * BLANK_MAX / (1.0 + contraction);
        return u > WINDOW + MARGIN ? u : WINDOW + MARGIN;
    endfunction

    task automatic fail(input string text);
        failures++;
        $display("FAIL at %0.3f us: %s", $realtime / 1000.0, text);
    endtask

    // ----------------------------------------------------------------------
    //  Input current
    // ----------------------------------------------------------------------

    task automatic set_current(input real value);
        q_input = input_charge();
        t_input = $realtime;
        iin     = value;
        if (magnitude(value) > peak)
            peak = magnitude(value);
    endtask

    // ----------------------------------------------------------------------
    //  Toggles of the model
    // ----------------------------------------------------------------------

    always @(flip_up) begin
        if (up_level !== 1'bx && flip_up !== up_level)
            toggle(1'b1);
        up_level = flip_up;
    end

    always @(flip_dn) begin
        if (down_level !== 1'bx && flip_dn !== down_level)
            toggle(1'b0);
        down_level = flip_dn;
    end

    // A flip that follows the last one by more than the longest blanking
    // started at a threshold, so it gives the residue to within the
    // overshoot. The offset then holds the charge of the floating quad and
    // of the start.
    task automatic toggle(input logic up);
        real    since, part;
        int     window;
        logic   high;

        moved_before = moved;
        moved        = model.charge;
        since        = $realtime - t_toggle;
        t_toggle     = $realtime;
        all_flips++;
        if (up) begin
            net_edges++;
            up_edges++;
        end else begin
            net_edges--;
            down_edges++;
        end

        window = window_of(edge_count + 1);
        high   = range_hi;
        if (epoch && !offset_valid && !anchor_pending && window >= anchor_after
                && window > 1 && !over[window - 1] && !changed[window]
                && since > SPACING && peak <= full_scale(high)) begin
            part = (input_charge() - start_charge[window])
                 - (moved_before - start_moved[window])
                 - (flipped(high) + C_FIX) * (up ? WINDOW : -WINDOW);
            anchor_range = high;
            anchors++;
            if (words_done == window - 1) begin
                offset       = residue + part;
                offset_valid = 1;
            end else begin
                anchor_part    = part;
                anchor_window  = window;
                anchor_pending = 1;
            end
        end
    endtask

    task automatic drop_anchor(input int first_window);
        offset_valid   = 0;
        anchor_pending = 0;
        anchor_after   = first_window;
    endtask

    // The floating quad takes or gives back charge at every range change
    always @(range_hi) begin
        if (epoch)
            drop_anchor(window_of(edge_count + 1) + 2);
        else
            drop_anchor(3);
    end

    // ----------------------------------------------------------------------
    //  Window edges
    // ----------------------------------------------------------------------
    // Word k counts the toggles sampled at edges FRAME (k-1) - 1 to
    // FRAME k - 2 after the release, and its range is the sample at the
    // last of them. The first word starts at the first edge.

    task automatic open_window(input int window);
        start_charge[window] = input_charge();
        start_moved[window]  = moved;
        start_net[window]    = net_edges;
        start_up[window]     = up_edges;
        start_down[window]   = down_edges;
        changed[window]      = 0;
        peak                 = magnitude(iin);
    endtask

    task automatic close_window(input int window);
        window_peak[window] = peak;
        end_range[window]   = range_sample;
        over[window]        = peak > OVER * full_scale(range_sample);
        mixed[window]       = (up_edges - start_up[window]) > 0
                           && (down_edges - start_down[window]) > 0;
    endtask

    // The charge of the flips that no word covers, from the start or from
    // the first window without its word up to the first edge after a
    // release, is taken from the model.
    real gap_charge = 0.0;
    real gap_moved  = 0.0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            if (epoch) begin
                gap_charge     = start_charge[words_done + 1];
                gap_moved      = start_moved[words_done + 1];
                epoch          = 0;
                anchor_pending = 0;
                resets++;
            end
            edge_count = 0;
        end else begin
            edge_count++;
            if (edge_count == 1) begin
                residue      = residue + (input_charge() - gap_charge) - (moved - gap_moved);
                epoch        = 1;
                words_done   = 0;
                range_sample = range_hi;
                open_window(1);
                anchor_after = offset_valid ? 1 : 3;
            end else begin
                if (range_hi !== range_sample) begin
                    changed[window_of(edge_count)] = 1;
                    range_changes++;
                end
                range_sample = range_hi;
            end
            if ((edge_count + LATENCY) % FRAME == 0) begin
                close_window(window_of(edge_count));
                open_window(window_of(edge_count) + 1);
            end
            if (edge_count >= WINDOWS * FRAME - FRAME) begin
                $display("ERROR: more windows than the bench keeps");
                $fatal(1);
            end
        end
    end

    // ----------------------------------------------------------------------
    //  Checks of the outputs
    // ----------------------------------------------------------------------
    // Each word must equal the net toggle edges of its window exactly.
    //
    // Charge rule: the charge that the words leave unaccounted, carried from
    // word to word, is what the integrator holds, (C + CFIX) u with |u| at
    // most WINDOW + MARGIN, plus a fixed offset for the floating quad and
    // the start. A word is turned into charge by the mean packet of its
    // frame's flips as the model moved them, which is where the under-read
    // of an over-range frame goes. That packet must not exceed 2 C u for the
    // u that the longest blanking allows at the frame's peak current, and
    // the same u widens the band in an over-range frame and the frame after
    // it. The offset is placed again after a range change or a frame with
    // flips both ways, and the residue is not judged in such frames. A lost
    // or doubled count moves the residue by a whole packet, C x 1 V, which
    // leaves the band within a frame or two at an in-range current.

    task automatic check_word(input int k);
        int   expected, counted, ups, downs;
        real  charge_in, charge_moved, packet, word_charge, c, band, u_limit;
        logic high;
        bit   settled;

        expected = start_net[k + 1] - start_net[k];
        ups      = start_up[k + 1] - start_up[k];
        downs    = start_down[k + 1] - start_down[k];
        counted  = $signed(word);
        high     = end_range[k];
        settled  = (k >= 3) && !changed[k] && !changed[k - 1];
        words_checked++;

        // Edges, range and settling
        checks += 4;
        if (word_valid !== 1'b1)
            fail($sformatf("word %0d has no strobe", k));
        if (word !== 20'(expected))
            fail($sformatf("word %0d reads %0d, %0d edges in its frame", k, counted, expected));
        if (word_range !== high)
            fail($sformatf("word %0d range %b, range %b at the end of its frame", k, word_range, high));
        if (word_settled !== settled)
            fail($sformatf("word %0d settled %b, expected %b", k, word_settled, settled));

        // Charge
        c            = flipped(high);
        charge_in    = start_charge[k + 1] - start_charge[k];
        charge_moved = start_moved[k + 1] - start_moved[k];
        if ((ups == 0) != (downs == 0))
            packet = magnitude(charge_moved) / (ups + downs);
        else
            packet = c * 2.0 * WINDOW;
        word_charge = counted * packet;
        residue     = residue + charge_in - word_charge;
        if (over[k])
            over_frames++;
        if (mixed[k])
            mixed_frames++;

        if (settled && !mixed[k] && (ups + downs) > 0) begin
            u_limit = allowed_u(k);
            checks++;
            if (packet < 2.0 * c * (WINDOW - 0.01) || packet > 2.0 * c * u_limit)
                fail($sformatf("word %0d packet %0.3f pC outside %0.3f to %0.3f pC",
                               k, packet * 1.0e12, 2.0e12 * c * (WINDOW - 0.01), 2.0e12 * c * u_limit));
        end

        if (mixed[k]) begin
            offset_valid = 0;
            if (anchor_after < k + 1)
                anchor_after = k + 1;
        end
        if (anchor_pending && anchor_window == k + 1) begin
            offset         = residue + anchor_part;
            offset_valid   = 1;
            anchor_pending = 0;
        end

        u_limit = allowed_u(k);
        if (over[k - 1] && allowed_u(k - 1) > u_limit)
            u_limit = allowed_u(k - 1);
        band = (c + C_FIX) * u_limit;
        if (offset_valid && settled && anchor_range === high && !mixed[k]) begin
            band_checks++;
            checks++;
            if (magnitude(residue - offset) > band)
                fail($sformatf("word %0d leaves %0.3f counts of charge, band %0.3f (input %0.3f counts, word %0d)",
                               k, (residue - offset) / (c * 1.0), band / (c * 1.0), charge_in / (c * 1.0), counted));
        end
        words_done = k;
    endtask

    always @(negedge clk) begin
        if (rst_n === 1'b1 && epoch) begin
            checks++;
            if (edge_count >= FRAME && edge_count % FRAME == 0)
                check_word(edge_count / FRAME);
            else if (word_valid !== 1'b0)
                fail($sformatf("strobe at cycle %0d of a frame", edge_count % FRAME));
        end else if (rst_n === 1'b0) begin
            checks++;
            if (word_valid !== 1'b0 || word_settled !== 1'b0)
                fail("strobe or settled flag during reset");
        end
    end

    // ----------------------------------------------------------------------
    //  Stimulus
    // ----------------------------------------------------------------------
    // Every change of the inputs falls half a nanosecond off the clock
    // edges, which sit on whole nanoseconds, so that no range sample or
    // reset release races an edge.

    task automatic wait_us(input real microseconds);
        #(microseconds * 1000.0);
    endtask

    // Returns half a nanosecond after the falling edge of the cycle that
    // follows the given edge of a frame
    task automatic wait_cycle(input int position);
        do
            @(negedge clk);
        while (edge_count % FRAME != position);
        #0.5;
    endtask

    task automatic reset_pulse(input real length_ns);
        rst_n = 1'b0;
        #(length_ns);
        rst_n = 1'b1;
    endtask

    function automatic real random_unit();
        return ($unsigned($random(seed)) % 1000000) / 1.0e6;
    endfunction

    real    last_value = 0.0;
    logic   last_high  = 1'b1;
    int     steady     = 0;
    int     faint      = 0;
    int     beyond     = 0;
    int     reversals  = 0;
    int     switches   = 0;
    int     pulses     = 0;

    initial begin
        real    scale, length, value, split;
        logic   high;
        int     kind;

        void'($value$plusargs("seed=%d", seed));
        $display("logic bench, seed %0d, frame %0d cycles", seed, FRAME);

        // Start and first frames
        #0.5;
        set_current(2.0e-6);
        #1000.0 rst_n = 1'b1;
        wait_us(350.0);

        // Reversal and zero input in the high range
        set_current(-3.0e-6);
        wait_us(230.0);
        set_current(0.0);
        wait_us(220.0);
        set_current(5.0e-6);
        wait_us(250.0);

        // Range change in the last and the first cycle of a frame
        wait_cycle(FRAME - LATENCY - 1);
        set_current(150.0e-9);
        rng = 1'b0;
        wait_us(340.0);
        wait_cycle(FRAME - LATENCY);
        set_current(-2.0e-6);
        rng = 1'b1;
        wait_us(330.0);

        // Over-range in both ranges
        set_current(20.0e-6);
        wait_us(160.0);
        set_current(4.0e-6);
        wait_us(310.0);
        rng = 1'b0;
        set_current(-200.0e-9);
        wait_us(240.0);
        set_current(-1.0e-6);
        wait_us(120.0);
        set_current(220.0e-9);
        wait_us(330.0);

        // Reset between the end of a window and its word
        wait_cycle(FRAME - LATENCY);
        reset_pulse(300.0);
        wait_us(420.0);

        // Seeded mix
        for (int s = 0; s < SEGMENTS; s++) begin
            kind  = $unsigned($random(seed)) % 20;
            high  = ($unsigned($random(seed)) % 2) == 1;
            scale = full_scale(high);
            if (kind < 13) begin
                value = scale * (0.01 + 0.99 * random_unit());
                steady++;
            end else if (kind < 16) begin
                value = scale * (0.002 + 0.05 * random_unit());
                faint++;
            end else begin
                value = scale * (2.2 + 1.8 * random_unit());
                beyond++;
            end
            if ($random(seed) % 2)
                value = -value;
            if (value * last_value < 0.0)
                reversals++;
            if (high !== last_high)
                switches++;
            last_value = value;
            last_high  = high;
            length = $rtoi(60.0 + 300.0 * random_unit());
            rng = high;
            set_current(value);
            $display("segment %0d: %s range, %0.4f uA, %0.0f us", s, high ? "high" : "low",
                     value * 1.0e6, length);
            if (kind == 19 || kind == 12 || kind == 6) begin
                pulses++;
                split = $rtoi(length * random_unit());
                wait_us(split);
                reset_pulse($rtoi(200.0 + 4000.0 * random_unit()));
                wait_us(length - split);
            end else
                wait_us(length);
        end

        $display("mix: %0d in range, %0d below 5%% of full scale, %0d over range, %0d reversals, %0d range changes, %0d resets",
                 steady, faint, beyond, reversals, switches, pulses);

        // Last words at a steady input
        set_current(1.0e-6);
        rng = 1'b1;
        wait_us(500.0);
        @(negedge clk);

        if (words_checked < 80 || band_checks < 20 || anchors < 5) begin
            $display("ERROR: the mix reached too little (%0d words, %0d band checks, %0d anchors)",
                     words_checked, band_checks, anchors);
            $fatal(1);
        end
        $display("words %0d, checks %0d, band checks %0d, anchors %0d", words_checked, checks, band_checks, anchors);
        $display("flips %0d, resets %0d, range samples changed %0d, over-range frames %0d, frames both ways %0d",
                 all_flips, resets, range_changes, over_frames, mixed_frames);
        $display("failures = %0d", failures);
        if (failures == 0)
            $display("PASS: logic bench");
        else
            $display("FAIL: logic bench");
        $finish;
    end

    // Watchdog
    initial begin
        #(40.0e6);
        $display("ERROR: the bench did not reach its end");
        $fatal(1);
    end

endmodule
