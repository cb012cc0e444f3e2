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
    parameter real R_FORCE = 196.4;           // r_force_ohm, force switch at 0.95 V
    parameter real R_PATH_LOW = 1844.0;       // path_low_ohm, pad to a forced channel's input at 0.3 V
    parameter real R_PATH_MID = 2340.0;       // path_mid_ohm, the same at 0.95 V
    parameter real R_PATH_HIGH = 2971.0;      // path_high_ohm, the same at 1.6 V
    parameter real C_IN = 93.4e-15;           // c_in_pf, amux at 100 kHz with the buffer following
    parameter real C_GS = 349e-15;            // c_gs_pf, amux lift while the rising steps slew
    parameter real VOS = -3.0e-6;             // vos_mv, pad minus source at 0.95 V
    parameter real VOS_SIGMA = 1.18e-3;       // offset row at tt, a sixth of its mean plus and minus 3 sigma, V
    parameter integer SEED = 1;               // draw of the offset
    parameter real SR_RISE = 3.334e6;         // slew_rise_v_per_us, 30 to 70 % of the rising steps
    parameter real SR_FALL = 3.504e6;         // slew_fall_v_per_us, 30 to 70 % of the falling steps
    parameter real I_SINK = 133.4e-6;         // sink_ua, output sink with the loop driven low, A
    parameter real C_DRV = 17.36e-12;         // c_drv_pf, discharged by the sink with the load, from a fall into 40 pF
    parameter real WINDUP = 0.0621;           // windup_mv, first stage's lead in a sink-limited fall, V
    parameter real A0 = 2.033e5;              // dc_gain_db, loop gain at 1 Hz
    parameter real F_U = 3.950e6;             // crossover_mhz, loop gain fit
    parameter real F_0 = 29.15e6;             // pair_mhz, loop gain fit at C_REF, output pole pair
    parameter real Q_0 = 1.157;               // pair_q, loop gain fit at C_REF, quality of that pair
    parameter real C_REF = 20e-12;            // load of the fits, F
    parameter real PAIR_EXPONENT = -0.2055;   // pair_exponent, F_0 against the pad's capacitance, power law
    parameter real PAIR_DAMPING = 104.3;      // pair_damping_ns_per_pf, 1 / (Q_0 omega_0) against the load, s/F
    parameter real RS = 81.45;                // rs_ohm, series resistor from drv to the pad
    parameter real C_PAD = 0.271e-12;         // c_pad_pf, pad network at the pad
    parameter real G_SUPPLY_LF = -1.349;      // supply_gain_lf_db with its sign, vdda to the pad at 1 Hz, open loop
    parameter real G_SUPPLY_HF = 0.03634;     // supply_gain_hf_db with its sign, vdda to drv at 10 MHz, open loop
    parameter real VDDA_NOMINAL = 3.3;        // supply at which VOS and the supply gains were taken, V
    parameter real T_WAKE = 5.151e-6;         // wake_us, power-down release to the parked pad within 1 mV, s
    parameter real TAU_WAKE = 1.130e-6;       // wake_tail_us, the parked pad's approach over its last 4 mV, s
    parameter real V_FLOOR = 0.258e-3;        // floor_mv, the parked pad's final value, where the buffer stops, V

    localparam real PI = 3.141592653589793;
    localparam real RELEASED = 1e30;          // tester_r at or above this: tester off the pad
    localparam real LONGEST = 200e-9;         // longest step while a decay runs, s
    localparam real QUIET_RATE = 0.1;         // V/s; below this on every state the buffer is settled
    localparam real QUIET_VOLTS = 1e-7;       // V; decays closer than this to their end stop stepping
    localparam real WAKE_BAND = 1e-3;         // the pad's distance from its final value at T_WAKE, V
    localparam real WAKE_STEPS = 200.0;       // long steps per TAU_WAKE while the buffer wakes

    real r_source, c_load, r_load, r_on, r_park, r_force, c_in, c_gs, vos, vos_sigma, sr_rise, i_sink, a0, f_u;
    real r_path_low, r_path_mid, r_path_high;
    real f_0, q_0, c_ref, pair_exponent, pair_damping, rs, c_pad, g_supply_lf, g_supply_hf, vdda_nominal, t_wake;
    real tau_wake, v_floor;
    real sr_fall, c_drv, windup;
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
                "R_PATH_LOW": r_path_low = value;
                "R_PATH_MID": r_path_mid = value;
                "R_PATH_HIGH": r_path_high = value;
                "C_IN": c_in = value;
                "C_GS": c_gs = value;
                "VOS": vos = value;
                "VOS_SIGMA": vos_sigma = value;
                "SEED": seed = $rtoi(value);
                "SR_RISE": sr_rise = value;
                "SR_FALL": sr_fall = value;
                "I_SINK": i_sink = value;
                "C_DRV": c_drv = value;
                "WINDUP": windup = value;
                "A0": a0 = value;
                "F_U": f_u = value;
                "F_0": f_0 = value;
                "Q_0": q_0 = value;
                "C_REF": c_ref = value;
                "PAIR_EXPONENT": pair_exponent = value;
                "PAIR_DAMPING": pair_damping = value;
                "RS": rs = value;
                "C_PAD": c_pad = value;
                "G_SUPPLY_LF": g_supply_lf = value;
                "G_SUPPLY_HF": g_supply_hf = value;
                "VDDA_NOMINAL": vdda_nominal = value;
                "T_WAKE": t_wake = value;
                "TAU_WAKE": tau_wake = value;
                "V_FLOOR": v_floor = value;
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
    real w_u, w_0, damping, k_supply, sink;
    realtime released = 0;   // last fall of pd, ns
    bit fresh = 1'b0;        // pd has fallen since the last update
    logic pd_before = 1'b1;
    real pad_released = 0.0; // pad at the fall of pd, V
    realtime last = 0;       // time of the last update, ns
    bit active = 1'b0;       // stepping at STEP
    integer changes = 0;     // input events so far

    // held over a long step: the ends of the two decays and their rates
    real amux_end = 0.0, amux_conductance = 0.0, amux_capacitance = 1.0, amux_current = 0.0;
    real pad_end = 0.0, pad_tau = 1.0;

    real source [0:7];
    real force_v [0:7];
    real force_r [0:7];

    // The release is taken in the same block as the count, so the schedule never sees one without the other.
    always @(ain0, ain1, ain2, ain3, ain4, ain5, ain6, ain7, vdda, sel, park, frc, pd, tester_v, tester_r) begin
        if (pd === 1'b0 && pd_before !== 1'b0) begin
            released = $realtime;
            fresh = 1'b1;
        end
        pd_before = pd;
        changes = changes + 1;
    end

    // INPUTS
    function bit unknown;
        return (^{sel, park, frc, pd}) === 1'bx || vdda != vdda || tester_v != tester_v || tester_r != tester_r
            || tester_r <= 0.0;
    endfunction

    // taken once a step, since a function call costs more than the step's arithmetic
    bit bad = 1'b1;

    task sample;
        bad = unknown();
    endtask

    // The buffer drives once pd has been low for T_WAKE. An unknown input leaves it off.
    // A step may end up to 1 ps early, since delays round to the time precision.
    function bit running;
        return !bad && pd === 1'b0 && ($realtime - released) * 1e-9 >= t_wake - 1e-12;
    endfunction

    function bit waking;
        return !bad && pd === 1'b0 && !running();
    endfunction

    function real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function real smaller(input real first, input real second);
        return first < second ? first : second;
    endfunction

    // MUX
    // The input pair's gate-source capacitance ties amux to the tail node, which follows the input that
    // carries the tail current: the pad while a rise slews, amux while a fall slews, halfway between in the
    // linear range. The decay is exact over a step, since the park switch can make the time constant shorter
    // than the step. In force mode the force switch ties amux to the pad, far faster than any step.
    task mux_node(input bit on, input real error);
        real share, side_conductance, side_current;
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
        if (!bad) begin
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
        if (!bad && frc === 1'b1) begin
            amux_conductance += 1.0 / (rs + r_force);
            amux_current += pad_node / (rs + r_force);
            amux_capacitance = 0.0;
        end
        amux_end = amux_conductance > 0.0 ? amux_current / amux_conductance : amux;
    endtask

    task mux_advance(input real span);
        if (amux_capacitance == 0.0)
            amux = amux_end;
        else if (amux_conductance > 0.0)
            amux = amux_end + (amux - amux_end) * $exp(-span * amux_conductance / amux_capacitance);
        else
            amux += span * amux_current / amux_capacitance;
    endtask

    // FORCE PATH
    // Rs and the two switches from the pad to a forced input, quadratic in the level through the three measured
    // points and held at the end points beyond them. The level is the middle of the pad and the node, which
    // divides with its own source, so it is found by a few passes.
    function real path_at(input real level);
        real x;
        x = level < 0.3 ? 0.3 : level > 1.6 ? 1.6 : level;
        return r_path_low * (x - 0.95) * (x - 1.6) / 0.845 - r_path_mid * (x - 0.3) * (x - 1.6) / 0.4225
            + r_path_high * (x - 0.3) * (x - 0.95) / 0.845;
    endfunction

    function real forced_path(input real far);
        real path, node;
        path = r_path_mid;
        for (int pass = 0; pass < 3; pass++) begin
            node = pad_node + (far - pad_node) * path / (path + r_source);
            path = path_at(0.5 * (pad_node + node));
        end
        return path;
    endfunction

    // PAD
    // Rs from drv, the tester, the load and in force mode the path through the force and channel switches to
    // the observed nodes, exact over a step.
    task pad_node_end(input bit on, input real drv);
        real conductance, current, path;
        conductance = 1.0 / r_load;
        current = 0.0;
        if (on) begin
            conductance += 1.0 / rs;
            current += drv / rs;
        end
        if (!bad && tester_r < RELEASED) begin
            conductance += 1.0 / tester_r;
            current += tester_v / tester_r;
        end
        if (!bad && frc === 1'b1) begin
            for (int k = 0; k < 8; k++) begin
                if (sel[k] === 1'b1) begin
                    path = forced_path(source[k]) + r_source;
                    conductance += 1.0 / path;
                    current += source[k] / path;
                end
            end
            if (park === 1'b1)
                conductance += 1.0 / (rs + r_force + r_park);
        end
        pad_end = current / conductance;
        pad_tau = (c_load + c_pad) / conductance;
    endtask

    // WAKE-UP
    // The register parks the input on every release, and the transistors' pad then ends within 1 mV of its parked
    // value T_WAKE after the release, from above on a tail of TAU_WAKE. The model drives the pad along that tail,
    // reached from the pad's level at the release by the sink or the rising slew, and the loop takes over at
    // T_WAKE. The transistors' pad first drops near vssa and is kicked up by about 10 mV when the output stage is
    // released, which the tail leaves out. The level is taken ahead by the coming step, at whose end the pad
    // reaches it.
    function real wake_level(input real ahead);
        real elapsed, settled, level;
        elapsed = ($realtime - released) * 1e-9 + ahead;
        settled = amux_end + offset;
        if (settled < v_floor)
            settled = v_floor;
        level = settled + WAKE_BAND * $exp((t_wake - elapsed) / tau_wake);
        if (level < pad_released - sink * elapsed)
            level = pad_released - sink * elapsed;
        if (level > pad_released + sr_rise * elapsed)
            level = pad_released + sr_rise * elapsed;
        return level;
    endfunction

    task pad_advance(input real span);
        real previous;
        previous = pad_node;
        pad_node = pad_end + (pad_node - pad_end) * $exp(-span / pad_tau);
        pad_rate = span > 0.0 ? (pad_node - previous) / span : 0.0;
    endtask

    // OUTPUTS
    // A forced channel sees the pad behind Rs and the two switches. The pad's own solution already holds that
    // channel's node as ain behind RSOURCE, so the node's model joins its own source to this one.
    bit on_last = 1'b0;
    bit forcing = 1'b1;      // force outputs not yet at rest

    task publish(input bit on);
        on_last = on;
        pad = pad_node;
        driven = bad ? 1'bx : on;
        if (forcing || !bad && frc === 1'b1) begin
            forcing = 1'b0;
            for (int k = 0; k < 8; k++) begin
                if (!bad && frc === 1'b1 && sel[k] === 1'b1) begin
                    force_v[k] = pad_node;
                    force_r[k] = forced_path(source[k]);
                    forcing = 1'b1;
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
        end
    endtask

    // STEP
    // One step of STEP with the present inputs, as long as the buffer moves.
    real integrator_rate;

    // the pair and the falling slew at this load; the open-loop supply gain is G_SUPPLY_HF at the output plus
    // an input term that the loop amplifies
    task derive;
        w_u = 2.0 * PI * f_u;
        w_0 = 2.0 * PI * f_0 * ((c_load + c_pad) / (c_ref + c_pad)) ** pair_exponent;
        damping = 1.0 / (q_0 * 2.0 * PI * f_0) + pair_damping * (c_load - c_ref);
        k_supply = (g_supply_lf - g_supply_hf) / a0;
        sink = i_sink / (c_load + c_pad + c_drv);
    endtask

    task step;
        real error, rate, drv;
        bit on;
        sample();
        on = running();
        error = amux + offset + k_supply * (vdda - vdda_nominal) - pad_node;

        mux_node(on, error);
        mux_advance(STEP);

        // BUFFER
        // In a fall the output PMOS turns down, at tt and ff_hot until it is cut off, and the sink carries the
        // load. The transistors end a fall abruptly, so the falling rate is the linear first stage clipped at
        // SR_FALL, without the rounding of the tail-limited rise. The output falls no faster than the sink
        // current over the load and the capacitance at drv (Cc and the output devices). Meanwhile the output
        // gate swings beyond cut-off, so the first stage runs ahead of the output by up to WINDUP, and a
        // sink-limited fall ends with an undershoot. Near vssa the sink leaves saturation and the loop loses its
        // gain, so the output stops at V_FLOOR. The first stage is held there too, so a parked buffer comes to rest.
        if (on) begin
            if (error > 0.0)
                rate = sr_rise * $tanh(error * w_u / sr_rise);
            else
                rate = w_u * error < -sr_fall ? -sr_fall : w_u * error;
            integrator_rate = rate - integrator * w_u / a0;
            integrator += STEP * integrator_rate;
            if (integrator > vdda) begin
                integrator = vdda;
                integrator_rate = 0.0;
            end
            if (integrator < v_floor) begin
                integrator = v_floor;
                integrator_rate = 0.0;
            end
            if (integrator < stage - windup)
                integrator = stage - windup;
            stage_rate += STEP * (w_0 * w_0 * (integrator - stage) - w_0 * w_0 * damping * stage_rate);
            if (stage_rate < -sink)
                stage_rate = -sink;
            stage += STEP * stage_rate;
            drv = stage + g_supply_hf * (vdda - vdda_nominal);
            if (drv < v_floor)
                drv = v_floor;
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
    task coast(input real span);
        sample();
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

    function bit settled;
        return magnitude(pad_rate) < QUIET_RATE && magnitude(stage_rate) < QUIET_RATE
            && magnitude(integrator_rate) < QUIET_RATE && magnitude(amux - amux_end) < QUIET_VOLTS
            && magnitude(pad_node - pad_end) < QUIET_VOLTS;
    endfunction

    // SCHEDULE
    // Steps of STEP while the buffer runs and moves. Otherwise the step doubles up to LONGEST while a decay
    // runs, and the model sleeps once every state is at its end, until an input changes or a wake-up ends.
    // During a wake-up the step is held to WAKE_STEPS per TAU_WAKE, since the pad follows the tail.
    real span;
    integer seen;
    bit resting, turning;

    initial begin
        r_source = RSOURCE;
        c_load = CLOAD;
        r_load = RLOAD;
        r_on = R_ON;
        r_park = R_PARK;
        r_force = R_FORCE;
        r_path_low = R_PATH_LOW;
        r_path_mid = R_PATH_MID;
        r_path_high = R_PATH_HIGH;
        c_in = C_IN;
        c_gs = C_GS;
        vos = VOS;
        vos_sigma = VOS_SIGMA;
        seed = SEED;
        sr_rise = SR_RISE;
        sr_fall = SR_FALL;
        i_sink = I_SINK;
        c_drv = C_DRV;
        windup = WINDUP;
        a0 = A0;
        f_u = F_U;
        f_0 = F_0;
        q_0 = Q_0;
        c_ref = C_REF;
        pair_exponent = PAIR_EXPONENT;
        pair_damping = PAIR_DAMPING;
        rs = RS;
        c_pad = C_PAD;
        g_supply_lf = G_SUPPLY_LF;
        g_supply_hf = G_SUPPLY_HF;
        vdda_nominal = VDDA_NOMINAL;
        t_wake = T_WAKE;
        tau_wake = TAU_WAKE;
        v_floor = V_FLOOR;
        read_parameters();
        derive();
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
                sample();
                resting = magnitude(amux - amux_end) < QUIET_VOLTS && magnitude(pad_node - pad_end) < QUIET_VOLTS;
                if (resting && !waking() && changes == seen) begin
                    wait (changes != seen);
                end else if (changes == seen) begin
                    if (waking())
                        span = smaller(span, (released - $realtime) * 1e-9 + t_wake);
                    fork : pause
                        #(span * 1e9) disable pause;
                        wait (changes != seen) disable pause;
                    join
                end
                turning = running() != on_last;
                coast(($realtime - last) * 1e-9);
                last = $realtime;
                if (fresh) begin
                    pad_released = pad_node;
                    fresh = 1'b0;
                end
                if (changes != seen || turning) begin
                    // new inputs or the end of a wake-up: take their ends and rates
                    seen = changes;
                    span = STEP;
                    if (running()) begin
                        active = 1'b1;
                    end else begin
                        mux_node(1'b0, 0.0);
                        if (waking())
                            pad_node_end(1'b1, wake_level(span));
                        else
                            pad_node_end(1'b0, 0.0);
                        publish(1'b0);
                    end
                end else if (waking()) begin
                    span = smaller(2.0 * span, smaller(LONGEST, tau_wake / WAKE_STEPS));
                    span = smaller(span, (released - $realtime) * 1e-9 + t_wake);
                    pad_node_end(1'b1, wake_level(span));
                end else begin
                    span = smaller(2.0 * span, smaller(LONGEST, pad_tau / 200.0));
                end
            end
        end
    end

endmodule
