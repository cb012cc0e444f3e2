// The serial test-access register picks the observed channel, enters force mode and sequences the switches.
`timescale 1ns / 1ps

module sopab_tap (
    input  logic       tck,
    input  logic       tdi,
    input  logic       tld,
    input  logic       pd,
    input  logic       por,
    output logic [7:0] sel,
    output logic       park,
    output logic       frc,    // force switch closed
    output logic       hold    // buffer held in power-down
);

    localparam logic [8:0] PARKED = 9'h100;
    localparam int WORD = 5;

    logic       clear;
    logic [4:0] shift;    // {force, en, ch[2:0]}
    logic [2:0] count;    // shifts since the last load or clear, held at 6
    logic       framed;
    logic [8:0] selection;
    logic       forced;
    logic       leaving;  // a framed load while forced that does not force again
    logic       slipped;  // a load after any other count while forced
    logic [9:0] loaded;   // {force, park, sel}, taken on the rising edge of tck
    logic [9:0] closed;   // taken on the falling edge of tck
    logic       changing; // a load enters or leaves force

    assign clear = pd | por;

    // DECODE
    // A word of any other length parks, so a framing slip shows at the pad. Force acts only on the selection
    // that is closed now, so the force switch never meets a newly closed channel.
    // Leaving force parks whatever the word names: the buffer wakes with its input on vssa, and the waking input
    // pair's charge (about 0.5 pC) never reaches the node that was forced. The tester selects its channel once
    // the buffer is up.
    // While forced, the tester holds the pad, so a parked input would not show a framing slip. Such a load
    // keeps every output as it is instead, and only pd or por releases the node.
    assign framed = count == 3'(WORD);
    assign selection = !framed ? PARKED : shift[3] ? 9'(1) << shift[2:0] : PARKED;
    assign forced = framed && shift[4] && selection == loaded[8:0];
    assign leaving = loaded[9] && framed && !forced;
    assign slipped = loaded[9] && !framed;

    // SHIFT AND LOAD
    always_ff @(posedge tck or posedge clear) begin
        if (clear) begin
            shift  <= '0;
            count  <= '0;
            loaded <= {1'b0, PARKED};
        end else if (tld) begin
            count <= '0;
            if (leaving)
                loaded <= {1'b0, PARKED};
            else if (!slipped)
                loaded <= {forced, selection};
        end else begin
            shift <= {shift[3:0], tdi};
            if (count <= 3'(WORD))
                count <= count + 3'd1;
        end
    end

    // CLOSE ON FALLING EDGE
    always_ff @(negedge tck or posedge clear) begin
        if (clear)
            closed <= {1'b0, PARKED};
        else
            closed <= loaded;
    end

    // OUTPUTS
    // An enable is high only where both edge registers agree, so a load opens the old switch on the rising
    // edge and closes the new one on the falling edge without a glitch. The clear holds park open as well and
    // lets it close on release, which keeps break-before-make without a clock. The preset of the park bits
    // reaches park through a flop, later than the direct clear, so asserting the clear cannot pulse park.
    // hold rises with the rising edge that enters force and falls with the falling edge that leaves it, so
    // the buffer is down before the force switch closes and stays down until it has opened.
    // The selected switch also opens for the high time of a load that enters or leaves force. The buffer's
    // power-down pulls its input through the gate capacitance of the pair, and with the switch closed that
    // charge (about 0.5 pC) would land on the observed node; it recloses together with the force switch,
    // whose path to the tester then takes most of it.
    assign changing = loaded[9] ^ closed[9];
    assign sel  = loaded[7:0] & closed[7:0] & {8{~changing}};
    assign park = loaded[8] & closed[8] & ~changing & ~clear;
    assign frc  = loaded[9] & closed[9];
    assign hold = loaded[9] | closed[9];

endmodule
