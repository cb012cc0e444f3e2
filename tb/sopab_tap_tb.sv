// Self-checking testbench of the test-access register with the mux and buffer model on its outputs.
`timescale 1ns / 1ps

module sopab_tap_tb;

    // TESTER TIMING
    localparam real PERIOD = 100.0;       // 10 MHz
    localparam real HIGH = 40.0;
    localparam real LOW = 40.0;           // least tck low time
    localparam real SETUP = 10.0;         // tdi and tld to the rising edge of tck
    localparam real HOLD = 10.0;
    localparam real LONG_LOAD = 500.0;
    localparam real WAKE = 10000.0;       // from the release of pd to the load

    // CHECKS
    localparam real SETTLE = 2000.0;
    localparam real REST = 10000.0;       // the final value is read this long after the load edge
    localparam real BAND = 1e-3;
    localparam real OFFSET = 15e-3;
    localparam real PARKED_BELOW = 0.3;
    localparam real DRIVEN_DELAY = 10.0;
    localparam real STEP = 0.001;         // one unit of precision, so a change seen this late came in the same time step
    localparam real LIMIT = 50e6;
    localparam int RANDOM_SELECTIONS = 300;

    localparam logic [8:0] PARKED = 9'h100;

    logic tck = 0, tdi = 0, tld = 0, pd = 0, por = 0;
    logic [7:0] sel;
    logic park, clear, driven;
    logic [8:0] outputs;
    real ain [8];
    real vdda = 3.3;
    real pad;

    assign clear = pd | por;
    assign outputs = {park, sel};

    // DEVICES
    sopab_tap dut (.tck, .tdi, .tld, .pd, .por, .sel, .park);

    // The monitor holds the buffer in power-down whenever it asserts por, so the model sees either one.
    sopab_model model (
        .ain0(ain[0]), .ain1(ain[1]), .ain2(ain[2]), .ain3(ain[3]),
        .ain4(ain[4]), .ain5(ain[5]), .ain6(ain[6]), .ain7(ain[7]),
        .vdda, .sel, .park, .pd(clear), .pad, .driven
    );

    // COUNTS
    localparam int ONE_HOT = 0, REFERENCE = 1, CLEAR = 2, POWER_DOWN = 3, DECODED = 4, GAP = 5, SETTLING = 6,
                   LEVEL = 7, SELECTION = 8;
    string kinds [9] = '{"at most one switch closed", "outputs against the reference", "clear opens every switch",
                         "buffer off in power-down", "decoded switch after a load", "break-before-make gap",
                         "pad settled 2 us after the load edge", "pad level of the closed switch",
                         "switch of an uninterrupted selection"};
    int tally [9] = '{0, 0, 0, 0, 0, 0, 0, 0, 0};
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

    function automatic logic [8:0] decode(input logic [3:0] word);
        return word[3] ? 9'(1) << word[2:0] : PARKED;
    endfunction

    function automatic int index(input logic [8:0] value);
        index = -1;
        for (int i = 0; i < 9; i++)
            if (value[i] === 1'b1) index = i;
    endfunction

    // $countones of a concatenation gives wrong counts in Icarus 13, so the bench counts by hand.
    function automatic int closed_count(input logic [8:0] value);
        closed_count = 0;
        for (int i = 0; i < 9; i++)
            if (value[i] === 1'b1) closed_count++;
    endfunction

    function automatic bit near(input real a, input real b);
        return a - b < STEP / 2 && b - a < STEP / 2;
    endfunction

    // TESTER STATE
    real rise_time = -1e9, pulse_high = HIGH;
    int clears = 0, pulses = 0;

    always @(posedge clear) clears++;

    // REFERENCE
    logic armed = 0;           // set by the first clear
    logic [3:0] word;          // the last four bits shifted since the last clear
    logic [8:0] expected;      // {park, sel}
    logic [8:0] target;
    logic closing = 0;
    logic [8:0] prior;
    real load_rise, load_high;
    int events = 0;            // load edges and clear changes, which end a settling window
    real released = -1e9;

    // The outputs pass through unknown values in the time step of the first clear.
    initial begin
        @(posedge clear);
        #(STEP);
        armed = 1;
    end

    always @(posedge clear) begin
        word = 0;
        expected = 0;
        closing = 0;
        events++;
    end

    always @(negedge clear) begin
        expected = PARKED;
        released = $realtime;
        events++;
    end

    always @(posedge tck)
        if (clear === 1'b0) begin
            if (tld) begin
                prior = expected;
                target = decode(word);
                expected = expected & target;
                closing = 1;
                load_rise = $realtime;
                load_high = pulse_high;
                events++;
                // As in the tester procedure, only a load at least WAKE after the release of pd is held to the band.
                if ($realtime - released >= WAKE) fork check_settle(events, scenario); join_none
            end else begin
                word = {word[2:0], tdi};
            end
        end

    always @(negedge tck)
        if (clear === 1'b0 && closing) begin
            expected = target;
            closing = 0;
            fork check_load(prior, target, load_rise, load_high, $realtime, scenario); join_none
        end

    // SWITCH EVENTS
    real opened [9], closed [9];
    logic [8:0] previous = 'x;

    initial
        for (int i = 0; i < 9; i++) begin
            opened[i] = -1.0;
            closed[i] = -1.0;
        end

    always @(outputs) begin
        for (int i = 0; i < 9; i++) begin
            if (previous[i] === 1'b1 && outputs[i] !== 1'b1) opened[i] = $realtime;
            if (previous[i] !== 1'b1 && outputs[i] === 1'b1) closed[i] = $realtime;
        end
        previous = outputs;
        if (armed)
            check(ONE_HOT, !$isunknown(outputs) && closed_count(outputs) <= 1, scenario,
                  $sformatf("switch enables {park, sel} = %b, more than one closed or unknown", outputs));
    end

    // AGAINST THE REFERENCE
    always @(tck or clear or outputs) begin
        #(STEP);
        if (armed)
            check(REFERENCE, outputs === expected, scenario,
                  $sformatf("switch enables {park, sel} = %b, expected %b", outputs, expected));
    end

    // CLEAR
    always @(posedge pd or posedge por) begin
        #(STEP);
        check(CLEAR, outputs === 9'b0, scenario, $sformatf("pd or por left {park, sel} = %b instead of opening every switch", outputs));
    end

    logic woke = 0;

    always @(posedge clear) begin
        woke = 0;
        #(DRIVEN_DELAY);
        if (clear)
            check(POWER_DOWN, driven === 1'b0, scenario,
                  $sformatf("the buffer still drives the pad %0.0f ns after power-down", DRIVEN_DELAY));
    end

    always @(posedge driven)
        if (clear) woke = 1;

    always @(negedge clear)
        check(POWER_DOWN, !woke, scenario, "the buffer drove the pad while powered down");

    // LOAD
    task automatic check_load(input logic [8:0] old, chosen, input real rise, high, fall, input string name);
        int from = index(old), to = index(chosen);
        #(STEP);
        check(DECODED, outputs === chosen, name, $sformatf("after the load {park, sel} = %b, the shifted word gives %b", outputs, chosen));
        if (old === chosen)
            check(GAP, outputs[to] === 1'b1 && opened[to] < rise && closed[to] < rise, name,
                  "a load of the selected switch opened it");
        else
            check(GAP, from >= 0 && to >= 0 && near(opened[from], rise) && near(closed[to], fall)
                  && near(closed[to] - opened[from], high), name,
                  $sformatf("switch %0d opened at %0.3f ns and switch %0d closed at %0.3f ns, for a load edge at %0.3f ns of %0.3f ns high",
                            from, from >= 0 ? opened[from] : -1.0, to, to >= 0 ? closed[to] : -1.0, rise, high));
    endtask

    // SETTLING
    int window = 0;
    real lowest, highest;

    always @(pad)
        if (window != 0) begin
            if (pad < lowest) lowest = pad;
            if (pad > highest) highest = pad;
        end

    task automatic check_settle(input int serial, input string name);
        real final_value;
        int channel;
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
        channel = index(outputs);
        if (channel == 8)
            check(LEVEL, final_value < PARKED_BELOW, name, $sformatf("parked pad at %0.6f V", final_value));
        else
            check(LEVEL, channel >= 0 && final_value - ain[channel] <= OFFSET && ain[channel] - final_value <= OFFSET, name,
                  $sformatf("pad at %0.6f V with switch %0d closed", final_value, channel));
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

    task automatic select(input logic [3:0] word, input real load = HIGH, input int holds = 1,
                          input real period = PERIOD, high = HIGH, lead = SETUP);
        for (int i = 3; i >= 0; i--) cycle(word[i], 1'b0, period, high, lead);
        for (int i = 0; i < holds; i++) cycle(tdi, 1'b1, period, load, lead);
    endtask

    task automatic quiet;
        wait (pulses == 0 && clear === 1'b0);
    endtask

    // A selection that no clear touched must leave its own decoded switch closed.
    function automatic int mark;
        return clear === 1'b0 && pulses == 0 ? clears : -1;
    endfunction

    task automatic selected(input logic [3:0] word, input int clears_before);
        stop;
        #(STEP);
        if (clears == clears_before && clear === 1'b0)
            check(SELECTION, outputs === decode(word), scenario,
                  $sformatf("{park, sel} = %b after selecting en = %b, ch = %0d", outputs, word[3], word[2:0]));
    endtask

    task automatic choose(input logic [3:0] word, input real load = HIGH, input int holds = 1, input real rest = REST + 500.0);
        int start = mark();
        select(word, load, holds);
        selected(word, start);
        #(rest);
    endtask

    task automatic pulse(input bit use_por, input real delay, width);
        pulses++;
        fork
            begin
                #(delay);
                if (use_por) por = 1; else pd = 1;
                #(width);
                if (use_por) por = 0; else pd = 0;
                pulses--;
            end
        join_none
    endtask

    // RANDOM SEQUENCES
    int seed = 7411;

    function automatic int pick(input int low, high);
        return low + {$random(seed)} % (high - low + 1);
    endfunction

    task automatic random_selection;
        logic [3:0] word;
        real period, high, lead, load;
        int holds, pause, start;
        word = {pick(0, 3) != 0, 3'(pick(0, 7))};
        period = pick(100, 400);
        high = pick(40, period - 40);
        lead = pick(10, period - 10);
        case (pick(0, 3))
            0: load = HIGH;
            1: load = LONG_LOAD;
            default: load = pick(40, 500);
        endcase
        holds = pick(0, 7) == 0 ? pick(2, 4) : 1;
        pause = pick(0, 9) == 0 ? pick(0, 3) : -1;
        start = mark();

        // Releases fall on half nanoseconds and every edge of tck on whole ones, so none coincide.
        if (pick(0, 5) == 0) pulse(pick(0, 1), pick(0, 6 * period), pick(20, 2000) + 0.5);

        for (int i = 3; i >= 0; i--) begin
            cycle(word[i], 1'b0, period, high, lead);
            if (i == pause) begin
                stop;
                #(pick(100, 5000));
            end
        end
        for (int i = 0; i < holds; i++) cycle(pick(0, 1), 1'b1, period, load, lead);

        case (pick(0, 9))
            0, 1, 2: ;
            3, 4, 5, 6: begin
                selected(word, start);
                quiet;
                #(pick(1, 3000));
            end
            default: begin
                selected(word, start);
                quiet;
                #(REST + pick(1, 2000));
            end
        endcase
    endtask

    // SEQUENCE
    real offsets [5] = '{-5.0, 0.0, 20.0, 40.0, 45.0};
    string signals [2] = '{"pd", "por"};
    string names [5] = '{"before", "at the rising edge of", "during", "at the falling edge of", "after"};

    initial begin
        ain = '{0.30, 1.30, 0.55, 1.55, 0.80, 1.60, 1.05, 0.40};

        // power-up with pd held, por from the monitor
        #5;
        pd = 1;
        por = 1;
        #100 por = 0;
        #900 pd = 0;
        #(WAKE);

        scenario = "every channel";
        for (int channel = 0; channel < 8; channel++) begin
            choose({1'b1, 3'(channel)});
            choose({1'b0, 3'(channel)});
        end

        for (int longest = 0; longest < 2; longest++) begin
            real load;
            load = longest ? LONG_LOAD : HIGH;
            scenario = $sformatf("load pulse %0.0f ns", load);
            choose(4'b1000, load);
            choose(4'b1001, load);
            choose(4'b1000, load);
            choose(4'b1010, load);
            choose(4'b1011, load);
            choose(4'b1010, load);
            choose(4'b0101, load);
            choose(4'b1111, load);
        end

        scenario = "back-to-back loads";
        select(4'b1100);
        select(4'b1011);
        select(4'b0011);
        select(4'b1110, LONG_LOAD);
        select(4'b1001);
        choose(4'b1101);

        scenario = "tld held over 2 edges";
        choose(4'b1010, HIGH, 2);
        scenario = "tld held over 3 edges";
        choose(4'b1110, LONG_LOAD, 3);
        scenario = "tld held over 6 edges";
        choose(4'b1000, HIGH, 6);

        scenario = "tck stopped after a load";
        choose(4'b1011, HIGH, 1, 50000.0);

        scenario = "tck stopped within a shift";
        cycle(1'b1, 1'b0);
        cycle(1'b1, 1'b0);
        stop;
        #5000;
        cycle(1'b0, 1'b0);
        cycle(1'b1, 1'b0);
        cycle(1'b0, 1'b1);
        selected(4'b1101, clears);
        #(REST + 500.0);

        // PD AND POR AT EVERY POINT
        // From idle the rising edges of a selection fall at whole multiples of PERIOD after its start. The pulse starts
        // before, at, during and after each edge; no release lands on a rising edge.
        for (int signal = 0; signal < 2; signal++)
            for (int width = 0; width < 2; width++)
                for (int number = 1; number <= 5; number++)
                    for (int point = 0; point < 5; point++) begin
                        real length;
                        int serial;
                        logic [3:0] from, to, after;
                        length = width ? 250.0 : 25.0;
                        serial = ((signal * 2 + width) * 5 + number) * 5 + point;
                        from = {1'b1, 3'(serial % 8)};
                        to = {serial % 4 != 0, 3'((serial + 3) % 8)};
                        after = {1'b1, 3'((serial + 5) % 8)};
                        scenario = $sformatf("%s %s edge %0d, %0.0f ns", signals[signal], names[point], number, length);
                        choose(from, HIGH, 1, 200.0);
                        pulse(signal, number * PERIOD + offsets[point], length);
                        select(to);
                        stop;
                        quiet;
                        #100;
                        if (width && point == 4) #(WAKE);
                        choose(after, HIGH, 1, width && point == 4 ? REST + 500.0 : 200.0);
                    end

        scenario = "por within pd";
        choose(4'b1100, HIGH, 1, 200.0);
        pulse(0, 150.0, 400.0);
        pulse(1, 250.0, 100.0);
        select(4'b1101);
        stop;
        quiet;
        #(WAKE);
        choose(4'b1100);

        scenario = "pd within por";
        pulse(1, 150.0, 400.0);
        pulse(0, 250.0, 350.0);
        select(4'b1010);
        stop;
        quiet;
        #(WAKE);
        choose(4'b1001);

        for (int n = 0; n < RANDOM_SELECTIONS; n++) begin
            scenario = $sformatf("random selection %0d", n);
            random_selection;
        end
        stop;
        quiet;
        #(REST + 500.0);

        foreach (kinds[i]) $display("%-40s %6d", kinds[i], tally[i]);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(LIMIT);
        $fatal(1, "the logic bench did not finish within %0.0f ns", LIMIT);
    end

endmodule
