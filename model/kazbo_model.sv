// =============================================================================
// kazbo_model.sv            real-number model of the KAZBO converter
// =============================================================================
`timescale 1ns / 1fs

module kazbo_model;

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------
    // Every value comes from the command line in SI units. A missing one stops
    // the run, because a default would hide a parameter bench that did not run.
    function automatic real need(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "kazbo_model: missing +%s", name);
        return value;
    endfunction

    // Testbench around the IP
    real teg_v, r_teg, c_teg, l_ind, r_ind, c_out, load;
    real clock_period, clock_rise, clock_high;
    real vout_start, run_time;

    // Switches and switch node
    real r_ls, ls_on_delay, ls_off_delay, ls_gate_charge;
    real r_hs;
    real off_v [1:5], off_i [1:5];
    real below_v [1:3], below_i [1:3];
    real c_lx [1:4], c_wire;

    // High-side phase
    real arm_delay, on_delay, off_delay, blank_delay, expire_delay;
    real trip_current, detector_delay;
    real core_on_current, core_lx_current, core_phase_charge, burst_end_charge;
    real oneshot_delay;

    // Regulation and control
    real stop_high, stop_low, stop_rise_delay, stop_fall_delay;
    real assert_charge, release_fast, release_fast_rate, release_slow, release_slow_rate;
    real control_current;

    string wave_name;

    // -------------------------------------------------------------------------
    // Phase logic
    // -------------------------------------------------------------------------
    logic clk, rst_n, stop, hs_off, vok, lxhi, pos, settled, expired;
    logic ls_on, hs_on;

    kazbo_phase phase (
        .clk     (clk),
        .rst_n   (rst_n),
        .stop    (stop),
        .hs_off  (hs_off),
        .vok     (vok),
        .lxhi    (lxhi),
        .pos     (pos),
        .settled (settled),
        .expired (expired),
        .ls_on   (ls_on),
        .hs_on   (hs_on)
    );

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------
    real now, step;
    real v_teg, i_l, v_lx, v_out;
    logic ls_conducting, hs_conducting;
    real ls_command_time, hs_command_time, switch_time;
    logic ls_command, hs_command;
    real hs_on_time;
    logic arm_level;
    real arm_time;
    logic sense_low;
    real sense_time;
    logic compare_seen;
    real compare_time;
    real i_channel, i_off, i_below, i_pin, slew;
    integer wave;

    localparam real STEP_FAST   = 10e-12;
    localparam real STEP_PHASE  = 50e-12;
    localparam real STEP_SLOW   = 1e-9;
    localparam real STEP_IDLE   = 5e-9;
    localparam real SETTLE_TIME = 1e-9;
    localparam real RING_TIME   = 300e-9;
    localparam real FAST_SLEW   = 0.5e9;
    localparam real ACTIVE_OFF  = 1e-6;
    localparam real SLACK       = 1e-15;

    // -------------------------------------------------------------------------
    // Conduction curves
    // -------------------------------------------------------------------------
    // A measured curve is interpolated with log(I) straight between points,
    // as a diode would be, and continued as a straight line past its last
    // point so that the Newton steps stay bounded.
    real off_slope [1:4], below_slope [1:2];

    task automatic off_switch(input real v, output real current, output real slope);
        integer k;
        if (v > off_v[5]) begin
            slope = off_slope[4] * off_i[5];
            current = off_i[5] + slope * (v - off_v[5]);
        end else begin
            k = 1;
            while (k < 4 && v > off_v[k + 1]) k = k + 1;
            current = off_i[k] * $exp(off_slope[k] * (v - off_v[k]));
            slope = off_slope[k] * current;
        end
    endtask

    task automatic below_ground(input real v, output real current, output real slope);
        integer k;
        if (v > below_v[3]) begin
            slope = below_slope[2] * below_i[3];
            current = below_i[3] + slope * (v - below_v[3]);
        end else begin
            k = (v > below_v[2]) ? 2 : 1;
            current = below_i[k] * $exp(below_slope[k] * (v - below_v[k]));
            slope = below_slope[k] * current;
        end
    endtask

    // LX capacitance, straight between the midpoints of the measured spans
    // (0.2, 0.6, 1.0 and 1.4 V) and flat outside them
    function automatic real lx_capacitance(input real v);
        integer k;
        real middle;
        if (v <= 0.2) return c_lx[1] + c_wire;
        if (v >= 1.4) return c_lx[4] + c_wire;
        k = 1 + $rtoi((v - 0.2) / 0.4);
        middle = 0.2 + 0.4 * (k - 1);
        return c_lx[k] + (c_lx[k + 1] - c_lx[k]) * (v - middle) / 0.4 + c_wire;
    endfunction

    // -------------------------------------------------------------------------
    // Inductor and switch node, backward Euler
    // -------------------------------------------------------------------------
    // The inductor current is eliminated, which leaves one equation in LX.
    // Its left side rises with LX, so Newton converges from the old value.
    // Far from both conduction curves the equation is linear and is solved
    // at once.
    localparam real CURVE_MARGIN = 0.3;

    task automatic power_stage(input real h);
        real start, c, a, b, g_ls, g_hs, sense, v, f, df, dv, forward, d_forward, reverse, d_reverse;
        integer count;
        start = v_lx;
        c = lx_capacitance(v_lx);
        b = 1.0 / (l_ind / h + r_ind);
        a = (l_ind / h * i_l + v_teg) * b;
        g_ls = ls_conducting ? 1.0 / r_ls : 0.0;
        g_hs = hs_conducting ? 1.0 / r_hs : 0.0;
        sense = hs_conducting ? core_lx_current : 0.0;

        v = (c / h * v_lx + a + g_hs * v_out - sense) / (c / h + b + g_ls + g_hs);
        if (v - v_out > off_v[1] - CURVE_MARGIN || -v > below_v[1] - CURVE_MARGIN) begin
            v = v_lx;
            for (count = 0; count < 60; count = count + 1) begin
                off_switch(v - v_out, forward, d_forward);
                below_ground(-v, reverse, d_reverse);
                f = c / h * (v - v_lx) - (a - b * v) + g_ls * v + g_hs * (v - v_out) + sense
                    + forward - reverse;
                df = c / h + b + g_ls + g_hs + d_forward + d_reverse;
                dv = -f / df;
                if (dv > 0.2) dv = 0.2;
                if (dv < -0.2) dv = -0.2;
                v = v + dv;
                if (dv < 1e-9 && dv > -1e-9) break;
            end
            if (count == 60) $fatal(1, "kazbo_model: switch node does not converge at %g s", now);
            off_switch(v - v_out, i_off, d_forward);
            below_ground(-v, i_below, d_reverse);
        end else begin
            i_off = 0.0;
            i_below = 0.0;
        end

        v_lx = v;
        slew = (v - start) / h;
        i_l = a - b * v;
        i_channel = g_hs * (v - v_out);
    endtask

    // -------------------------------------------------------------------------
    // Output capacitor
    // -------------------------------------------------------------------------
    task automatic output_node(input real h);
        real drawn;
        drawn = load + control_current + (hs_conducting ? core_on_current : 0.0);
        i_pin = i_channel + i_off - control_current - (hs_conducting ? core_on_current : 0.0);
        v_out = v_out + h / c_out * (i_channel + i_off - drawn);
    endtask

    // Charge packets at switch edges
    task automatic draw(input real charge);
        v_out = v_out - charge / c_out;
    endtask

    // -------------------------------------------------------------------------
    // Control charges
    // -------------------------------------------------------------------------
    // A release is a slow passage of the comparator's output stage, so its
    // charge is taken as straight in the time that VOUT needs per volt, at
    // the droop of the load and the control between bursts.
    function automatic real release_charge;
        real rate, charge;
        rate = (load + control_current) / c_out;
        charge = release_fast + (release_slow - release_fast)
                 * (1.0 / rate - 1.0 / release_fast_rate) / (1.0 / release_slow_rate - 1.0 / release_fast_rate);
        return charge > 0.0 ? charge : 0.0;
    endfunction

    // The end of a burst releases the burst line to a weak pull-up, whose
    // slow edge draws charge in the gate's receiver.
    always @(negedge phase.burst)
        if (rst_n) draw(burst_end_charge);

    // -------------------------------------------------------------------------
    // Control inputs
    // -------------------------------------------------------------------------
    task automatic control;
        real phase_time;
        logic level;

        phase_time = now - clock_period * $floor(now / clock_period);
        clk = (phase_time >= clock_rise - SLACK) && (phase_time < clock_rise + clock_high - SLACK);

        // Arming on LX at half of VOUT, after the measured delay
        level = v_lx > 0.5 * v_out;
        if (level != arm_level) begin
            arm_level = level;
            arm_time = now;
        end
        if (lxhi != arm_level && now - arm_time >= arm_delay - SLACK) lxhi = arm_level;

        // Detector: the trip is a current through the channel, seen after
        // its delay. With the channel off the detector is parked forward.
        level = hs_conducting && i_channel < trip_current && oneshot_delay == 0.0;
        if (level != sense_low) begin
            sense_low = level;
            sense_time = now;
        end
        if (!sense_low) pos = 1'b1;
        else if (now - sense_time >= detector_delay - SLACK) pos = 1'b0;

        // Blanking and backstop, delays of hs_on that fall with it
        settled = hs_on && now - hs_on_time >= blank_delay - SLACK;
        expired = hs_on && now - hs_on_time >= (oneshot_delay > 0.0 ? oneshot_delay : expire_delay) - SLACK;

        // Regulation comparator with hysteresis and its decision times
        level = compare_seen ? v_out > stop_low : v_out > stop_high;
        if (level != compare_seen) begin
            compare_seen = level;
            compare_time = now;
            draw(level ? assert_charge : release_charge());
        end
        if (stop != compare_seen &&
            now - compare_time >= (compare_seen ? stop_rise_delay : stop_fall_delay) - SLACK)
            stop = compare_seen;

        hs_off = !hs_conducting;
    endtask

    // -------------------------------------------------------------------------
    // Switches, after their measured delays
    // -------------------------------------------------------------------------
    task automatic switches;
        if (hs_on && !hs_command) hs_on_time = now;
        if (ls_on != ls_command) begin
            ls_command = ls_on;
            ls_command_time = now;
        end
        if (hs_on != hs_command) begin
            hs_command = hs_on;
            hs_command_time = now;
        end

        if (ls_conducting != ls_command &&
            now - ls_command_time >= (ls_command ? ls_on_delay : ls_off_delay) - SLACK) begin
            ls_conducting = ls_command;
            switch_time = now;
            if (ls_conducting) draw(ls_gate_charge);
        end
        if (hs_conducting != hs_command &&
            now - hs_command_time >= (hs_command ? on_delay : off_delay) - SLACK) begin
            hs_conducting = hs_command;
            switch_time = now;
            if (!hs_conducting) draw(core_phase_charge);
        end
    endtask

    // -------------------------------------------------------------------------
    // Step size
    // -------------------------------------------------------------------------
    // Small steps around switch edges, while a body diode conducts and while
    // LX slews, medium ones through the rest of the high-side phase, 1 ns
    // through the low-side ramp and the switch node's ring, and 5 ns between
    // bursts. A step ends at the next clock edge or pending delay, so every
    // delay takes effect on time.
    function automatic real bounded(input real h, input logic pending, input real due);
        if (pending && due > now + SLACK && due - now < h) return due - now;
        return h;
    endfunction

    function automatic real next_step;
        real h, phase_time, boundary;
        if (ls_on != ls_conducting || hs_on != hs_conducting || now - switch_time < SETTLE_TIME
            || i_off > ACTIVE_OFF || i_below > ACTIVE_OFF || (pos && sense_low)
            || slew > FAST_SLEW || slew < -FAST_SLEW)
            h = STEP_FAST;
        else if (hs_on || hs_conducting)
            h = STEP_PHASE;
        else if (ls_conducting || now - switch_time < RING_TIME)
            h = STEP_SLOW;
        else
            h = STEP_IDLE;

        phase_time = now - clock_period * $floor(now / clock_period);
        boundary = phase_time < clock_rise - SLACK ? clock_rise
                 : phase_time < clock_rise + clock_high - SLACK ? clock_rise + clock_high
                 : clock_period + clock_rise;
        h = bounded(h, 1'b1, now - phase_time + boundary);

        h = bounded(h, ls_conducting != ls_command,
                  ls_command_time + (ls_command ? ls_on_delay : ls_off_delay));
        h = bounded(h, hs_conducting != hs_command, hs_command_time + (hs_command ? on_delay : off_delay));
        h = bounded(h, lxhi != arm_level, arm_time + arm_delay);
        h = bounded(h, pos && sense_low, sense_time + detector_delay);
        h = bounded(h, hs_on && !settled, hs_on_time + blank_delay);
        h = bounded(h, hs_on && !expired, hs_on_time + (oneshot_delay > 0.0 ? oneshot_delay : expire_delay));
        h = bounded(h, stop != compare_seen, compare_time + (compare_seen ? stop_rise_delay : stop_fall_delay));
        return h;
    endfunction

    // -------------------------------------------------------------------------
    // Waveform
    // -------------------------------------------------------------------------
    task automatic record;
        $fwrite(wave, "%.12e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e\n", now, v_out, v_lx, i_l,
                hs_conducting ? 0.0 : v_out, v_teg, load, v_out, i_pin, i_channel);
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    initial begin
        integer k;

        teg_v = need("teg");        r_teg = need("r_teg");      c_teg = need("c_teg");
        l_ind = need("l_ind");      r_ind = need("r_ind");      c_out = need("c_out");
        load = need("load");        vout_start = need("vout_start");
        clock_period = need("clock_period");
        clock_rise = need("clock_rise");
        clock_high = need("clock_high");
        run_time = need("run_time");

        r_ls = need("r_ls");        ls_on_delay = need("ls_on_delay");
        ls_off_delay = need("ls_off_delay");
        ls_gate_charge = need("ls_gate_charge");
        r_hs = need("r_hs");
        for (k = 1; k <= 5; k = k + 1) begin
            off_v[k] = need($sformatf("off_v%0d", k));
            off_i[k] = need($sformatf("off_i%0d", k));
        end
        for (k = 1; k <= 3; k = k + 1) begin
            below_v[k] = need($sformatf("below_v%0d", k));
            below_i[k] = need($sformatf("below_i%0d", k));
        end
        for (k = 1; k <= 4; k = k + 1) off_slope[k] = $ln(off_i[k + 1] / off_i[k]) / (off_v[k + 1] - off_v[k]);
        for (k = 1; k <= 2; k = k + 1) below_slope[k] = $ln(below_i[k + 1] / below_i[k]) / (below_v[k + 1] - below_v[k]);
        for (k = 1; k <= 4; k = k + 1) c_lx[k] = need($sformatf("c_lx%0d", k));
        c_wire = need("c_wire");

        arm_delay = need("arm_delay");          on_delay = need("on_delay");
        off_delay = need("off_delay");          blank_delay = need("blank_delay");
        expire_delay = need("expire_delay");
        trip_current = need("trip_current");    detector_delay = need("detector_delay");
        core_on_current = need("core_on_current");
        core_lx_current = need("core_lx_current");
        core_phase_charge = need("core_phase_charge");
        burst_end_charge = need("burst_end_charge");
        oneshot_delay = need("oneshot_delay");

        stop_high = need("stop_high");          stop_low = need("stop_low");
        stop_rise_delay = need("stop_rise_delay");
        stop_fall_delay = need("stop_fall_delay");
        assert_charge = need("assert_charge");
        release_fast = need("release_fast");
        release_fast_rate = need("release_fast_rate");
        release_slow = need("release_slow");
        release_slow_rate = need("release_slow_rate");
        control_current = need("control_current");

        if (!$value$plusargs("wave=%s", wave_name)) $fatal(1, "kazbo_model: missing +wave");

        // Start in regulation, as the transistor benches do
        now = 0.0;
        v_teg = teg_v;
        i_l = 0.0;
        v_lx = teg_v;
        v_out = vout_start;
        ls_conducting = 1'b0;  hs_conducting = 1'b0;
        ls_command = 1'b0;     hs_command = 1'b0;
        ls_command_time = 0.0; hs_command_time = 0.0; switch_time = -1.0;
        hs_on_time = 0.0;
        arm_level = 1'b0;      arm_time = 0.0;      lxhi = 1'b0;
        sense_low = 1'b0;      sense_time = 0.0;    pos = 1'b1;
        compare_seen = v_out > stop_high;
        compare_time = 0.0;    stop = compare_seen;
        settled = 1'b0;        expired = 1'b0;
        vok = 1'b1;            hs_off = 1'b1;
        clk = 1'b0;            rst_n = 1'b0;
        i_channel = 0.0;       i_off = 0.0;         i_below = 0.0;   i_pin = -control_current;
        slew = 0.0;

        wave = $fopen(wave_name, "w");
        if (wave == 0) $fatal(1, "kazbo_model: cannot write %s", wave_name);
        $fwrite(wave, "time vout lx il hsg vteg iload vddc ipin isw\n");
        record;

        #(STEP_FAST * 1e9);
        now = $realtime * 1e-9;
        rst_n = 1'b1;

        while (now < run_time) begin
            step = next_step();
            #(step * 1e9);
            now = $realtime * 1e-9;

            // TEG terminals, then the stiff part, then VOUT
            v_teg = v_teg + step / c_teg * ((teg_v - v_teg) / r_teg - i_l);
            power_stage(step);
            output_node(step);

            switches();
            control();
            record;
        end

        $fclose(wave);
        $finish;
    end

endmodule
