// CLK_DIV edge counter with its crossing into the CLK_REF domain.
//
// A binary counter runs on CLK_DIV and is registered in Gray code, so the two-flop
// synchroniser on CLK_REF can only catch one bit in flight and the sampled value is
// off by at most one edge. The sample is decoded to binary as position, and count
// is the number of edges since the last restart, so a window of W reference cycles
// counts N W / 8 edges when the ring sits on N times CLK_REF.

`timescale 1ps / 1ps

module msc_freq_counter #(
    parameter int Width = 10
) (
    input  logic             clk_ref,
    input  logic             reset_ref,
    input  logic             clk_div,
    input  logic             reset_div,
    input  logic             restart,
    output logic [Width-1:0] position,
    output logic [Width-1:0] count
);

    // CLK_DIV domain
    // The counter is split in two halves to keep the carry chain short at 2 GHz. The
    // carry into the upper half is registered one cycle ahead, when the lower half
    // reads all ones but one, so both halves still count as one binary number.
    localparam int Low = Width / 2;

    logic [Width-1:0] binary;
    logic [Width-1:0] gray;
    logic carry;

    always_ff @(posedge clk_div or posedge reset_div) begin
        if (reset_div) begin
            binary <= '0;
            gray <= '0;
            carry <= 1'b0;
        end else begin
            binary[Low-1:0] <= binary[Low-1:0] + 1'b1;
            if (carry)
                binary[Width-1:Low] <= binary[Width-1:Low] + 1'b1;
            carry <= binary[Low-1:0] == {{(Low - 1){1'b1}}, 1'b0};
            gray <= binary ^ (binary >> 1);
        end
    end

    // synchroniser
    logic [Width-1:0] gray_meta;
    logic [Width-1:0] gray_sync;

    always_ff @(posedge clk_ref or posedge reset_ref) begin
        if (reset_ref) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
        end
    end

    // Gray decode
    logic [Width-1:0] decoded;

    for (genvar i = 0; i < Width; i++) begin : decode
        assign decoded[i] = ^gray_sync[Width-1:i];
    end

    // window difference
    logic [Width-1:0] start;

    always_ff @(posedge clk_ref or posedge reset_ref) begin
        if (reset_ref) begin
            position <= '0;
            start <= '0;
        end else begin
            position <= decoded;
            if (restart)
                start <= decoded;
        end
    end

    assign count = position - start;

endmodule
