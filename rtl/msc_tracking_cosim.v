// Packed ports of the tracking path for ngspice d_cosim: the real msc_latch_port, msc_accumulator
// and msc_skew_servo behind one input and one output vector, with the skip periods, vote limits and
// dither gear that msc_logic passes them.

`timescale 1ps / 1ps

module msc_tracking_cosim (
    input  wire [25:0] in_bits,
    output wire [26:0] out_bits
);

    wire clk = in_bits[25];
    wire reset = in_bits[24];
    wire load = in_bits[23];
    wire inject = in_bits[22];
    wire track_enable = in_bits[21];
    wire [1:0] gear = in_bits[20:19];
    wire servo_enable = in_bits[18];
    wire early = in_bits[17];
    wire [8:0] dac_preset = in_bits[16:8];
    wire [7:0] skew_preset = in_bits[7:0];

    wire decision;
    wire skip_read;
    wire [7:0] servo_skew;

    msc_latch_port latch_port (
        .clk      (clk),
        .reset    (reset),
        .early    (early),
        .skew_code(servo_skew),
        .decision (decision),
        .skew     (out_bits[17:10])
    );

    msc_accumulator #(.ResetCode(96), .DitherGear(2)) accumulator (
        .clk     (clk),
        .reset   (reset),
        .load    (load),
        .enable  (track_enable),
        .hold    (skip_read),
        .gear    (gear),
        .early   (decision),
        .preset  (dac_preset),
        .code    (out_bits[26:18]),
        .fraction(out_bits[7:0]),
        .at_rail (out_bits[8])
    );

    msc_skew_servo #(
        .SkipPeriod0(2), .SkipPeriod1(4), .SkipPeriod2(16), .SkipPeriod3(128),
        .BackgroundPeriod(256),
        .VoteLimit0(1), .VoteLimit1(2), .VoteLimit2(4), .VoteLimit3(8), .VoteBackground(8)
    ) servo (
        .clk       (clk),
        .reset     (reset),
        .load      (load),
        .preset    (skew_preset),
        .inject    (inject),
        .track     (track_enable),
        .run       (servo_enable),
        .background(1'b0),
        .gear      (gear),
        .early     (decision),
        .skew      (servo_skew),
        .inj_en    (out_bits[9]),
        .skip_read (skip_read),
        .settled   (),
        .at_rail   ()
    );

endmodule
