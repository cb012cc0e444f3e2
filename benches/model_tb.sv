// Model bench: the macro's real-number wrapper driven by a tester event file.
`timescale 1ns / 1ps

module model_tb;

    logic tck = 1'b0;
    logic tdi = 1'b0;
    logic tld = 1'b0;
    logic pd = 1'b1;
    real  ain [0:7];
    real  vdda, vddl = 1.2;
    real  tester_v = 0.0, tester_r = 1e30;
    real  pad;
    logic driven;
    real  force_v [0:7];
    real  force_r [0:7];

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

    // SETTINGS
    // +events=FILE       lines TIME_NS NAME VALUE, sorted by time, for tck tdi tld pd (a negative level is x),
    //                    ain0 to ain7, vddl, tester_v and tester_r
    // +trace=FILE        pad voltage, driven and the node of channel +node (0 unless given) every +every_ns
    //                    (1 unless given) from +from_ns to +stop_ns
    // +vdda=VOLTS        supply, with +ripple_hz and +ripple_v for a sine on it
    string events_path, trace_path;
    real supply, ripple_hz = 0.0, ripple_v = 0.0, from_ns = 0.0, every_ns = 1.0, stop_ns;
    integer trace, node = 0;

    initial begin
        if (!$value$plusargs("events=%s", events_path) || !$value$plusargs("trace=%s", trace_path)
                || !$value$plusargs("vdda=%f", supply) || !$value$plusargs("stop_ns=%f", stop_ns))
            $fatal(1, "model_tb: +events, +trace, +vdda and +stop_ns are required");
        void'($value$plusargs("from_ns=%f", from_ns));
        void'($value$plusargs("ripple_hz=%f", ripple_hz));
        void'($value$plusargs("ripple_v=%f", ripple_v));
        void'($value$plusargs("node=%d", node));
        void'($value$plusargs("every_ns=%f", every_ns));
        for (int k = 0; k < 8; k++)
            ain[k] = 0.0;
        vdda = supply;
        trace = $fopen(trace_path, "w");
        if (trace == 0)
            $fatal(1, "model_tb: cannot write %0s", trace_path);
    end

    // TESTER EVENTS
    function automatic logic level(input real value);
        return value < 0.0 ? 1'bx : value > 0.5;
    endfunction

    initial begin : play
        integer file, count, channel;
        real time_ns, value;
        reg [8*8-1:0] name;
        #0;
        file = $fopen(events_path, "r");
        if (file == 0)
            $fatal(1, "model_tb: cannot open %0s", events_path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%f %s %f\n", time_ns, name, value);
            if (count == -1)
                break;
            if (count != 3 || time_ns < $realtime)
                $fatal(1, "model_tb: %0s holds a line that is not TIME_NS NAME VALUE in time order", events_path);
            #(time_ns - $realtime);
            case (name)
                "tck": tck = level(value);
                "tdi": tdi = level(value);
                "tld": tld = level(value);
                "pd": pd = level(value);
                "vddl": vddl = value;
                "tester_v": tester_v = value;
                "tester_r": tester_r = value;
                "ain0", "ain1", "ain2", "ain3", "ain4", "ain5", "ain6", "ain7": begin
                    channel = name[7:0] - "0";
                    ain[channel] = value;
                end
                default: $fatal(1, "model_tb: %0s names an unknown pin %0s", events_path, name);
            endcase
        end
        $fclose(file);
    end

    // SUPPLY
    // Only a ripple moves vdda, so the model can rest between the tester's events.
    always begin
        #0.1;
        if (ripple_v != 0.0)
            vdda = supply + ripple_v * $sin(2.0 * 3.141592653589793 * ripple_hz * $realtime * 1e-9);
        else
            wait (ripple_v != 0.0);
    end

    // OBSERVED NODE
    // Its own source behind RSOURCE joined to the Thevenin source that the macro presents in force mode.
    function automatic real node_volts(input integer channel);
        return (ain[channel] / 10e3 + force_v[channel] / force_r[channel]) / (1.0 / 10e3 + 1.0 / force_r[channel]);
    endfunction

    // TRACE
    // At time zero the pins and the model settle in an order of the simulator's choosing, so a trace from time
    // zero is taken 1 ps late.
    initial begin
        #(from_ns);
        if ($realtime == 0)
            #0.001;
        while ($realtime <= stop_ns) begin
            $fdisplay(trace, "%.3f %.9e %0d %.9e", $realtime, pad, driven, node_volts(node));
            #(every_ns);
        end
        $fclose(trace);
        $finish;
    end

endmodule
