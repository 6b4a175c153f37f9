// Integral path accumulator for the fine current DAC.
//
// On every rising CLK_REF edge with enable high and hold low we move a 17-bit
// value by the step of the selected gear, up when the latch reads LATE (early
// low, the ring is slow) and down when it reads EARLY. The upper 9 bits are the
// code and the lower 8 bits a fraction, so the gears 0 to 3 step 1, 1/4, 1/32
// and 1/256 LSB. From gear DitherGear up (never at the default of 4), a
// first-order error feedback adds the fraction's carry to the code, so the DAC
// toggles between c and c + 1 with a duty of fraction / 256 and its mean follows
// the whole value. Hold freezes the value and the dither on the cycle of a skip
// read, load sets the code from the preset with the fraction at one half, and
// the value saturates at both rails, where at_rail is asserted.

`timescale 1ps / 1ps

module msc_accumulator #(
    parameter int ResetCode = 0,
    parameter int DitherGear = 4
) (
    input  logic       clk,
    input  logic       reset,
    input  logic       load,
    input  logic       enable,
    input  logic       hold,
    input  logic [1:0] gear,
    input  logic       early,
    input  logic [8:0] preset,
    output logic [8:0] code,
    output logic [7:0] fraction,
    output logic       at_rail
);

    localparam int Width = 17;
    localparam logic [Width-1:0] Top = '1;
    localparam logic [7:0] HalfFraction = 8'd128;

    logic [Width-1:0] value;
    logic [Width-1:0] step;
    logic [Width:0] raised;
    logic [Width:0] lowered;
    logic [Width-1:0] stepped;

    // gear steps
    always_comb begin
        case (gear)
            2'd0: step = 17'd256;
            2'd1: step = 17'd64;
            2'd2: step = 17'd8;
            default: step = 17'd1;
        endcase
    end

    // step and saturation
    assign raised = {1'b0, value} + {1'b0, step};
    assign lowered = {1'b0, value} - {1'b0, step};

    assign stepped = early ? (lowered[Width] ? '0 : lowered[Width-1:0])
                           : (raised[Width] ? Top : raised[Width-1:0]);

    // dither
    // The carry is dropped on code 511, so the DAC never wraps past the top rail.
    logic dither;
    logic [7:0] residue;
    logic [8:0] summed;
    logic carry;

    assign dither = enable && 3'(gear) >= 3'(DitherGear);
    assign summed = {1'b0, residue} + {1'b0, stepped[7:0]};
    assign carry = summed[8] && stepped[Width-1:8] != 9'h1ff;

    // state
    always_ff @(posedge clk) begin
        if (reset) begin
            value <= {9'(ResetCode), 8'd0};
            residue <= '0;
            code <= 9'(ResetCode);
        end else if (load) begin
            value <= {preset, HalfFraction};
            residue <= '0;
            code <= preset;
        end else if (enable && !hold) begin
            value <= stepped;
            residue <= dither ? summed[7:0] : 8'd0;
            code <= stepped[Width-1:8] + 9'(dither && carry);
        end else if (!enable) begin
            residue <= '0;
            code <= value[Width-1:8];
        end
    end

    // outputs
    assign fraction = value[7:0];
    assign at_rail = (value == '0) || (value == Top);

endmodule
