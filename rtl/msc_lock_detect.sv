// Loss-of-lock detection on the count, the accumulator rails and both clocks.
//
// Every 8 reference cycles a locked ring adds exactly N edges to the CLK_DIV
// position, so we keep a running sum of (edges - N) over 8-cycle windows and flag a
// count loss once it leaves ±2, which passes the one-edge jitter of the sampler
// but catches a slow slip. A rail loss is flagged when the accumulator rests on a
// rail for 64 cycles. Two watchdogs cover stopped clocks: one on CLK_DIV counts
// its cycles without a CLK_REF edge, the other on CLK_REF counts its cycles in
// which the CLK_DIV position did not move.

`timescale 1ps / 1ps

module msc_lock_detect #(
    parameter int Width = 10,
    parameter int SumBound = 2,
    parameter int RailCycles = 64,
    parameter int RefTimeout = 16,
    parameter int DivTimeout = 4
) (
    input  logic             clk_ref,
    input  logic             reset_ref,
    input  logic             clk_div,
    input  logic             reset_div,
    input  logic             clear,
    input  logic [4:0]       n,
    input  logic [Width-1:0] position,
    input  logic             at_rail,
    output logic             count_loss,
    output logic             rail_loss,
    output logic             ref_stopped,
    output logic             ref_lost,
    output logic             div_stopped
);

    // running count sum
    logic [2:0] phase;
    logic [Width-1:0] window_start;
    logic signed [7:0] sum;
    logic [Width-1:0] edges;
    logic signed [7:0] next_sum;

    assign edges = position - window_start;
    assign next_sum = sum + $signed({1'b0, edges[6:0]}) - $signed({3'b000, n});

    always_ff @(posedge clk_ref or posedge reset_ref) begin
        if (reset_ref) begin
            phase <= '0;
            window_start <= '0;
            sum <= '0;
            count_loss <= 1'b0;
        end else if (clear) begin
            phase <= '0;
            window_start <= position;
            sum <= '0;
            count_loss <= 1'b0;
        end else begin
            phase <= phase + 1'b1;
            if (phase == 3'd7) begin
                window_start <= position;
                if (!count_loss)
                    sum <= next_sum;
                if (next_sum > SumBound || next_sum < -SumBound)
                    count_loss <= 1'b1;
            end
        end
    end

    // accumulator rail timer
    logic [6:0] rail_cycles;

    always_ff @(posedge clk_ref or posedge reset_ref) begin
        if (reset_ref)
            rail_cycles <= '0;
        else if (clear || !at_rail)
            rail_cycles <= '0;
        else if (rail_cycles != RailCycles)
            rail_cycles <= rail_cycles + 1'b1;
    end

    assign rail_loss = rail_cycles == RailCycles;

    // CLK_DIV position watchdog
    logic [Width-1:0] last_position;
    logic [2:0] still_cycles;

    always_ff @(posedge clk_ref or posedge reset_ref) begin
        if (reset_ref) begin
            last_position <= '0;
            still_cycles <= '0;
        end else begin
            last_position <= position;
            if (clear || position != last_position)
                still_cycles <= '0;
            else if (still_cycles != DivTimeout)
                still_cycles <= still_cycles + 1'b1;
        end
    end

    assign div_stopped = still_cycles == DivTimeout;

    // CLK_REF watchdog on CLK_DIV
    logic ref_toggle;

    always_ff @(posedge clk_ref or posedge reset_ref) begin
        if (reset_ref)
            ref_toggle <= 1'b0;
        else
            ref_toggle <= ~ref_toggle;
    end

    logic toggle_meta;
    logic toggle_sync;
    logic toggle_last;
    logic [4:0] div_cycles;

    always_ff @(posedge clk_div or posedge reset_div) begin
        if (reset_div) begin
            toggle_meta <= 1'b0;
            toggle_sync <= 1'b0;
            toggle_last <= 1'b0;
            div_cycles <= '0;
        end else begin
            toggle_meta <= ref_toggle;
            toggle_sync <= toggle_meta;
            toggle_last <= toggle_sync;
            if (toggle_sync != toggle_last)
                div_cycles <= '0;
            else if (div_cycles != RefTimeout)
                div_cycles <= div_cycles + 1'b1;
        end
    end

    logic ref_missing;
    assign ref_missing = div_cycles == RefTimeout;

    // The flag is still set at the first CLK_REF edge after the reference comes
    // back, because CLK_DIV needs two of its cycles to see that edge's toggle.
    logic missing_meta;

    always_ff @(posedge clk_ref or posedge reset_ref) begin
        if (reset_ref) begin
            missing_meta <= 1'b0;
            ref_stopped <= 1'b0;
        end else begin
            missing_meta <= ref_missing;
            ref_stopped <= missing_meta;
        end
    end

    // Lost covers the stop itself and the two edges after the reference returns, until
    // the sequencer has acted on ref_stopped, so LOCKED cannot come back for a cycle.
    assign ref_lost = ref_missing || missing_meta || ref_stopped;

endmodule
