// Reset test of the test-access register, counting unknown outputs after pd or por from any state.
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
        $display("starting states run: %0d, each sampled three times on nine outputs", total_cases);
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
    localparam real STEP = 0.001;

    logic [3:0] odd_shifts [4] = '{4'bxxxx, 4'b1xxx, 4'bx000, 4'b0zz1};
    logic [8:0] edge_states [17] = '{
        9'h001, 9'h002, 9'h004, 9'h008, 9'h010, 9'h020, 9'h040, 9'h080, 9'h100,
        9'h000, 9'h1ff, 9'h003, 9'h101, 9'h180, 9'bx_xxxx_xxxx, 9'b1_0000_x000, 9'bz_zzzz_zzzz
    };

    logic tck = 0, tdi = 0, tld = 0, pd = 0, por = 0;
    logic [7:0] sel;
    logic park;
    logic running = 0;

    sopab_tap dut (.tck, .tdi, .tld, .pd, .por, .sel, .park);

    initial begin
        unknown = 0;
        cases = 0;
        done = 0;
    end

    task automatic sample;
        for (int i = 0; i < 8; i++)
            if ($isunknown(sel[i])) unknown++;
        if ($isunknown(park)) unknown++;
    endtask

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
        tld = CLOCK == 2;
        running = CLOCK != 0;
        #10;
        if (USE_POR) por = 1; else pd = 1;
        #(PULSE / 2);
        sample;
        #(PULSE / 2);
        if (USE_POR) por = 0; else pd = 0;
        #(STEP);
        sample;
        #(5 * PERIOD);
        sample;
        running = 0;
        wait (tck === 1'b0);
        tld = 0;
        #(PERIOD);
    endtask

    // STARTING STATES
    // The first case starts from power-up, where no register has a value yet. The others force a state into the three
    // registers and release it, which leaves the state in place until the register is next written.
    task forced_case(input logic [3:0] shift, input logic [8:0] loaded, closed);
        force dut.shift = shift;
        force dut.loaded = loaded;
        force dut.closed = closed;
        #1;
        release dut.shift;
        release dut.loaded;
        release dut.closed;
        clear_case;
    endtask

    initial begin
        clear_case;
        for (int shift = 0; shift < 20; shift++)
            for (int loaded = 0; loaded < 17; loaded++)
                for (int closed = 0; closed < 17; closed++)
                    forced_case(shift < 16 ? 4'(shift) : odd_shifts[shift - 16], edge_states[loaded], edge_states[closed]);
        done = 1;
    end

endmodule
