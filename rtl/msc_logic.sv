// Top of the managed-sampling-clock logic.
//
// The start-up sequencer brings the ring onto N times CLK_REF by a band search and a
// DAC search against the CLK_DIV count, then turns injection on and lets the
// accumulator and the skew servo null the detector before lock is declared. The lock
// detector watches the count, the accumulator rails and both clocks, and the register
// block gives software the divide ratio, the mode bits, manual codes and status.

`timescale 1ps / 1ps

module msc_logic (
    input  logic        clk_ref,
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic        early,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    output logic [3:0]  band,
    output logic [8:0]  dac,
    output logic [7:0]  skew,
    output logic [4:0]  os,
    output logic        inj_en,
    output logic        cp_en,
    output logic        bias_en,
    output logic        div_rst,
    output logic        locked,
    output logic        fail
);

    // reset release
    logic reset_meta;
    logic reset_sync;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b1;
            reset_sync <= 1'b1;
        end else begin
            reset_meta <= 1'b0;
            reset_sync <= reset_meta;
        end
    end

    // outputs held at their reset values until the blocks land
    always_ff @(posedge clk_ref or posedge reset_sync) begin
        if (reset_sync) begin
            band <= 4'd8;
            dac <= 9'd96;
            skew <= 8'd128;
            os <= 5'd16;
            cp_en <= 1'b0;
            bias_en <= 1'b0;
            div_rst <= 1'b1;
            locked <= 1'b0;
            fail <= 1'b0;
        end
    end

    always_ff @(negedge clk_ref or posedge reset_sync) begin
        if (reset_sync)
            inj_en <= 1'b0;
    end

    assign rdata = '0;

endmodule
