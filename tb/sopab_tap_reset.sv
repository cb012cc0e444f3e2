// Reset test of the test-access register, counting outputs that are unknown at any time during or after a clear.
`timescale 1ns / 1ps

module sopab_tap_reset;

    localparam int BENCHES = 6;

    int unknown [BENCHES];
    int cases [BENCHES];
    logic [BENCHES-1:0] done;

    // One bench each for pd and por, with tck stopped, shifting or loading.
    for (genvar i = 0; i < BENCHES; i++) begin : bench
        sopab_tap_reset_case #(.USE_POR(i % 2), .CLOCK(i / 2)) run (
            .unknown(unknown[i]), .cases(cases[i]), .done(done[i])
        );
    end

    initial begin
        int total_unknown, total_cases;
        wait (&done === 1'b1);
        total_unknown = 0;
        total_cases = 0;
        for (int i = 0; i < BENCHES; i++) begin
            total_unknown += unknown[i];
            total_cases += cases[i];
        end
        $display("starting states run: %0d, power-up among them, eleven outputs watched through each clear", total_cases);
        $display("unknown_outputs = %0d", total_unknown);
        $finish;
    end

    initial begin
        #1e9;
        $fatal(1, "the reset test did not finish");
    end

endmodule

module sopab_tap_reset_case #(
    parameter int USE_POR = 0,
    parameter int CLOCK = 0        // 0 stopped, 1 shifting, 2 loading
) (
    output int   unknown,
    output int   cases,
    output logic done
);

    localparam real PERIOD = 100.0;
    localparam real HIGH = 40.0;
    localparam real PULSE = 250.0;
    localparam real AFTER = 5 * PERIOD;
    localparam real STEP = 0.001;

    // STARTING STATES
    logic [4:0] shifts [7] = '{5'b00000, 5'b10101, 5'b11111, 5'b01011, 5'bxxxxx, 5'b1xxxx, 5'b0zz1x};
    logic [2:0] counts [6] = '{3'd0, 3'd4, 3'd5, 3'd6, 3'd7, 3'bxxx};
    logic [9:0] edge_states [20] = '{
        10'h001, 10'h002, 10'h004, 10'h008, 10'h010, 10'h020, 10'h040, 10'h080, 10'h100, 10'h000,
        10'h3ff, 10'h201, 10'h280, 10'h300, 10'h101, 10'h200,
        10'bxx_xxxx_xxxx, 10'b1x_0000_0000, 10'b01_0000_x000, 10'bzz_zzzz_zzzz
    };

    logic tck = 0, tdi = 0, tld = 0, pd = 0, por = 0;
    logic [7:0] sel;
    logic park, frc, hold;
    logic [10:0] outputs;
    logic running = 0;
    logic watching = 0;
    logic [10:0] seen = 0;    // outputs found unknown in this case

    assign outputs = {frc, hold, park, sel};

    sopab_tap dut (.tck, .tdi, .tld, .pd, .por, .sel, .park, .frc, .hold);

    initial begin
        unknown = 0;
        cases = 0;
        done = 0;
    end

    // WATCH
    // From one time unit after the clear is asserted, every change of an output is looked at until the case ends.
    always @(outputs or watching)
        if (watching)
            for (int i = 0; i < 11; i++)
                if ($isunknown(outputs[i])) seen[i] = 1'b1;

    // CLOCK
    // Rising edges fall 30 ns after each whole period from the start of a case, away from the clear's edges.
    always begin
        wait (running);
        #30;
        while (running) begin
            tck = 1;
            #(HIGH);
            tck = 0;
            tdi = ~tdi;
            #(PERIOD - HIGH);
        end
    end

    task automatic clear_case;
        cases++;
        seen = 0;
        tld = CLOCK == 2;
        running = CLOCK != 0;
        #10;
        if (USE_POR) por = 1; else pd = 1;
        #(STEP);
        watching = 1;
        #(PULSE - STEP);
        if (USE_POR) por = 0; else pd = 0;
        #(AFTER);
        watching = 0;
        for (int i = 0; i < 11; i++)
            unknown += seen[i];
        running = 0;
        wait (tck === 1'b0);
        tld = 0;
        #(PERIOD);
    endtask

    // The first case starts from power-up, where no register has a value yet. The others force a state into the four
    // registers and release it, which leaves the state in place until the register is next written.
    task forced_case(input logic [4:0] shift, input logic [2:0] count, input logic [9:0] loaded, closed);
        force dut.shift = shift;
        force dut.count = count;
        force dut.loaded = loaded;
        force dut.closed = closed;
        #1;
        release dut.shift;
        release dut.count;
        release dut.loaded;
        release dut.closed;
        clear_case;
    endtask

    initial begin
        int serial;
        serial = 0;
        clear_case;
        for (int loaded = 0; loaded < 20; loaded++)
            for (int closed = 0; closed < 20; closed++) begin
                forced_case(shifts[serial % 7], counts[serial % 6], edge_states[loaded], edge_states[closed]);
                serial++;
            end
        done = 1;
    end

endmodule
