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
// the value saturates at both rails, where at_rail is asserted. On entering the
// lock gear (3) from a faster one we restart the value half-way between the
// lowest and highest DAC code of the last 8 decisions, where the dithered loop
// parks, instead of walking there at 1/256 LSB a decision.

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

    function automatic logic [8:0] lesser(input logic [8:0] a, input logic [8:0] b);
        return a < b ? a : b;
    endfunction

    function automatic logic [8:0] greater(input logic [8:0] a, input logic [8:0] b);
        return a < b ? b : a;
    endfunction

    logic [Width-1:0] value;
    logic [7:0] residue;
    logic [6:0][8:0] recent;
    logic [8:0] lowest;
    logic [8:0] highest;
    logic faster;

    // gear steps
    logic [Width-1:0] step;

    always_comb begin
        case (gear)
            2'd0: step = 17'd256;
            2'd1: step = 17'd64;
            2'd2: step = 17'd8;
            default: step = 17'd1;
        endcase
    end

    // step and saturation
    // EARLY comes from a falling-edge flop with half a period left, so we work out the
    // next state for LATE (index 0) and EARLY (index 1) from registers alone and let the
    // decision pick one at the end. The keep attributes stop synthesis from folding the
    // decision back into the adders.
    logic [Width:0] raised;
    logic [Width:0] lowered;
    (* keep *) logic [1:0][Width-1:0] stepped;

    assign raised = {1'b0, value} + {1'b0, step};
    assign lowered = {1'b0, value} - {1'b0, step};
    assign stepped[0] = raised[Width] ? Top : raised[Width-1:0];
    assign stepped[1] = lowered[Width] ? '0 : lowered[Width-1:0];

    // dither
    // The carry is dropped on code 511, so the DAC never wraps past the top rail.
    logic dither;
    (* keep *) logic [1:0][7:0] residue_next;
    (* keep *) logic [1:0][8:0] code_next;

    assign dither = enable && 3'(gear) >= 3'(DitherGear);

    for (genvar e = 0; e < 2; e++) begin : outcome
        logic [8:0] summed;
        assign summed = {1'b0, residue} + {1'b0, stepped[e][7:0]};
        assign residue_next[e] = dither ? summed[7:0] : 8'd0;
        assign code_next[e] = stepped[e][Width-1:8]
                              + 9'(dither && summed[8] && stepped[e][Width-1:8] != 9'h1ff);
    end

    // lock gear takeover
    // Every decision pushes the code that it replaces, so at the takeover edge the
    // code in force and the 7 codes before it are the results of the last 8 decisions.
    // The lowest and highest of those 7 are kept in registers, so the takeover edge
    // only compares them with the code in force and adds. The sum times 128 is the
    // midpoint, with a fraction of one half when the sum is odd. The takeover also acts
    // on a held edge, because it uses no decision.
    logic [8:0] lowest_all;
    logic [8:0] highest_all;
    logic takeover;
    logic [Width-1:0] midpoint;

    assign lowest_all = lesser(lowest, code);
    assign highest_all = greater(highest, code);
    assign midpoint = {({1'b0, lowest_all} + {1'b0, highest_all}), 7'd0};
    assign takeover = enable && gear == 2'd3 && faster;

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
        end else if (takeover) begin
            value <= midpoint;
            residue <= '0;
            code <= midpoint[Width-1:8];
        end else if (enable && !hold) begin
            value <= stepped[early];
            residue <= residue_next[early];
            code <= code_next[early];
        end else if (!enable) begin
            residue <= '0;
            code <= value[Width-1:8];
        end
    end

    always_ff @(posedge clk) begin
        if (reset) begin
            recent <= {7{9'(ResetCode)}};
            lowest <= 9'(ResetCode);
            highest <= 9'(ResetCode);
            faster <= 1'b0;
        end else if (load) begin
            recent <= {7{preset}};
            lowest <= preset;
            highest <= preset;
            faster <= 1'b0;
        end else if (takeover)
            faster <= 1'b0;
        else if (enable && !hold) begin
            recent <= {recent[5:0], code};
            lowest <= lesser(lesser(lesser(recent[0], recent[1]), lesser(recent[2], recent[3])),
                             lesser(lesser(recent[4], recent[5]), code));
            highest <= greater(greater(greater(recent[0], recent[1]), greater(recent[2], recent[3])),
                               greater(greater(recent[4], recent[5]), code));
            faster <= gear != 2'd3;
        end
    end

    // outputs
    assign fraction = value[7:0];
    assign at_rail = (value == '0) || (value == Top);

endmodule
