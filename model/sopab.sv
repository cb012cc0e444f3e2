// Sopab macro for the chip's simulations: the test-access register, a vddl monitor and the real-number model.
`timescale 1ns / 1ps

module sopab (
    input  logic tck, tdi, tld, pd,
    input  real  vddl, vdda,                                          // supplies, V
    input  real  ain0, ain1, ain2, ain3, ain4, ain5, ain6, ain7,      // observed nodes behind RSOURCE, V
    input  real  tester_v, tester_r,                                  // tester at the pad, V and ohm
    output real  pad,                                                 // pad voltage, V
    output logic driven,                                              // buffer drives the pad, x if unknown
    output real  force_v0, force_v1, force_v2, force_v3, force_v4, force_v5, force_v6, force_v7,  // V
    output real  force_r0, force_r1, force_r2, force_r3, force_r4, force_r5, force_r6, force_r7   // ohm
);

    // vlok bench at tt, trip_up_v and trip_down_v
    parameter real VDDL_ON = 0.871;    // monitor releases on a rising vddl, V
    parameter real VDDL_OFF = 0.778;   // monitor holds again on a falling vddl, V

    logic por;
    logic [7:0] sel;
    logic park, frc, hold;
    logic buffer_off;
    logic known;

    // VDDL MONITOR
    // por is high from time zero until vddl first rises through VDDL_ON, and x while vddl is not a number.
    // A pin that is high from time zero gives the register's asynchronous clear no edge, so pd and por start
    // low for the register and por rises a few deltas later. The first test of vddl waits 1 ns, so a vddl that
    // is present from time zero still clears the register.
    task automatic monitor;
        if (vddl != vddl)
            por = 1'bx;
        else if (vddl >= VDDL_ON)
            por = 1'b0;
        else if (vddl < VDDL_OFF || por !== 1'b0)
            por = 1'b1;
    endtask

    logic starting = 1'b1;

    initial begin
        por = 1'b0;
        #0;
        #0 por = 1'b1;
        starting = 1'b0;
        #1 monitor();
    end

    always @(vddl)
        monitor();

    // REGISTER
    sopab_tap tap (.tck, .tdi, .tld, .pd(pd & !starting), .por, .sel, .park, .frc, .hold);

    // MUX AND BUFFER
    // An unknown pin or supply reaches the model as an unknown power-down, which it shows on driven.
    assign known = (^{tck, tdi, tld, pd}) !== 1'bx && vddl == vddl && vdda == vdda;
    assign buffer_off = known ? pd | hold | por | starting : 1'bx;

    sopab_model model (
        .ain0, .ain1, .ain2, .ain3, .ain4, .ain5, .ain6, .ain7,
        .vdda, .sel, .park, .frc, .pd(buffer_off), .tester_v, .tester_r,
        .pad, .driven,
        .force_v0, .force_v1, .force_v2, .force_v3, .force_v4, .force_v5, .force_v6, .force_v7,
        .force_r0, .force_r1, .force_r2, .force_r3, .force_r4, .force_r5, .force_r6, .force_r7
    );

endmodule
