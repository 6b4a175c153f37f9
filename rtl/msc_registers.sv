// Register block on a synchronous bus clocked by CLK_REF.
//
// Writes take addr, wdata and we on the rising edge and rdata is a combinational
// read of addr. A write of N outside 14 to 18 is refused, so DIVIDE always holds
// a ratio that the ring can reach. Loss events set sticky bits in STATUS that a
// write of 1 to bit 8 clears.

`timescale 1ps / 1ps

module msc_registers (
    input  logic        clk,
    input  logic        reset,

    // bus
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    // control
    output logic        enable,
    output logic        background,
    output logic        restart_on_loss,
    output logic        manual,
    output logic        manual_inject,
    output logic        manual_pump,
    output logic [4:0]  n,
    output logic [3:0]  band_set,
    output logic [8:0]  dac_set,
    output logic [7:0]  skew_set,
    output logic [4:0]  os,
    output logic        start,
    output logic        divide_written,

    // status
    input  logic [2:0]  state,
    input  logic        locked,
    input  logic        fail,
    input  logic [1:0]  fail_cause,
    input  logic [3:0]  loss_event,
    input  logic [3:0]  band,
    input  logic [8:0]  dac,
    input  logic [7:0]  fraction,
    input  logic [7:0]  skew,
    input  logic [9:0]  last_count,
    input  logic [15:0] lock_time
);

    localparam logic [3:0] AddrCtrl = 4'h0;
    localparam logic [3:0] AddrDivide = 4'h1;
    localparam logic [3:0] AddrBandSet = 4'h2;
    localparam logic [3:0] AddrDacSet = 4'h3;
    localparam logic [3:0] AddrSkewSet = 4'h4;
    localparam logic [3:0] AddrOs = 4'h5;
    localparam logic [3:0] AddrStatus = 4'h6;
    localparam logic [3:0] AddrBand = 4'h7;
    localparam logic [3:0] AddrDac = 4'h8;
    localparam logic [3:0] AddrFraction = 4'h9;
    localparam logic [3:0] AddrSkew = 4'hA;
    localparam logic [3:0] AddrCount = 4'hB;
    localparam logic [3:0] AddrLockTime = 4'hC;

    logic [5:0] ctrl;
    logic [3:0] loss_cause;
    logic divide_valid;

    assign divide_valid = wdata[4:0] >= 5'd14 && wdata[4:0] <= 5'd18 && wdata[15:5] == '0;
    assign divide_written = we && addr == AddrDivide && divide_valid;
    assign start = we && addr == AddrCtrl && wdata[0];

    // writable registers
    always_ff @(posedge clk) begin
        if (reset) begin
            ctrl <= 6'b000111;
            n <= 5'd16;
            band_set <= 4'd8;
            dac_set <= 9'd96;
            skew_set <= 8'd128;
            os <= 5'd16;
        end else if (we) begin
            case (addr)
                AddrCtrl: ctrl <= wdata[5:0];
                AddrDivide: if (divide_valid) n <= wdata[4:0];
                AddrBandSet: band_set <= wdata[3:0];
                AddrDacSet: dac_set <= wdata[8:0];
                AddrSkewSet: skew_set <= wdata[7:0];
                AddrOs: os <= wdata[4:0];
                default: ;
            endcase
        end
    end

    assign enable = ctrl[0];
    assign background = ctrl[1];
    assign restart_on_loss = ctrl[2];
    assign manual = ctrl[3];
    assign manual_inject = ctrl[4];
    assign manual_pump = ctrl[5];

    // sticky loss, an event in the cycle of a clear wins
    always_ff @(posedge clk) begin
        if (reset)
            loss_cause <= '0;
        else if (we && addr == AddrStatus && wdata[8])
            loss_cause <= loss_event;
        else
            loss_cause <= loss_cause | loss_event;
    end

    // read mux
    always_comb begin
        case (addr)
            AddrCtrl: rdata = {10'd0, ctrl};
            AddrDivide: rdata = {11'd0, n};
            AddrBandSet: rdata = {12'd0, band_set};
            AddrDacSet: rdata = {7'd0, dac_set};
            AddrSkewSet: rdata = {8'd0, skew_set};
            AddrOs: rdata = {11'd0, os};
            AddrStatus: rdata = {3'd0, loss_cause, |loss_cause, fail_cause, fail, locked, 1'b0, state};
            AddrBand: rdata = {12'd0, band};
            AddrDac: rdata = {7'd0, dac};
            AddrFraction: rdata = {8'd0, fraction};
            AddrSkew: rdata = {8'd0, skew};
            AddrCount: rdata = {6'd0, last_count};
            AddrLockTime: rdata = lock_time;
            default: rdata = '0;
        endcase
    end

endmodule
