// Real-number model of the Sopab mux and buffer for the chip's simulations.
`timescale 1ns / 1ps

module sopab_model (
    input  real        ain0, ain1, ain2, ain3, ain4, ain5, ain6, ain7,  // observed nodes behind RSOURCE, V
    input  real        vdda,      // analog supply, V
    input  logic [7:0] sel,       // switch enables from sopab_tap
    input  logic       park,      // park switch, amux to vssa
    input  logic       frc,       // force switch, drv to amux
    input  logic       pd,        // buffer off while high (pd, hold or vddl missing)
    input  real        tester_v,  // tester's source at the pad, V
    input  real        tester_r,  // its resistance, ohm; 1e30 or more while released
    output real        pad,       // pad into CLOAD and RLOAD, V
    output logic       driven,    // low while the buffer is off or waking, x while an input is unknown
    output real        force_v0, force_v1, force_v2, force_v3, force_v4, force_v5, force_v6, force_v7,  // V
    output real        force_r0, force_r1, force_r2, force_r3, force_r4, force_r5, force_r6, force_r7   // ohm
);

    // PARAMETERS
    // Typical corner, from the model bench at tt (signoff sim signoff/sopab.toml model), whose figure is named
    // beside each. The bench measures them at its own corner and overrides them at time zero with
    // +sopab_params=FILE, one NAME VALUE line each.
    parameter real STEP = 0.1e-9;             // integration step while the buffer moves, s
    parameter real RSOURCE = 10e3;            // source resistance of every observed node, ohm
    parameter real CLOAD = 20e-12;            // tester load, F
    parameter real RLOAD = 1e6;               // tester load, ohm
    parameter real R_ON = 2067.0;             // r_on_ohm, channel switch at 0.95 V
    parameter real R_PARK = 1492.0;           // r_park_ohm, park switch at 10 mV
    parameter real R_FORCE = 690.0;           // force switch, a third of R_ON until measured, ohm
    parameter real C_IN = 81.2e-15;           // c_in_pf, amux at 100 kHz with the buffer following
    parameter real C_GS = 349e-15;            // c_gs_pf, amux lift while the rising steps slew
    parameter real VOS = -3.0e-6;             // vos_mv, pad minus source at 0.95 V
    parameter real VOS_SIGMA = 1.18e-3;       // offset row at tt, a sixth of its mean plus and minus 3 sigma, V
    parameter integer SEED = 1;               // draw of the offset
    parameter real SR_RISE = 3.334e6;         // slew_rise_v_per_us, 30 to 70 % of the rising steps
    parameter real I_SINK = 71.0e-6;          // sink_ua, output sink current with the loop driven low, A
    parameter real A0 = 2.033e5;              // dc_gain_db, loop gain at 1 Hz
    parameter real F_U = 3.950e6;             // crossover_mhz, loop gain fit
    parameter real F_0 = 29.19e6;             // pair_mhz, loop gain fit, output pole pair
    parameter real Q_0 = 1.157;               // pair_q, loop gain fit, quality of that pair
    parameter real RS = 81.45;                // rs_ohm, series resistor from drv to the pad
    parameter real C_PAD = 0.271e-12;         // c_pad_pf, pad network at the pad
    parameter real G_SUPPLY_LF = -1.349;      // supply_gain_lf_db with its sign, vdda to the pad at 1 Hz, open loop
    parameter real G_SUPPLY_HF = 0.03426;     // supply_gain_hf_db with its sign, vdda to drv at 10 MHz, open loop
    parameter real VDDA_NOMINAL = 3.3;        // supply at which VOS and the supply gains were taken, V
    parameter real T_WAKE = 10e-6;            // wake_us, buffer off to driven pad, s

    localparam real PI = 3.141592653589793;
    localparam real RELEASED = 1e30;          // tester_r at or above this: tester off the pad
    localparam real LONGEST = 200e-9;         // longest step while a decay runs, s
    localparam real QUIET_RATE = 0.1;         // V/s; below this on every state the buffer is settled
    localparam real QUIET_VOLTS = 1e-7;       // V; decays closer than this to their end stop stepping

    real r_source, c_load, r_load, r_on, r_park, r_force, c_in, c_gs, vos, vos_sigma, sr_rise, i_sink, a0, f_u;
    real f_0, q_0, rs, c_pad, g_supply_lf, g_supply_hf, vdda_nominal, t_wake;
    integer seed;

    // OVERRIDES
    task automatic read_parameters;
        string path;
        reg [8*16-1:0] name;
        real value;
        integer file, count;
        if (!$value$plusargs("sopab_params=%s", path))
            return;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "sopab_model: cannot open %0s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count == -1)
                break;
            if (count != 2)
                $fatal(1, "sopab_model: %0s holds a line that is not NAME VALUE", path);
            case (name)
                "RSOURCE": r_source = value;
                "CLOAD": c_load = value;
                "RLOAD": r_load = value;
                "R_ON": r_on = value;
                "R_PARK": r_park = value;
                "R_FORCE": r_force = value;
                "C_IN": c_in = value;
                "C_GS": c_gs = value;
                "VOS": vos = value;
                "VOS_SIGMA": vos_sigma = value;
                "SEED": seed = $rtoi(value);
                "SR_RISE": sr_rise = value;
                "I_SINK": i_sink = value;
                "A0": a0 = value;
                "F_U": f_u = value;
                "F_0": f_0 = value;
                "Q_0": q_0 = value;
                "RS": rs = value;
                "C_PAD": c_pad = value;
                "G_SUPPLY_LF": g_supply_lf = value;
                "G_SUPPLY_HF": g_supply_hf = value;
                "VDDA_NOMINAL": vdda_nominal = value;
                "T_WAKE": t_wake = value;
                default: $fatal(1, "sopab_model: %0s names an unknown parameter %0s", path, name);
            endcase
        end
        $fclose(file);
    endtask

    // STATE
    real amux = 0.0;         // buffer input, V
    real integrator = 0.0;   // first stage on Cc, V
    real stage = 0.0;        // output stage, V
    real stage_rate = 0.0;   // its derivative, V/s
    real pad_node = 0.0;     // pad, V
    real pad_rate = 0.0;     // its derivative over the last step, V/s
    real offset;             // VOS with this part's draw, V
    realtime released = 0;   // last fall of pd, ns
    realtime last = 0;       // time of the last update, ns
    bit active = 1'b0;       // stepping at STEP
    integer changes = 0;     // input events so far

    // held over a long step: the ends of the two decays and their rates
    real amux_end = 0.0, amux_conductance = 0.0, amux_capacitance = 1.0, amux_current = 0.0;
    real pad_end = 0.0, pad_tau = 1.0;

    real source [0:7];
    real force_v [0:7];
    real force_r [0:7];

    always @(ain0, ain1, ain2, ain3, ain4, ain5, ain6, ain7, vdda, sel, park, frc, pd, tester_v, tester_r)
        changes = changes + 1;

    always @(negedge pd)
        released = $realtime;

    // INPUTS
    function automatic bit unknown;
        return (^{sel, park, frc, pd}) === 1'bx || vdda != vdda || tester_v != tester_v || tester_r != tester_r
            || tester_r <= 0.0;
    endfunction

    function automatic bit tester_on;
        return !unknown() && tester_r < RELEASED;
    endfunction

    // The buffer drives once pd has been low for T_WAKE. An unknown input leaves it off.
    // A step may end up to 1 ps early, since delays round to the time precision.
    function automatic bit running;
        return !unknown() && pd === 1'b0 && ($realtime - released) * 1e-9 >= t_wake - 1e-12;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real smaller(input real first, input real second);
        return first < second ? first : second;
    endfunction

    // MUX
    // The input pair's gate-source capacitance ties amux to the tail node, which follows the input that
    // carries the tail current: the pad while a rise slews, amux while a fall slews, halfway between in the
    // linear range. The decay is exact over a step, since the park switch can make the time constant shorter
    // than the step. In force mode the force switch ties amux to the pad, far faster than any step.
    task automatic mux_node(input bit on, input real error, input real w_u);
        real share, target, side_conductance, side_current;
        source[0] = ain0;
        source[1] = ain1;
        source[2] = ain2;
        source[3] = ain3;
        source[4] = ain4;
        source[5] = ain5;
        source[6] = ain6;
        source[7] = ain7;
        share = on ? 0.5 * (1.0 + $tanh(error * w_u / sr_rise)) : 0.0;
        amux_capacitance = c_in + share * c_gs;
        side_conductance = 0.0;
        side_current = 0.0;
        if (!unknown()) begin
            for (int k = 0; k < 8; k++) begin
                if (sel[k] === 1'b1) begin
                    side_conductance += 1.0 / (r_source + r_on);
                    side_current += source[k] / (r_source + r_on);
                end
            end
            if (park === 1'b1)
                side_conductance += 1.0 / r_park;
        end
        amux_conductance = side_conductance;
        amux_current = side_current + share * c_gs * pad_rate;
        if (!unknown() && frc === 1'b1) begin
            amux_conductance += 1.0 / (rs + r_force);
            amux_current += pad_node / (rs + r_force);
            amux_capacitance = 0.0;
        end
        amux_end = amux_conductance > 0.0 ? amux_current / amux_conductance : amux;
    endtask

    task automatic mux_advance(input real span);
        if (amux_capacitance == 0.0)
            amux = amux_end;
        else if (amux_conductance > 0.0)
            amux = amux_end + (amux - amux_end) * $exp(-span * amux_conductance / amux_capacitance);
        else
            amux += span * amux_current / amux_capacitance;
    endtask

    // PAD
    // Rs from drv, the tester, the load and in force mode the path through the force and channel switches to
    // the observed nodes, exact over a step.
    task automatic pad_node_end(input bit on, input real drv);
        real conductance, current, side_conductance, side_current, path;
        conductance = 1.0 / r_load;
        current = 0.0;
        if (on) begin
            conductance += 1.0 / rs;
            current += drv / rs;
        end
        if (tester_on()) begin
            conductance += 1.0 / tester_r;
            current += tester_v / tester_r;
        end
        if (!unknown() && frc === 1'b1) begin
            side_conductance = 0.0;
            side_current = 0.0;
            for (int k = 0; k < 8; k++) begin
                if (sel[k] === 1'b1) begin
                    side_conductance += 1.0 / (r_source + r_on);
                    side_current += source[k] / (r_source + r_on);
                end
            end
            if (park === 1'b1)
                side_conductance += 1.0 / r_park;
            if (side_conductance > 0.0) begin
                path = rs + r_force + 1.0 / side_conductance;
                conductance += 1.0 / path;
                current += side_current / side_conductance / path;
            end
        end
        pad_end = current / conductance;
        pad_tau = (c_load + c_pad) / conductance;
    endtask

    task automatic pad_advance(input real span);
        real previous;
        previous = pad_node;
        pad_node = pad_end + (pad_node - pad_end) * $exp(-span / pad_tau);
        pad_rate = span > 0.0 ? (pad_node - previous) / span : 0.0;
    endtask

    // OUTPUTS
    // A forced channel sees the pad behind Rs and the two switches. The pad's own solution already holds that
    // channel's node as ain behind RSOURCE, so the node's model joins its own source to this one.
    bit on_last = 1'b0;

    task automatic publish(input bit on);
        on_last = on;
        pad = pad_node;
        driven = unknown() ? 1'bx : on;
        for (int k = 0; k < 8; k++) begin
            if (!unknown() && frc === 1'b1 && sel[k] === 1'b1) begin
                force_v[k] = pad_node;
                force_r[k] = rs + r_force + r_on;
            end else begin
                force_v[k] = 0.0;
                force_r[k] = RELEASED;
            end
        end
        force_v0 = force_v[0];
        force_v1 = force_v[1];
        force_v2 = force_v[2];
        force_v3 = force_v[3];
        force_v4 = force_v[4];
        force_v5 = force_v[5];
        force_v6 = force_v[6];
        force_v7 = force_v[7];
        force_r0 = force_r[0];
        force_r1 = force_r[1];
        force_r2 = force_r[2];
        force_r3 = force_r[3];
        force_r4 = force_r[4];
        force_r5 = force_r[5];
        force_r6 = force_r[6];
        force_r7 = force_r[7];
    endtask

    // STEP
    // One step of STEP with the present inputs, as long as the buffer moves.
    real integrator_rate;

    task automatic step;
        real w_u, w_0, k_supply, error, rate, drv, sr_fall;
        bit on;
        w_u = 2.0 * PI * f_u;
        w_0 = 2.0 * PI * f_0;
        // the open-loop supply gain is G_SUPPLY_HF at the output plus an input term that the loop amplifies
        k_supply = (g_supply_lf - g_supply_hf) / a0;
        sr_fall = i_sink / (c_load + c_pad);
        on = running();
        error = amux + offset + k_supply * (vdda - vdda_nominal) - pad_node;

        mux_node(on, error, w_u);
        mux_advance(STEP);

        // BUFFER
        // In a fall the output PMOS turns down, at tt and ff_hot until it is cut off, and the sink carries the
        // load. The transistors end a fall abruptly, so the falling rate is the linear first stage clipped at
        // the sink current over the load, without the rounding of the tail-limited rise.
        if (on) begin
            if (error > 0.0)
                rate = sr_rise * $tanh(error * w_u / sr_rise);
            else
                rate = w_u * error < -sr_fall ? -sr_fall : w_u * error;
            integrator_rate = rate - integrator * w_u / a0;
            integrator += STEP * integrator_rate;
            if (integrator > vdda)
                integrator = vdda;
            if (integrator < 0.0)
                integrator = 0.0;
            stage_rate += STEP * (w_0 * w_0 * (integrator - stage) - w_0 / q_0 * stage_rate);
            stage += STEP * stage_rate;
            drv = stage + g_supply_hf * (vdda - vdda_nominal);
        end else begin
            // off or waking: the amplifier starts from the pad's voltage
            integrator = pad_node;
            integrator_rate = 0.0;
            stage = pad_node;
            stage_rate = 0.0;
            drv = 0.0;
        end

        pad_node_end(on, drv);
        pad_advance(STEP);
        publish(on);
    endtask

    // QUIET
    // With the buffer settled or off, the states are carried over long steps with the ends and rates held from
    // the last step, so an input event first finishes the interval on the old inputs.
    task automatic coast(input real span);
        mux_advance(span);
        pad_advance(span);
        if (!running()) begin
            integrator = pad_node;
            stage = pad_node;
        end
        pad_rate = 0.0;
        stage_rate = 0.0;
        integrator_rate = 0.0;
        publish(running());
    endtask

    function automatic bit settled;
        return magnitude(pad_rate) < QUIET_RATE && magnitude(stage_rate) < QUIET_RATE && magnitude(integrator_rate) < QUIET_RATE
            && magnitude(amux - amux_end) < QUIET_VOLTS && magnitude(pad_node - pad_end) < QUIET_VOLTS;
    endfunction

    // SCHEDULE
    // Steps of STEP while the buffer runs and moves. Otherwise the step doubles up to LONGEST while a decay
    // runs, and the model sleeps once every state is at its end, until an input changes or a wake-up ends.
    real span;
    integer seen;
    bit waking, resting;

    initial begin
        r_source = RSOURCE;
        c_load = CLOAD;
        r_load = RLOAD;
        r_on = R_ON;
        r_park = R_PARK;
        r_force = R_FORCE;
        c_in = C_IN;
        c_gs = C_GS;
        vos = VOS;
        vos_sigma = VOS_SIGMA;
        seed = SEED;
        sr_rise = SR_RISE;
        i_sink = I_SINK;
        a0 = A0;
        f_u = F_U;
        f_0 = F_0;
        q_0 = Q_0;
        rs = RS;
        c_pad = C_PAD;
        g_supply_lf = G_SUPPLY_LF;
        g_supply_hf = G_SUPPLY_HF;
        vdda_nominal = VDDA_NOMINAL;
        t_wake = T_WAKE;
        read_parameters();
        offset = vos + vos_sigma * $dist_normal(seed, 0, 1000000) * 1e-6;
        publish(1'b0);

        span = STEP;
        seen = -1;
        forever begin
            if (active) begin
                #(STEP * 1e9);
                step();
                last = $realtime;
                if (!running() || settled()) begin
                    active = 1'b0;
                    span = STEP;
                    seen = changes;
                end
            end else begin
                waking = !unknown() && pd === 1'b0 && !running();
                resting = magnitude(amux - amux_end) < QUIET_VOLTS && magnitude(pad_node - pad_end) < QUIET_VOLTS;
                if (resting && !waking && changes == seen) begin
                    wait (changes != seen);
                end else if (changes == seen) begin
                    if (waking)
                        span = smaller(span, (released - $realtime) * 1e-9 + t_wake);
                    fork : pause
                        #(span * 1e9) disable pause;
                        wait (changes != seen) disable pause;
                    join
                end
                coast(($realtime - last) * 1e-9);
                last = $realtime;
                if (changes != seen || running() != on_last) begin
                    // new inputs or the end of a wake-up: take their ends and rates
                    seen = changes;
                    span = STEP;
                    if (running()) begin
                        active = 1'b1;
                    end else begin
                        mux_node(1'b0, 0.0, 1.0);
                        pad_node_end(1'b0, 0.0);
                        publish(1'b0);
                    end
                end else begin
                    span = smaller(2.0 * span, smaller(LONGEST, pad_tau / 20.0));
                end
            end
        end
    end

endmodule
