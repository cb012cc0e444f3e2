// Real-number model of the Sopab mux and buffer for the chip's simulations.
`timescale 1ns / 1ps

module sopab_model (
    input  real        ain0, ain1, ain2, ain3, ain4, ain5, ain6, ain7,  // observed nodes behind RSOURCE, V
    input  real        vdda,      // analog supply, V
    input  logic [7:0] sel,       // switch enables from sopab_tap
    input  logic       park,      // park switch, amux to vssa
    input  logic       pd,        // buffer off and pad undriven while high
    output real        pad,       // pad into CLOAD and RLOAD, V
    output logic       driven     // low while the pad is undriven
);

    // PARAMETERS
    // Typical corner, from the model bench at tt (signoff sim signoff/sopab.toml model), whose figure is named
    // beside each. The bench measures them at its own corner and overrides them at time zero with
    // +sopab_params=FILE, one NAME VALUE line each.
    parameter real STEP = 0.1e-9;             // integration step, s
    parameter real RSOURCE = 10e3;            // source resistance of every observed node, ohm
    parameter real CLOAD = 20e-12;            // tester load, F
    parameter real RLOAD = 1e6;               // tester load, ohm
    parameter real R_ON = 2067.0;             // r_on_ohm, channel switch at 0.95 V
    parameter real R_PARK = 1492.0;           // r_park_ohm, park switch at 10 mV
    parameter real C_IN = 81.2e-15;           // c_in_pf, amux at 100 kHz with the buffer following
    parameter real C_GS = 349e-15;            // c_gs_pf, amux lift while the rising steps slew
    parameter real VOS = -3.0e-6;             // vos_mv, pad minus source at 0.95 V
    parameter real SR_RISE = 3.334e6;         // slew_rise_v_per_us, 30 to 70 % of the rising steps
    parameter real SR_FALL = 3.504e6;         // slew_fall_v_per_us, 30 to 70 % of the falling steps
    parameter real A0 = 2.033e5;              // dc_gain_db, loop gain at 1 Hz
    parameter real F_U = 3.950e6;             // crossover_mhz, loop gain fit
    parameter real F_0 = 29.19e6;             // pair_mhz, loop gain fit, output pole pair
    parameter real Q_0 = 1.157;               // pair_q, loop gain fit, quality of that pair
    parameter real RS = 81.45;                // rs_ohm, series resistor from drv to the pad
    parameter real C_PAD = 0.271e-12;         // c_pad_pf, pad network at the pad
    parameter real G_SUPPLY_LF = -1.349;      // supply_gain_lf_db with its sign, vdda to the pad at 1 Hz, open loop
    parameter real G_SUPPLY_HF = 0.03426;     // supply_gain_hf_db with its sign, vdda to drv at 10 MHz, open loop
    parameter real VDDA_NOMINAL = 3.3;        // supply at which VOS and the supply gains were taken, V
    parameter real T_WAKE = 10e-6;            // startup row's limit from pd release to a driven pad, not measured, s

    real r_source, c_load, r_load, r_on, r_park, c_in, c_gs, vos, sr_rise, sr_fall, a0, f_u, f_0, q_0, rs, c_pad;
    real g_supply_lf, g_supply_hf, vdda_nominal, t_wake;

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
                "C_IN": c_in = value;
                "C_GS": c_gs = value;
                "VOS": vos = value;
                "SR_RISE": sr_rise = value;
                "SR_FALL": sr_fall = value;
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

    initial begin
        r_source = RSOURCE;
        c_load = CLOAD;
        r_load = RLOAD;
        r_on = R_ON;
        r_park = R_PARK;
        c_in = C_IN;
        c_gs = C_GS;
        vos = VOS;
        sr_rise = SR_RISE;
        sr_fall = SR_FALL;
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
    end

    // STATE
    real amux = 0.0;         // buffer input, V
    real integrator = 0.0;   // first stage on Cc, V
    real stage = 0.0;        // output stage, V
    real stage_rate = 0.0;   // its derivative, V/s
    real pad_node = 0.0;     // pad, V
    real pad_rate = 0.0;     // its derivative over the last step, V/s
    realtime released = 0;   // last fall of pd

    initial begin
        pad = 0.0;
        driven = 1'b0;
    end

    always @(negedge pd)
        released = $realtime;

    // STEP
    real w_u, w_0, k_supply, conductance, current, target, error, share, c_node, rate, drv, tau, last_pad;
    real source [0:7];

    always #(STEP * 1e9) begin
        w_u = 2.0 * 3.141592653589793 * f_u;
        w_0 = 2.0 * 3.141592653589793 * f_0;
        // the open-loop supply gain is G_SUPPLY_HF at the output plus an input term that the loop amplifies
        k_supply = (g_supply_lf - g_supply_hf) / a0;
        driven = pd === 1'b0 && ($realtime - released) * 1e-9 >= t_wake;
        error = amux + vos + k_supply * (vdda - vdda_nominal) - pad_node;

        // MUX
        // The input pair's gate-source capacitance ties amux to the tail node, which follows the input that
        // carries the tail current: the pad while a rise slews, amux while a fall slews, halfway between in the
        // linear range. Exact over a step, since the park switch can make the time constant shorter than the step.
        source[0] = ain0;
        source[1] = ain1;
        source[2] = ain2;
        source[3] = ain3;
        source[4] = ain4;
        source[5] = ain5;
        source[6] = ain6;
        source[7] = ain7;
        share = driven ? 0.5 * (1.0 + $tanh(error * w_u / sr_rise)) : 0.0;
        c_node = c_in + share * c_gs;
        conductance = 0.0;
        current = share * c_gs * pad_rate;
        for (int k = 0; k < 8; k++) begin
            if (sel[k] === 1'b1) begin
                conductance += 1.0 / (r_source + r_on);
                current += source[k] / (r_source + r_on);
            end
        end
        if (park === 1'b1)
            conductance += 1.0 / r_park;
        if (conductance > 0.0) begin
            target = current / conductance;
            amux = target + (amux - target) * $exp(-STEP * conductance / c_node);
        end else begin
            amux += STEP * current / c_node;
        end

        // BUFFER
        // In a fall the output PMOS turns down, at tt and ff_hot until it is cut off, and the sink carries the
        // load. The transistors end a fall abruptly, so the falling rate is the linear first stage clipped at
        // SR_FALL, without the rounding of the tail-limited rise.
        if (driven) begin
            if (error > 0.0)
                rate = sr_rise * $tanh(error * w_u / sr_rise);
            else
                rate = w_u * error < -sr_fall ? -sr_fall : w_u * error;
            integrator += STEP * (rate - integrator * w_u / a0);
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
            stage = pad_node;
            stage_rate = 0.0;
            drv = 0.0;
        end

        // PAD
        // Rs into the tester load, exact over a step. With the buffer off only the load discharges the pad.
        if (driven) begin
            target = drv * r_load / (rs + r_load);
            tau = (c_load + c_pad) * rs * r_load / (rs + r_load);
        end else begin
            target = 0.0;
            tau = (c_load + c_pad) * r_load;
        end
        last_pad = pad_node;
        pad_node = target + (pad_node - target) * $exp(-STEP / tau);
        pad_rate = (pad_node - last_pad) / STEP;
        pad = pad_node;
    end

endmodule
