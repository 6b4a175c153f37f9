// EARLY capture and SKEW launch on the falling CLK_REF edge, for msc_logic and the tracking co-simulation

`timescale 1ps / 1ps

module msc_latch_port (
    input  logic       clk,
    input  logic       reset,
    input  logic       early,
    input  logic [7:0] skew_code,
    output logic       decision,
    output logic [7:0] skew
);

    // EARLY settles after the latch clock of rising edge k, and every consumer reads it from this flop at
    // edge k + 1, never from the pin, because a rising-edge read races that settling once the clock
    // tree is later than 30 ps. SKEW switches half a period away from the LCLK edge that it tunes.
    always_ff @(negedge clk or posedge reset) begin
        if (reset) begin
            decision <= 1'b0;
            skew <= 8'd128;
        end else begin
            decision <= early;
            skew <= skew_code;
        end
    end

endmodule
