// Self-checking testbench of the test-access register inside the real-number model of the macro.
`timescale 1ns / 1ps

module sopab_tap_tb;

    // TESTER TIMING
    localparam real PERIOD = 100.0;       // 10 MHz
    localparam real HIGH = 40.0;
    localparam real LOW = 40.0;           // least tck low time
    localparam real SETUP = 10.0;         // tdi and tld to the rising edge of tck
    localparam real HOLD = 10.0;
    localparam real LONG_LOAD = 500.0;
    localparam real WAKE = 10000.0;       // from the release of pd, por or hold to a load held to the band
    localparam real VDDL = 1.2;
    localparam real TESTER_R = 50.0;
    localparam real RELEASED = 1e30;

    // CHECKS
    localparam real SETTLE = 2000.0;
    localparam real REST = 10000.0;       // the final value is read this long after the load edge
    localparam real BAND = 1e-3;
    localparam real OFFSET = 15e-3;
    localparam real PARKED_BELOW = 0.3;
    localparam real AMUX_BAND = 1e-3;     // amux against vssa once parked and settled
    localparam real FORCE_BAND = 1e-3;    // force_v against the tester's source
    localparam real OPEN = 1e29;          // force_r at or above this is an open path
    localparam real DRIVEN_DELAY = 10.0;
    localparam real PAD_DELAY = 100.0;
    localparam real STEP = 0.001;         // one unit of precision, so a change seen this late came in the same time step
    localparam real LIMIT = 50e6;
    localparam int RANDOM_RUNS = 200;

    localparam logic [8:0] PARKED = 9'h100;
    localparam int FRC = 10, HOLD_LINE = 9;

    logic tck = 0, tdi = 0, tld = 0, pd = 0;
    real vddl = VDDL, vdda = 3.3;
    real ain [8];
    real tester_v = 0.0, tester_r = RELEASED;
    real pad;
    logic driven;
    real force_v [8], force_r [8];

    logic [7:0] sel;
    logic park, frc, hold, por, clear;
    logic [10:0] outputs;    // {frc, hold, park, sel}

    // DEVICE
    sopab dut (
        .tck, .tdi, .tld, .pd, .vddl, .vdda,
        .ain0(ain[0]), .ain1(ain[1]), .ain2(ain[2]), .ain3(ain[3]),
        .ain4(ain[4]), .ain5(ain[5]), .ain6(ain[6]), .ain7(ain[7]),
        .tester_v, .tester_r, .pad, .driven,
        .force_v0(force_v[0]), .force_v1(force_v[1]), .force_v2(force_v[2]), .force_v3(force_v[3]),
        .force_v4(force_v[4]), .force_v5(force_v[5]), .force_v6(force_v[6]), .force_v7(force_v[7]),
        .force_r0(force_r[0]), .force_r1(force_r[1]), .force_r2(force_r[2]), .force_r3(force_r[3]),
        .force_r4(force_r[4]), .force_r5(force_r[5]), .force_r6(force_r[6]), .force_r7(force_r[7])
    );

    // The model steps at 1 ns instead of 0.1 ns, which keeps the run ten times shorter. On this model a 1 V channel
    // change then leaves the 1 mV band about 3 ns later, and settles to the same final value.
    defparam dut.model.STEP = 1e-9;

    // The register's outputs and the monitor's reset are read inside the wrapper, which has no port for them.
    assign sel = dut.tap.sel;
    assign park = dut.tap.park;
    assign frc = dut.tap.frc;
    assign hold = dut.tap.hold;
    assign por = dut.tap.por;
    assign clear = pd | por;
    assign outputs = {frc, hold, park, sel};

    // COUNTS
    localparam int ONE_HOT = 0, REFERENCE = 1, CLEAR = 2, POWER_DOWN = 3, DECODED = 4, GAP = 5, ORDER = 6,
                   SETTLING = 7, LEVEL = 8, DIRECTED = 9, FORCE_PORTS = 10, SAFETY = 11, HELD = 12, PARKED_INPUT = 13;
    string kinds [14] = '{"at most one switch closed", "outputs against the reference", "clear opens every switch",
                          "buffer off in power-down and hold", "outputs after a load", "break-before-make gap",
                          "order of hold and frc", "pad settled 2 us after the load edge",
                          "pad at the requested channel", "state named by a directed case",
                          "force ports against the forced channel", "frc only with hold, one switch, buffer off",
                          "pad the tester's after a load kept force", "amux on vssa after an exit or clear"};
    int tally [14] = '{0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0};
    int checks = 0, failures = 0;
    string scenario = "power-up";

    task automatic check(input int kind, input bit passed, input string name, input string what);
        checks++;
        tally[kind]++;
        if (!passed) begin
            failures++;
            $display("FAIL %s at %0.3f ns: %s", name, $realtime, what);
        end
    endtask

    // CHANNEL TABLE
    // {park, sel} for each {en, ch}, typed out rather than decoded
    function automatic logic [8:0] channel_table(input logic [3:0] choice);
        case (choice)
            4'b1000: return 9'b0_0000_0001;
            4'b1001: return 9'b0_0000_0010;
            4'b1010: return 9'b0_0000_0100;
            4'b1011: return 9'b0_0000_1000;
            4'b1100: return 9'b0_0001_0000;
            4'b1101: return 9'b0_0010_0000;
            4'b1110: return 9'b0_0100_0000;
            4'b1111: return 9'b0_1000_0000;
            default: return 9'b1_0000_0000;
        endcase
    endfunction

    // $countones of a concatenation gives wrong counts in Icarus 13, so the bench counts by hand.
    function automatic int closed_count(input logic [8:0] value);
        closed_count = 0;
        for (int i = 0; i < 9; i++)
            if (value[i] === 1'b1) closed_count++;
    endfunction

    // 0 to 7 for a channel, 8 for park, -1 for none or several
    function automatic int index(input logic [8:0] value);
        index = -1;
        if (closed_count(value) == 1)
            for (int i = 0; i < 9; i++)
                if (value[i] === 1'b1) index = i;
    endfunction

    function automatic bit near(input real a, input real b);
        return a - b < STEP / 2 && b - a < STEP / 2;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic string force_ports;
        force_ports = "";
        for (int i = 0; i < 8; i++)
            force_ports = {force_ports, $sformatf(" %0d: %0.6f V behind %g ohm;", i, force_v[i], force_r[i])};
    endfunction

    // {frc, hold, park, sel} of a settled state, channel 8 being park
    function automatic logic [10:0] state(input int channel, input bit forced);
        return {forced, forced, 9'(1) << channel};
    endfunction

    // TESTER STATE
    real rise_time = -1e9, pulse_high = HIGH;
    int clears = 0, pulses = 0, por_clears = 0;

    always @(posedge clear) clears++;
    always @(posedge por) por_clears++;

    // REFERENCE
    logic armed = 0;
    logic [4:0] bits = 0;          // the last five bits shifted
    int count = 0;                 // shifts since the last load or clear, up to 6
    logic [8:0] present = PARKED;  // {park, sel} closed now
    logic present_force = 0;
    logic [10:0] expected = 0;
    logic framed;
    logic [8:0] named, target;
    logic target_force;
    int requested;
    logic closing = 0;
    logic [8:0] prior;
    logic prior_force;
    real load_rise, load_high;
    int events = 0;                // load edges and clear changes, which end a settling window
    real released = -1e9, woken = -1e9;

    // LOAD KINDS
    localparam int OBSERVED = 0, ENTERED = 1, KEPT = 2, SLIPPED = 3, LEFT_OTHER = 4, LEFT_SAME = 5, LEFT_PARK_WORD = 6,
                   LEFT_FORCE_WORD = 7, LEFT_PARK = 8;
    string load_kinds [9] = '{"observe or park", "entering force", "force word on the forced selection",
                              "slip while forced", "exit naming another channel", "exit naming the forced channel",
                              "exit by park or en = 0", "exit by a force word naming another selection",
                              "exit from forced park"};
    int load_tally [9] = '{0, 0, 0, 0, 0, 0, 0, 0, 0};
    int load_kind;

    // The outputs are unknown until the monitor's first reset.
    initial begin
        wait (clear === 1'b1);
        #(STEP);
        armed = 1;
    end

    always @(posedge clear) begin
        count = 0;
        present = PARKED;
        present_force = 0;
        expected = 0;
        closing = 0;
        events++;
    end

    always @(negedge clear) begin
        expected = {2'b00, PARKED};
        released = $realtime;
        woken = $realtime;
        events++;
    end

    always @(posedge tck)
        if (clear === 1'b0) begin
            if (tld) begin
                framed = count == 5;
                named = framed ? channel_table(bits[3:0]) : PARKED;
                if (!present_force) begin
                    // observing: a slip parks, and force takes only what is closed now
                    target = named;
                    target_force = framed && bits[4] && named == present;
                    load_kind = target_force ? ENTERED : OBSERVED;
                end else if (!framed) begin
                    // forced: a slip keeps every output
                    target = present;
                    target_force = 1;
                    load_kind = SLIPPED;
                end else if (bits[4] && named == present) begin
                    target = present;
                    target_force = 1;
                    load_kind = KEPT;
                end else begin
                    // forced: every other word leaves force onto park
                    target = PARKED;
                    target_force = 0;
                    if (present == PARKED) load_kind = LEFT_PARK;
                    else if (bits[4]) load_kind = LEFT_FORCE_WORD;
                    else if (!bits[3]) load_kind = LEFT_PARK_WORD;
                    else if (named == present) load_kind = LEFT_SAME;
                    else load_kind = LEFT_OTHER;
                end
                load_tally[load_kind]++;
                requested = index(target);
                prior = present;
                prior_force = present_force;
                // a load that enters or leaves force opens every switch until the falling edge
                expected = {present_force & target_force, present_force | target_force,
                            present_force == target_force ? present & target : 9'b0};
                count = 0;
                closing = 1;
                load_rise = $realtime;
                load_high = pulse_high;
                events++;
                // As in the tester procedure, a load is held to the band only once the buffer has woken. A load that
                // leaves force, or comes while the buffer still wakes, has its level read once the buffer is up.
                if (!target_force && tester_r >= OPEN) begin
                    if (!prior_force && $realtime - woken >= WAKE)
                        fork check_settle(events, requested, scenario); join_none
                    else
                        fork check_woken(events, requested, scenario); join_none
                end
            end else begin
                bits = {bits[3:0], tdi};
                if (count < 6) count++;
            end
        end

    // The pad is the tester's while it drives, so connecting or releasing it ends a settling window as well.
    always @(tester_r) events++;

    always @(negedge tck)
        if (clear === 1'b0 && closing) begin
            expected = {target_force, target_force, target};
            present = target;
            present_force = target_force;
            closing = 0;
            if (prior_force && !target_force) woken = $realtime;
            fork check_load(events, prior, prior_force, target, target_force, load_rise, load_high, $realtime, scenario); join_none
            if (prior_force && target_force)
                fork check_held(events, scenario); join_none
        end

    // 0 to 7 for a forced channel, 8 for forced park
    function automatic int forced_channel;
        return expected[FRC] === 1'b1 ? index(expected[8:0]) : -1;
    endfunction

    // OUTPUT EVENTS
    real rose [11], fell [11];
    logic [10:0] previous = 'x;

    initial
        for (int i = 0; i < 11; i++) begin
            rose[i] = -1.0;
            fell[i] = -1.0;
        end

    always @(outputs) begin
        for (int i = 0; i < 11; i++) begin
            if (previous[i] === 1'b1 && outputs[i] !== 1'b1) fell[i] = $realtime;
            if (previous[i] !== 1'b1 && outputs[i] === 1'b1) rose[i] = $realtime;
        end
        previous = outputs;
        if (armed)
            check(ONE_HOT, !$isunknown(outputs) && closed_count(outputs[8:0]) <= 1, scenario,
                  $sformatf("{frc, hold, park, sel} = %b, more than one switch closed or an output unknown", outputs));
    end

    // AGAINST THE REFERENCE
    always @(tck or clear or outputs) begin
        #(STEP);
        if (armed)
            check(REFERENCE, outputs === expected, scenario,
                  $sformatf("{frc, hold, park, sel} = %b, expected %b", outputs, expected));
    end

    // The force switch closes only with the buffer down and exactly one switch behind it.
    always @(posedge frc) begin
        #(STEP);
        if (armed)
            check(SAFETY, hold === 1'b1 && closed_count(outputs[8:0]) == 1 && driven === 1'b0, scenario,
                  $sformatf("frc closed with hold = %b, {park, sel} = %b, driven = %b", hold, outputs[8:0], driven));
    end

    // FORCE PORTS
    // Only the channel that is forced now presents a finite resistance, and with the tester connected its node sees
    // the tester's voltage less the drop across the tester's own resistance, below 1 % of the difference against
    // the node's source. Both are read as the outputs switch and again once the pad has settled.
    task automatic check_force_ports;
        bit passed;
        int channel;
        passed = 1;
        channel = forced_channel();
        for (int i = 0; i < 8; i++)
            if (i != channel)
                passed &= force_r[i] >= OPEN;
            else if (tester_r < OPEN)
                passed &= force_r[i] < OPEN && magnitude(force_v[i] - tester_v) <= FORCE_BAND + 0.01 * magnitude(ain[i] - tester_v);
        check(FORCE_PORTS, passed, scenario,
              $sformatf("forced channel %0d, tester at %0.6f V behind %g ohm, force ports%s",
                        channel, tester_v, tester_r, force_ports()));
    endtask

    always @(outputs or tester_v or tester_r) begin
        #(STEP);
        if (armed) check_force_ports();
        #(PAD_DELAY - STEP);
        if (armed) check_force_ports();
    end

    // CLEAR
    always @(posedge pd or posedge por) begin
        #(STEP);
        check(CLEAR, outputs === 11'b0, scenario,
              $sformatf("pd or por left {frc, hold, park, sel} = %b instead of opening every switch", outputs));
    end

    // BUFFER OFF
    logic down;
    logic woke = 0;

    assign down = clear | hold;

    always @(posedge down) begin
        woke = 0;
        #(DRIVEN_DELAY);
        if (armed && down)
            check(POWER_DOWN, driven === 1'b0, scenario,
                  $sformatf("the buffer still drives the pad %0.0f ns after power-down or hold", DRIVEN_DELAY));
    end

    always @(posedge driven)
        if (down) woke = 1;

    always @(negedge down)
        if (armed)
            check(POWER_DOWN, !woke, scenario, "the buffer drove the pad while powered down or held");

    // LOAD
    task automatic check_load(input int serial, input logic [8:0] old, input logic old_force, input logic [8:0] chosen,
                              input logic new_force, input real rise, high, fall, input string name);
        int from = index(old), to = index(chosen);
        #(STEP);
        if (events != serial) return;
        check(DECODED, outputs === {new_force, new_force, chosen}, name,
              $sformatf("after the load {frc, hold, park, sel} = %b, the word gives %b", outputs, {new_force, new_force, chosen}));

        if (old === chosen && old_force == new_force)
            check(GAP, to >= 0 && outputs[to] === 1'b1 && fell[to] < rise && rose[to] < rise, name,
                  "a load of the selected switch opened it");
        else if (old === chosen)
            check(GAP, to >= 0 && outputs[to] === 1'b1 && near(fell[to], rise) && near(rose[to], fall), name,
                  $sformatf("switch %0d opened at %0.3f ns and closed at %0.3f ns, for a load into or out of force at %0.3f ns of %0.3f ns high",
                            to, to >= 0 ? fell[to] : -1.0, to >= 0 ? rose[to] : -1.0, rise, high));
        else
            check(GAP, from >= 0 && to >= 0 && near(fell[from], rise) && near(rose[to], fall)
                  && near(rose[to] - fell[from], high), name,
                  $sformatf("switch %0d opened at %0.3f ns and switch %0d closed at %0.3f ns, for a load edge at %0.3f ns of %0.3f ns high",
                            from, from >= 0 ? fell[from] : -1.0, to, to >= 0 ? rose[to] : -1.0, rise, high));

        // hold leads frc into force by the high time, and frc leads hold out of it
        if (!old_force && new_force)
            check(ORDER, near(rose[HOLD_LINE], rise) && near(rose[FRC], fall) && near(rose[FRC] - rose[HOLD_LINE], high), name,
                  $sformatf("entering force, hold rose at %0.3f ns and frc at %0.3f ns, for a load edge at %0.3f ns of %0.3f ns high",
                            rose[HOLD_LINE], rose[FRC], rise, high));
        else if (old_force && !new_force)
            check(ORDER, near(fell[FRC], rise) && near(fell[HOLD_LINE], fall) && near(fell[HOLD_LINE] - fell[FRC], high), name,
                  $sformatf("leaving force, frc fell at %0.3f ns and hold at %0.3f ns, for a load edge at %0.3f ns of %0.3f ns high",
                            fell[FRC], fell[HOLD_LINE], rise, high));
        else if (old_force && new_force)
            check(ORDER, rose[FRC] < rise && rose[HOLD_LINE] < rise && fell[FRC] < rose[FRC] && fell[HOLD_LINE] < rose[HOLD_LINE], name,
                  "a force load of the forced selection moved frc or hold");
    endtask

    // SETTLING
    int window = 0;
    real lowest, highest;

    always @(pad)
        if (window != 0) begin
            if (pad < lowest) lowest = pad;
            if (pad > highest) highest = pad;
        end

    task automatic check_level(input int channel, input real value, input string name);
        if (channel == 8)
            check(LEVEL, value < PARKED_BELOW, name, $sformatf("pad at %0.6f V for park", value));
        else
            check(LEVEL, channel >= 0 && magnitude(value - ain[channel]) <= OFFSET, name,
                  $sformatf("pad at %0.6f V for channel %0d", value, channel));
    endtask

    task automatic check_settle(input int serial, input int channel, input string name);
        real final_value;
        #(SETTLE);
        if (events != serial) return;
        window = serial;
        lowest = pad;
        highest = pad;
        #(REST - SETTLE);
        if (window == serial) window = 0;
        if (events != serial) return;
        final_value = pad;
        check(SETTLING, highest - final_value <= BAND && final_value - lowest <= BAND, name,
              $sformatf("pad between %0.6f and %0.6f V from 2 us after the load edge, final value %0.6f V",
                        lowest, highest, final_value));
        check_level(channel, final_value, name);
    endtask

    // amux is read inside the model, which has no port for it.
    task automatic check_parked_input(input string name, input string what);
        check(PARKED_INPUT, magnitude(dut.model.amux) <= AMUX_BAND, name,
              $sformatf("amux at %0.6f V %s, expected vssa", dut.model.amux, what));
    endtask

    // Leaving force is a wake-up of the buffer, so the level is read only once it has had WAKE.
    task automatic check_woken(input int serial, input int channel, input string name);
        #(WAKE + REST);
        if (events != serial) return;
        if (tester_r < OPEN) return;
        check(POWER_DOWN, driven === 1'b1, name, "the buffer does not drive the pad after leaving force");
        check_level(channel, pad, name);
        if (channel == 8) check_parked_input(name, "after leaving force");
    endtask

    // A load that keeps force, a slip among them, leaves the buffer off, the pad at the tester's source and the
    // force ports on the forced channel. Its outputs do not move, so the force ports are read here as well.
    task automatic check_held(input int serial, input string name);
        #(PAD_DELAY);
        if (events != serial) return;
        check_force_ports();
        check(HELD, frc === 1'b1 && driven === 1'b0 && (tester_r >= OPEN || magnitude(pad - tester_v) <= FORCE_BAND), name,
              $sformatf("after a load that keeps force, frc = %b, driven = %b, pad at %0.6f V, tester at %0.6f V behind %g ohm",
                        frc, driven, pad, tester_v, tester_r));
    endtask

    // TESTER

    // Leaves tck high on the next rising edge; tdi and tld change lead before it, at least HOLD after the last one.
    task automatic cycle(input logic data, load, input real period = PERIOD, high = HIGH, lead = SETUP);
        real next, earliest;
        if (tck) begin
            next = rise_time + (period > pulse_high + LOW ? period : pulse_high + LOW);
            earliest = rise_time + HOLD;
        end else begin
            next = $realtime + period;
            earliest = $realtime;
        end
        if (next - lead < earliest) lead = next - earliest;
        if (lead < SETUP) lead = SETUP;
        fork
            if (tck) begin
                #(rise_time + pulse_high - $realtime);
                tck = 0;
            end
            begin
                #(next - lead - $realtime);
                tdi = data;
                tld = load;
            end
        join
        #(next - $realtime);
        rise_time = next;
        pulse_high = high;
        tck = 1;
    endtask

    task automatic stop;
        if (tck) begin
            #(rise_time + pulse_high - $realtime);
            tck = 0;
        end
    endtask

    // the low LENGTH bits of BITS, MSB first, then HOLDS load edges
    task automatic send(input logic [7:0] bits, input int length = 5, input real load = HIGH, input int holds = 1,
                        input real period = PERIOD, high = HIGH, lead = SETUP);
        for (int i = length - 1; i >= 0; i--) cycle(bits[i], 1'b0, period, high, lead);
        for (int i = 0; i < holds; i++) cycle(tdi, 1'b1, period, load, lead);
    endtask

    task automatic quiet;
        wait (pulses == 0 && clear === 1'b0);
    endtask

    // A directed case names the state it must leave, unless a clear came in between.
    function automatic int mark;
        return clear === 1'b0 && pulses == 0 ? clears : -1;
    endfunction

    task automatic settled(input int channel, input bit forced, input int clears_before, input string what);
        stop;
        #(STEP);
        if (clears == clears_before && clear === 1'b0)
            check(DIRECTED, outputs === state(channel, forced), scenario,
                  $sformatf("{frc, hold, park, sel} = %b after %s, expected %b", outputs, what, state(channel, forced)));
    endtask

    task automatic load_bits(input logic [7:0] bits, input int length, input int channel, input bit forced,
                             input real load = HIGH, input int holds = 1, input real rest = REST + 500.0);
        int start = mark();
        send(bits, length, load, holds);
        settled(channel, forced, start, $sformatf("%0d bits %b with %0d load edges", length, bits[4:0], holds));
        #(rest);
    endtask

    // WORDS
    function automatic logic [7:0] word(input bit force_bit, enable, input int code);
        return {3'b000, force_bit, enable, 3'(code)};
    endfunction

    task automatic observe(input int channel, input int expect_channel = -1, input real load = HIGH,
                           input real rest = REST + 500.0);
        load_bits({3'b000, 2'b01, 3'(channel)}, 5, expect_channel < 0 ? channel : expect_channel, 0, load, 1, rest);
    endtask

    task automatic observe_park(input int code = 0, input int expect_channel = 8, input real load = HIGH,
                                input real rest = REST + 500.0);
        load_bits({3'b000, 2'b00, 3'(code)}, 5, expect_channel, 0, load, 1, rest);
    endtask

    // As in the tester procedure, the tester sets its source to the reading and connects before the force word.
    task automatic connect;
        tester_v = pad;
        tester_r = TESTER_R;
    endtask

    task automatic release_tester;
        tester_r = RELEASED;
    endtask

    task automatic force_channel(input int channel, input int expect_channel = -1, input bit expect_force = 1,
                                 input real load = HIGH, input real rest = 2000.0);
        load_bits({3'b000, 2'b11, 3'(channel)}, 5, expect_channel < 0 ? channel : expect_channel, expect_force, load, 1,
                  rest);
    endtask

    task automatic force_park(input int code = 0, input int expect_channel = 8, input bit expect_force = 1,
                              input real load = HIGH, input real rest = 2000.0);
        load_bits({3'b000, 2'b10, 3'(code)}, 5, expect_channel, expect_force, load, 1, rest);
    endtask

    // Every word that leaves force parks, and the buffer wakes on park. Once it is up, CHANNEL is loaded and must
    // settle like any other change.
    task automatic leave(input logic [7:0] bits, input int channel, input real load = HIGH, input int holds = 1);
        release_tester;
        load_bits(bits, 5, 8, 0, load, holds, WAKE + REST + 500.0);
        observe(channel, channel, load);
    endtask

    // The tester lets go of the pad as it clears the part.
    task automatic pulse(input bit use_por, input real delay, width);
        pulses++;
        fork
            begin
                #(delay);
                tester_r = RELEASED;
                if (use_por) vddl = 0.0; else pd = 1;
                #(width);
                if (use_por) vddl = VDDL; else pd = 0;
                wait (clear === 1'b0);
                pulses--;
            end
        join_none
    endtask

    // A clear while forced opens every switch, and once pd or vddl is back the buffer wakes on park.
    task automatic clear_forced(input bit use_por);
        int start = clears;
        pulse(use_por, 500.0, 1000.5);
        quiet;
        #(STEP);
        check(DIRECTED, clears == start + 1 && outputs === state(8, 0), scenario,
              $sformatf("{frc, hold, park, sel} = %b after %0d clears, expected %b after one",
                        outputs, clears - start, state(8, 0)));
        #(WAKE + REST);
        check(POWER_DOWN, driven === 1'b1, scenario, "the buffer does not drive the pad after the clear");
        check_level(8, pad, scenario);
        check_parked_input(scenario, "after the clear");
    endtask

    // RANDOM SEQUENCES
    int seed = 7411;

    function automatic int pick(input int low, high);
        return low + {$random(seed)} % (high - low + 1);
    endfunction

    task automatic random_run;
        logic [7:0] bits;
        real period, high, lead, load;
        int length, holds, pause, now_closed;
        bit forcing;    // the force word of what is closed now

        // Force words mostly name what is closed now, so that force lands often.
        now_closed = index(present);
        forcing = 0;
        case (pick(0, 5))
            0, 1: begin
                bits = {3'b000, 1'b1, now_closed == 8 ? 1'b0 : 1'b1, 3'(now_closed == 8 ? pick(0, 7) : now_closed)};
                forcing = 1;
            end
            2, 3: bits = {3'b000, 1'b0, pick(0, 4) != 0, 3'(pick(0, 7))};
            default: bits = 8'(pick(0, 255));
        endcase
        length = pick(0, present_force ? 3 : 7) == 0 ? pick(3, 7) : 5;
        period = pick(100, 400);
        high = pick(40, period - 40);
        lead = pick(10, period - 10);
        case (pick(0, 3))
            0: load = HIGH;
            1: load = LONG_LOAD;
            default: load = pick(40, 500);
        endcase
        holds = pick(0, 7) == 0 ? pick(2, 4) : 1;
        pause = pick(0, 9) == 0 ? pick(0, length - 1) : -1;


        // While a node is forced the tester holds the pad in half the runs. It lets go before a word of five bits
        // that is not the force word, as the procedure has it before an exit, and holds on through any other word.
        if (!present_force) release_tester;
        else if (tester_r >= OPEN && pick(0, 1) == 0) connect;

        // Releases fall on half nanoseconds and every edge of tck on whole ones, so none coincide.
        if (pick(0, 5) == 0) pulse(pick(0, 1), pick(0, 7 * period), pick(20, 2000) + 0.5);

        for (int i = length - 1; i >= 0; i--) begin
            cycle(bits[i], 1'b0, period, high, lead);
            if (i == pause) begin
                stop;
                #(pick(100, 5000));
            end
        end
        if (length == 5 && !forcing) release_tester;
        for (int i = 0; i < holds; i++) cycle(pick(0, 1), 1'b1, period, load, lead);

        case (pick(0, 9))
            0, 1, 2: ;
            3, 4, 5, 6: begin
                stop;
                quiet;
                #(pick(1, 3000));
            end
            default: begin
                stop;
                quiet;
                #(REST + pick(1, 2000));
            end
        endcase
    endtask

    // SEQUENCE
    real offsets [5] = '{-5.0, 0.0, 20.0, 40.0, 45.0};
    string signals [2] = '{"pd", "por"};
    string names [5] = '{"before", "at the rising edge of", "during", "at the falling edge of", "after"};
    string loads [3] = '{"observe", "entering force", "leaving force"};

    initial begin
        ain = '{0.30, 1.30, 0.55, 1.55, 0.80, 1.60, 1.05, 0.40};

        // The register starts unknown, then vddl drops and ramps up again with pd held. A clear that is already
        // asserted at time zero would reach no flop in simulation.
        #5;
        pd = 1;
        vddl = 0.0;
        #1000;
        for (int i = 1; i <= 100; i++) #10 vddl = VDDL * i / 100.0;
        #1000 pd = 0;
        #(WAKE);

        scenario = "every channel";
        for (int channel = 0; channel < 8; channel++) begin
            observe(channel);
            observe_park(channel);
        end

        scenario = "force every channel";
        for (int channel = 0; channel < 8; channel++) begin
            int next;
            next = channel % 2 ? (channel + 3) % 8 : channel;
            observe(channel);
            connect;
            force_channel(channel);
            force_channel(channel);
            leave(word(0, 1, next), next);
        end

        // EXITS
        scenario = "exit naming another channel";
        observe(2);
        connect;
        force_channel(2);
        leave(word(0, 1, 5), 5);
        scenario = "exit naming the forced channel";
        connect;
        force_channel(5);
        leave(word(0, 1, 5), 5);
        scenario = "exit by a park word";
        observe(1);
        connect;
        force_channel(1);
        leave(word(0, 0, 0), 1);
        scenario = "exit by en = 0 with the forced channel's code";
        connect;
        force_channel(1);
        leave(word(0, 0, 1), 6);
        scenario = "exit by a force word naming another channel";
        connect;
        force_channel(6);
        leave(word(1, 1, 0), 0);
        scenario = "exit by a force word naming park";
        connect;
        force_channel(0);
        leave(word(1, 0, 0), 3);
        scenario = "exit word held over two edges";
        connect;
        force_channel(3);
        leave(word(0, 1, 3), 3, HIGH, 2);

        scenario = "force on park";
        observe_park(3);
        connect;
        force_park(5);
        force_park(0);
        leave(word(0, 1, 2), 2);
        connect;
        force_park(2, 8, 0);
        force_park(7);
        leave(word(1, 1, 4), 4);
        observe_park(1);
        connect;
        force_park(1);
        leave(word(0, 0, 6), 7);

        scenario = "force only on the present selection";
        observe(2);
        connect;
        force_channel(5, 5, 0, HIGH, REST + 500.0);
        connect;
        force_channel(5);
        release_tester;
        force_park(1, 8, 0, HIGH, WAKE + REST + 500.0);
        connect;
        force_channel(6, 6, 0, HIGH, REST + 500.0);
        connect;
        force_channel(6);
        leave(word(0, 0, 6), 3);

        // SLIPS WHILE FORCED
        // The tester still holds the pad, so each of these keeps every output and the node stays forced.
        scenario = "force word held over two edges on entry";
        observe(4);
        connect;
        load_bits(word(1, 1, 4), 5, 4, 1, HIGH, 2);
        scenario = "tld held over two edges while forced";
        load_bits(word(1, 1, 4), 5, 4, 1, HIGH, 2);
        scenario = "tld held over three edges while forced";
        load_bits(word(1, 1, 4), 5, 4, 1, LONG_LOAD, 3);
        scenario = "short word while forced";
        load_bits(8'b1010, 4, 4, 1);
        scenario = "long word while forced";
        load_bits(8'b00_1011, 6, 4, 1);
        scenario = "load without a shift while forced";
        load_bits(8'b0, 0, 4, 1);
        scenario = "exit after slips while forced";
        leave(word(0, 1, 4), 4);

        scenario = "short word while forced on park";
        observe_park(0);
        connect;
        force_park(0);
        load_bits(8'b1001, 4, 8, 1);
        scenario = "long word while forced on park";
        load_bits(8'b10_1000, 6, 8, 1);
        leave(word(0, 1, 1), 1);

        // CLEARS WHILE FORCED
        scenario = "pd while forced";
        observe(7);
        connect;
        force_channel(7);
        clear_forced(0);
        observe(7);
        scenario = "por while forced";
        connect;
        force_channel(7);
        clear_forced(1);
        observe(2);
        scenario = "pd while forced on park";
        observe_park(0);
        connect;
        force_park(0);
        clear_forced(0);
        observe(6);

        // A word of four bits, as before force mode, and every other length parks.
        scenario = "five-shift rule";
        observe(1);
        load_bits(8'b1001, 4, 8, 0);
        observe(3);
        load_bits(8'b01011, 6, 8, 0);
        observe(7);
        load_bits(8'b111, 3, 8, 0);
        load_bits(8'b1_1100, 5, 4, 0);
        observe(5);
        load_bits(8'b0, 0, 8, 0);

        scenario = "tld held over 2 edges";
        observe(4);
        load_bits(8'b01010, 5, 8, 0, HIGH, 2);
        scenario = "tld held over 3 edges";
        observe(6);
        load_bits(8'b01110, 5, 8, 0, LONG_LOAD, 3);
        scenario = "tld held over 6 edges";
        load_bits(8'b01000, 5, 8, 0, HIGH, 6);

        scenario = "tck stopped within a shift";
        cycle(1'b0, 1'b0);
        cycle(1'b1, 1'b0);
        stop;
        #5000;
        cycle(1'b1, 1'b0);
        cycle(1'b0, 1'b0);
        cycle(1'b1, 1'b0);
        cycle(1'b0, 1'b1);
        settled(5, 0, clears, "a word split by a pause");
        #(REST + 500.0);

        for (int width = 0; width < 4; width++) begin
            real load;
            load = width == 0 ? HIGH : width == 1 ? 120.0 : width == 2 ? 300.0 : LONG_LOAD;
            scenario = $sformatf("load pulse %0.0f ns", load);
            observe(0, 0, load);
            observe(1, 1, load);
            connect;
            force_channel(1, 1, 1, load);
            leave(word(0, 1, 4), 4, load);
            connect;
            force_channel(4, 4, 1, load);
            leave(word(0, 1, 4), 4, load);
            observe_park(0, 8, load);
            connect;
            force_park(0, 8, 1, load);
            leave(word(0, 1, 7), 7, load);
        end

        scenario = "back-to-back loads";
        observe(2);
        send(8'b01100);
        send(8'b11100);
        send(8'b11100);
        send(8'b01011);
        send(8'b11011);
        send(8'b00000);
        send(8'b10000, 5, LONG_LOAD);
        send(8'b11111);
        send(8'b01111);
        load_bits(8'b01101, 5, 5, 0, HIGH, 1, WAKE + REST + 500.0);

        scenario = "tck stopped after a load";
        observe(3, 3, HIGH, 50000.0);

        // PD AND POR AT EVERY POINT
        // From idle the rising edges of a word fall at whole multiples of PERIOD after its start. The pulse starts
        // before, at, during and after each edge, the load's too; no release lands on an edge.
        for (int signal = 0; signal < 2; signal++)
            for (int width = 0; width < 2; width++)
                for (int number = 1; number <= 6; number++)
                    for (int point = 0; point < 5; point++) begin
                        real length;
                        int serial, kind, from, to, after;
                        length = width ? 250.0 : 25.0;
                        serial = ((signal * 2 + width) * 6 + number) * 5 + point;
                        kind = serial % 3;
                        from = serial % 8;
                        to = kind == 1 ? from : serial % 4 == 0 ? 8 : (serial + 3) % 8;
                        after = (serial + 5) % 8;
                        scenario = $sformatf("%s %s edge %0d, %0.0f ns, %s", signals[signal], names[point], number,
                                             length, loads[kind]);
                        observe(from, from, HIGH, 200.0);
                        if (kind == 2) force_channel(from, from, 1, HIGH, 200.0);
                        pulse(signal, number * PERIOD + offsets[point], length);
                        if (kind == 1) send({3'b000, 2'b11, 3'(to)});
                        else send({3'b000, 1'b0, to != 8, 3'(to)});
                        stop;
                        quiet;
                        #100;
                        if (width && point == 4 || kind == 2) #(WAKE);
                        observe(after, after, HIGH, width && point == 4 || kind == 2 ? REST + 500.0 : 200.0);
                    end

        scenario = "por within pd";
        observe(4, 4, HIGH, 200.0);
        pulse(0, 150.0, 400.0);
        pulse(1, 250.0, 100.0);
        send(8'b01101);
        stop;
        quiet;
        #(WAKE);
        observe(4);

        scenario = "pd within por";
        connect;
        force_channel(4, 4, 1, HIGH, 200.0);
        pulse(1, 150.0, 400.0);
        pulse(0, 250.0, 330.5);
        send(8'b11100);
        stop;
        quiet;
        release_tester;
        #(WAKE);
        observe(1);

        for (int n = 0; n < RANDOM_RUNS; n++) begin
            scenario = $sformatf("random run %0d", n);
            random_run;
        end
        stop;
        quiet;
        release_tester;
        #(WAKE + REST + 500.0);

        foreach (kinds[i]) $display("%-45s %6d", kinds[i], tally[i]);
        $display("loads by kind:");
        foreach (load_kinds[i]) $display("  %-47s %5d", load_kinds[i], load_tally[i]);
        $display("clears by pd or por: %0d, of which por: %0d", clears, por_clears);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(LIMIT);
        $fatal(1, "the logic bench did not finish within %0.0f ns", LIMIT);
    end

endmodule
