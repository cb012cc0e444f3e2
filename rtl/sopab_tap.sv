// The serial test-access register picks the observed channel and sequences its switches.
`timescale 1ns / 1ps

module sopab_tap (
    input  logic       tck,
    input  logic       tdi,
    input  logic       tld,
    input  logic       pd,
    input  logic       por,
    output logic [7:0] sel,
    output logic       park
);

    localparam logic [8:0] PARKED = 9'h100;

    logic       clear;
    logic [3:0] shift;    // {en, ch[2:0]}
    logic [8:0] decoded;  // {park, sel}
    logic [8:0] loaded;   // taken on the rising edge of tck
    logic [8:0] closed;   // taken on the falling edge of tck

    assign clear = pd | por;

    // DECODE
    assign decoded = shift[3] ? 9'(1) << shift[2:0] : PARKED;

    // SHIFT AND LOAD
    always_ff @(posedge tck or posedge clear) begin
        if (clear) begin
            shift  <= '0;
            loaded <= PARKED;
        end else if (tld) begin
            loaded <= decoded;
        end else begin
            shift <= {shift[2:0], tdi};
        end
    end

    // CLOSE ON FALLING EDGE
    always_ff @(negedge tck or posedge clear) begin
        if (clear)
            closed <= PARKED;
        else
            closed <= loaded;
    end

    // OUTPUTS
    // An enable is high only where both edge registers agree, so a load opens the old switch on the
    // rising edge and closes the new one on the falling edge without a glitch. The clear holds park
    // open as well and lets it close on release, which keeps break-before-make without a clock. The
    // preset of the park bits reaches park through a flop, later than the direct clear, so asserting
    // the clear cannot pulse park.
    assign sel  = loaded[7:0] & closed[7:0];
    assign park = loaded[8] & closed[8] & ~clear;

endmodule
