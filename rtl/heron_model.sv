// ==========================================================================
//  heron_model.sv -- real-number model of the heron_afe macro
// ==========================================================================

`timescale 1ns / 1fs

module heron_model (
    input  real  iin,
    input  logic rng,
    output logic flip_up,
    output logic flip_dn,
    output logic range_hi
);

    // ----------------------------------------------------------------------
    //  Parameters, SI units
    // ----------------------------------------------------------------------
    // Nominal values of the plan until a parameter file (+params=FILE) or a
    // plusarg of the same name replaces them. The fitted file holds one
    // "name value" pair a line, and "delay slope delay_hi delay_lo" lines
    // for the loop delay table.

    localparam int POINTS = 8;

    real c_hi       = 10.0e-12;
    real c_lo       = 0.5e-12;
    real c_fix      = 0.5e-12;
    real vr_hi      = 0.5;
    real vr_lo      = 0.5;
    real trip_hi    = 0.0;
    real trip_lo    = 0.0;
    real blanking   = 600.0e-9;
    real t_control  = 2.0e-9;
    real vos        = 0.0;
    real r_sensor   = 1.0e9;
    real ileak      = 0.0;
    real izero      = 0.0;
    bit  izero_set  = 0;
    real noise_hi   = 0.0;
    real noise_lo   = 0.0;
    real noise_band = 1.0e3;
    integer seed    = 1;

    real slope_table    [POINTS];
    real delay_hi_table [POINTS];
    real delay_lo_table [POINTS];
    int  table_points   = 0;

    // ----------------------------------------------------------------------
    //  State
    // ----------------------------------------------------------------------

    real u          = 0.0;       // V(VOUT) - V(IN)
    real v_hi       = 0.0;       // across each flipped capacitor, phase 0 sense
    real v_lo       = 0.0;
    bit  phase      = 0;
    bit  high       = 1;         // range of the selected quad
    real i_now      = 0.0;       // current integrated since t_update
    real i_noise    = 0.0;
    real t_update   = 0.0;
    real t_blank    = 0.0;       // end of the running blanking
    real t_noise    = 0.0;       // next noise step
    real charge     = 0.0;       // moved by the flips
    integer flips   = 0;
    event wake;

    // ----------------------------------------------------------------------
    //  Equations
    // ----------------------------------------------------------------------

    function automatic real now();
        return $realtime * 1.0e-9;
    endfunction

    // Time advances in femtoseconds, so the blanking end is compared with
    // a femtosecond of tolerance.
    function automatic bit blanked();
        return now() < t_blank - 1.0e-15;
    endfunction

    function automatic real flipped();
        return high ? c_hi : c_lo;
    endfunction

    function automatic real zero_input();
        return izero_set ? izero : ileak + vos / r_sensor;
    endfunction

    function automatic real input_current();
        return iin + zero_input() + i_noise;
    endfunction

    function automatic real threshold_up();
        return vr_hi + trip_hi;
    endfunction

    function automatic real threshold_down();
        return -(vr_lo + trip_lo);
    endfunction

    // Loop delay from the crossing to the switch edge, interpolated in the
    // logarithm of the ramp slope and held at the ends of the table.
    function automatic real loop_delay(input real slope, input bit up);
        real magnitude, x, x0, x1, d0, d1;
        if (table_points == 0)
            return 30.0e-9;
        magnitude = slope < 0.0 ? -slope : slope;
        if (magnitude <= slope_table[0])
            return up ? delay_hi_table[0] : delay_lo_table[0];
        for (int k = 1; k < table_points; k++) begin
            if (magnitude <= slope_table[k]) begin
                x  = $ln(magnitude);
                x0 = $ln(slope_table[k-1]);
                x1 = $ln(slope_table[k]);
                d0 = up ? delay_hi_table[k-1] : delay_lo_table[k-1];
                d1 = up ? delay_hi_table[k]   : delay_lo_table[k];
                return d0 + (d1 - d0) * (x - x0) / (x1 - x0);
            end
        end
        return up ? delay_hi_table[table_points-1] : delay_lo_table[table_points-1];
    endfunction

    // A phase-advance input on a comparator can bring the switch edge before the crossing, so a
    // negative loop delay moves the wake-up ahead of the crossing and a
    // positive one is waited out after it.
    function automatic real early(input real slope, input bit up);
        real delay;
        delay = loop_delay(slope, up);
        return delay < 0.0 ? delay : 0.0;
    endfunction

    function automatic real late(input real slope, input bit up);
        real delay;
        delay = loop_delay(slope, up);
        return delay > 0.0 ? delay : 0.0;
    endfunction

    // Brings u up to the present time. The current is piecewise constant,
    // so the ramp is exact.
    task automatic advance();
        real t;
        t = now();
        u = u + i_now * (t - t_update) / (flipped() + c_fix);
        t_update = t;
        i_now = input_current();
        if (high)
            v_hi = phase ? -u : u;
        else
            v_lo = phase ? -u : u;
    endtask

    // ----------------------------------------------------------------------
    //  Flip
    // ----------------------------------------------------------------------
    // The selected capacitor is reversed and shares its charge with CFIX,
    // so u lands at -u (C - CFIX) / (C + CFIX) and 2 C u is moved.

    task automatic flip(input bit up);
        real c, u_flip;
        advance();
        c = flipped();
        u_flip = u;
        u = -u_flip * (c - c_fix) / (c + c_fix);
        phase = ~phase;
        charge = charge + 2.0 * c * u_flip;
        if (up) begin
            flips = flips + 1;
            flip_up = ~flip_up;
        end else begin
            flips = flips - 1;
            flip_dn = ~flip_dn;
        end
        advance();
        t_blank = now() + blanking;
    endtask

    // ----------------------------------------------------------------------
    //  Range change
    // ----------------------------------------------------------------------
    // The deselected quad floats with its charge. The returning capacitor
    // joins CFIX in the present phase and shares charge with it.

    task automatic change_range(input bit to_high);
        real c_new, v_new;
        advance();
        high = to_high;
        range_hi = to_high;
        c_new = flipped();
        v_new = high ? v_hi : v_lo;
        if (phase) v_new = -v_new;
        u = (c_new * v_new + c_fix * u) / (c_new + c_fix);
        advance();
    endtask

    // ----------------------------------------------------------------------
    //  Parameter file and plusargs
    // ----------------------------------------------------------------------

    // Icarus mis-compares a string case item here, so the names are
    // matched with an if chain.
    task automatic set_parameter(input string name, input real value);
        if      (name == "c_hi")        c_hi = value;
        else if (name == "c_lo")        c_lo = value;
        else if (name == "c_fix")       c_fix = value;
        else if (name == "vr_hi")       vr_hi = value;
        else if (name == "vr_lo")       vr_lo = value;
        else if (name == "trip_hi")     trip_hi = value;
        else if (name == "trip_lo")     trip_lo = value;
        else if (name == "blanking")    blanking = value;
        else if (name == "t_control")   t_control = value;
        else if (name == "vos")         vos = value;
        else if (name == "r_sensor")    r_sensor = value;
        else if (name == "ileak")       ileak = value;
        else if (name == "noise_hi")    noise_hi = value;
        else if (name == "noise_lo")    noise_lo = value;
        else if (name == "noise_band")  noise_band = value;
        else begin
            $display("heron_model: unknown parameter %s", name);
            $fatal(1);
        end
    endtask

    task automatic read_parameters();
        string file, name, word;
        integer handle, status;
        real value, slope, delay_hi, delay_lo;
        string names [15] = '{"c_hi", "c_lo", "c_fix", "vr_hi", "vr_lo", "trip_hi",
                              "trip_lo", "blanking", "t_control", "vos", "r_sensor",
                              "ileak", "noise_hi", "noise_lo", "noise_band"};

        if ($value$plusargs("params=%s", file)) begin
            handle = $fopen(file, "r");
            if (handle == 0) begin
                $display("heron_model: cannot open %s", file);
                $fatal(1);
            end
            while (!$feof(handle)) begin
                status = $fscanf(handle, "%s", word);
                if (status != 1)
                    break;
                if (word == "delay") begin
                    status = $fscanf(handle, "%f %f %f\n", slope, delay_hi, delay_lo);
                    if (status != 3 || table_points == POINTS) begin
                        $display("heron_model: bad delay line in %s", file);
                        $fatal(1);
                    end
                    slope_table[table_points]    = slope;
                    delay_hi_table[table_points] = delay_hi;
                    delay_lo_table[table_points] = delay_lo;
                    table_points++;
                end else begin
                    status = $fscanf(handle, "%f\n", value);
                    if (status != 1) begin
                        $display("heron_model: no value for %s in %s", word, file);
                        $fatal(1);
                    end
                    set_parameter(word, value);
                end
            end
            $fclose(handle);
        end

        foreach (names[k]) begin
            name = names[k];
            if ($value$plusargs({name, "=%f"}, value))
                set_parameter(name, value);
        end
        if ($value$plusargs("izero=%f", izero))
            izero_set = 1;
        void'($value$plusargs("seed=%d", seed));

        for (int k = 1; k < table_points; k++)
            if (slope_table[k] <= slope_table[k-1]) begin
                $display("heron_model: delay table slopes must ascend");
                $fatal(1);
            end
    endtask

    // ----------------------------------------------------------------------
    //  Input events
    // ----------------------------------------------------------------------

    always @(iin) begin
        advance();
        -> wake;
    end

    always @(rng) begin
        if (rng !== high) begin
            change_range(rng === 1'b1);
            -> wake;
        end
    end

    // ----------------------------------------------------------------------
    //  Noise
    // ----------------------------------------------------------------------
    // A current held for 1 / (2 B) with the rms of the .noise result over B
    // has the same density at low frequency as that white noise.

    task automatic step_noise();
        real sigma;
        sigma = high ? noise_hi : noise_lo;
        advance();
        i_noise = sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
        advance();
        t_noise = now() + 0.5 / noise_band;
    endtask

    // ----------------------------------------------------------------------
    //  Event loop
    // ----------------------------------------------------------------------
    // The next event is computed from the present slope: a crossing, the
    // end of the blanking or a noise step. Any input change ends the wait
    // early, and the next event is computed again.

    typedef enum {NONE, CROSS_UP, CROSS_DOWN, BLANK_END, NOISE_STEP} target_t;

    initial begin
        real     slope, t_next;
        bit      noisy, timed_out;
        target_t target;

        flip_up  = 0;
        flip_dn  = 0;
        read_parameters();
        #0;
        high     = (rng === 1'b1);
        range_hi = high;
        noisy    = (noise_hi > 0.0) || (noise_lo > 0.0);
        advance();
        if (noisy)
            step_noise();

        forever begin
            advance();
            slope = i_now / (flipped() + c_fix);

            // Comparator already high when the blanking ends
            if (!blanked() && (u >= threshold_up() || u <= threshold_down())) begin
                target = u >= threshold_up() ? CROSS_UP : CROSS_DOWN;
                #(t_control * 1.0e9);
                flip(target == CROSS_UP);
                continue;
            end

            target = NONE;
            t_next = now() + 1.0e3;
            if (blanked()) begin
                target = BLANK_END;
                t_next = t_blank;
            end else if (slope > 0.0) begin
                target = CROSS_UP;
                t_next = now() + (threshold_up() - u) / slope + early(slope, 1);
            end else if (slope < 0.0) begin
                target = CROSS_DOWN;
                t_next = now() + (threshold_down() - u) / slope + early(slope, 0);
            end
            if (noisy && t_noise < t_next) begin
                target = NOISE_STEP;
                t_next = t_noise;
            end

            timed_out = 0;
            fork : waiting
                begin
                    #((t_next > now() ? t_next - now() : 0.0) * 1.0e9);
                    timed_out = 1;
                end
                @(wake);
            join_any
            disable waiting;

            if (timed_out)
                case (target)
                    CROSS_UP: begin
                        #(late(slope, 1) * 1.0e9);
                        flip(1);
                    end
                    CROSS_DOWN: begin
                        #(late(slope, 0) * 1.0e9);
                        flip(0);
                    end
                    NOISE_STEP: step_noise();
                    default: ;
                endcase
        end
    end

endmodule
