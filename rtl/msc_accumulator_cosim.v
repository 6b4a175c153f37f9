// Packed ports of msc_accumulator for ngspice d_cosim (one input and one output vector).
// The high-gain bit selects gear 1 (1/4 LSB) and its low level gear 3 (1/256 LSB).

`timescale 1ps / 1ps

module msc_accumulator_cosim (
    input  wire [14:0] in_bits,
    output wire [9:0]  out_bits
);

    wire decision;

    msc_latch_port latch_port (
        .clk      (in_bits[14]),
        .reset    (in_bits[13]),
        .early    (in_bits[9]),
        .skew_code(8'd0),
        .decision (decision),
        .skew     ()
    );

    msc_accumulator accumulator (
        .clk      (in_bits[14]),
        .reset    (in_bits[13]),
        .load     (in_bits[12]),
        .enable   (in_bits[11]),
        .hold     (1'b0),
        .gear     ({~in_bits[10], 1'b1}),
        .early    (decision),
        .preset   (in_bits[8:0]),
        .code     (out_bits[9:1]),
        .fraction (),
        .at_rail  (out_bits[0])
    );

endmodule
