// Detector null servo by skipped injection pulses.
//
// While run is high we drop one pulse every few reference cycles, more rarely at the
// slower tracking gears, and the decision sampled two edges after a skipped edge (two
// periods of free drift) goes to a vote counter while the accumulator holds. SKEW
// steps one code when the count reaches the limit of the gear, up for EARLY and down
// for LATE, so at the fine gears it follows the mean of the reads rather than the DAC
// code that happens to be in force. In background mode a pulse is skipped every 256
// cycles, and only while the last 64 normal decisions sum to within ±8, because after
// a frequency step every skip read carries the step's sign. INJ_EN is launched on the
// falling CLK_REF edge, half a period ahead of the pulse that it gates.

`timescale 1ps / 1ps

module msc_skew_servo #(
    parameter int SkipPeriod0 = 2,
    parameter int SkipPeriod1 = 4,
    parameter int SkipPeriod2 = 16,
    parameter int SkipPeriod3 = 128,
    parameter int BackgroundPeriod = 256,
    parameter int VoteLimit0 = 1,
    parameter int VoteLimit1 = 1,
    parameter int VoteLimit2 = 1,
    parameter int VoteLimit3 = 1,
    parameter int VoteBackground = 1,
    parameter int SettleWindow = 64,
    parameter int SettleBound = 8
) (
    input  logic       clk,
    input  logic       reset,
    input  logic       load,
    input  logic [7:0] preset,
    input  logic       inject,
    input  logic       track,
    input  logic       run,
    input  logic       background,
    input  logic [1:0] gear,
    input  logic       early,
    output logic [7:0] skew,
    output logic       inj_en,
    output logic       skip_read,
    output logic       settled,
    output logic       at_rail
);

    // settled tracking
    logic [SettleWindow-1:0] history;
    logic [6:0] early_count;
    logic [6:0] filled;
    logic normal_decision;

    assign normal_decision = track && !skip_read;

    always_ff @(posedge clk) begin
        if (reset || load) begin
            history <= '0;
            early_count <= '0;
            filled <= '0;
        end else if (normal_decision) begin
            history <= {history[SettleWindow-2:0], early};
            early_count <= early_count + early - history[SettleWindow-1];
            if (filled != SettleWindow)
                filled <= filled + 1'b1;
        end
    end

    // EARLY counts +1 and LATE -1, so a sum within ±8 is an early count within 32 ± 4
    assign settled = filled == SettleWindow
                     && early_count >= SettleWindow / 2 - SettleBound / 2
                     && early_count <= SettleWindow / 2 + SettleBound / 2;

    // skip schedule
    logic [8:0] period;
    logic [8:0] phase;
    logic skip_next;
    logic skip_now;

    always_comb begin
        if (background)
            period = 9'(BackgroundPeriod);
        else begin
            case (gear)
                2'd0: period = 9'(SkipPeriod0);
                2'd1: period = 9'(SkipPeriod1);
                2'd2: period = 9'(SkipPeriod2);
                default: period = 9'(SkipPeriod3);
            endcase
        end
    end

    // A skip already launched still holds the accumulator when run drops.
    always_ff @(posedge clk) begin
        if (reset || load) begin
            phase <= '0;
            skip_next <= 1'b0;
            skip_now <= 1'b0;
            skip_read <= 1'b0;
        end else begin
            if (!run)
                phase <= '0;
            else
                phase <= phase >= period - 1'b1 ? '0 : phase + 1'b1;
            skip_next <= run && inject && phase == period - 1'b1 && (!background || settled);
            skip_now <= skip_next;
            skip_read <= skip_now;
        end
    end

    // vote counter
    logic [3:0] limit;
    logic [3:0] limit_last;
    logic fresh;
    logic signed [4:0] votes;
    logic signed [4:0] counted;
    logic taken;
    logic step_up;
    logic step_down;

    always_comb begin
        if (background)
            limit = 4'(VoteBackground);
        else begin
            case (gear)
                2'd0: limit = 4'(VoteLimit0);
                2'd1: limit = 4'(VoteLimit1);
                2'd2: limit = 4'(VoteLimit2);
                default: limit = 4'(VoteLimit3);
            endcase
        end
    end

    // A new limit or a stopped servo starts the count again from the read at hand.
    assign fresh = !run || limit != limit_last;
    assign taken = skip_read && (!background || settled);
    assign counted = (fresh ? 5'sd0 : votes) + (early ? 5'sd1 : -5'sd1);
    assign step_up = taken && counted >= $signed({1'b0, limit});
    assign step_down = taken && counted <= -$signed({1'b0, limit});

    always_ff @(posedge clk) begin
        if (reset || load) begin
            votes <= '0;
            limit_last <= '0;
        end else begin
            limit_last <= limit;
            if (step_up || step_down)
                votes <= '0;
            else if (taken)
                votes <= counted;
            else if (fresh)
                votes <= '0;
        end
    end

    // SKEW
    always_ff @(posedge clk) begin
        if (reset)
            skew <= 8'd128;
        else if (load)
            skew <= preset;
        else if (step_up && skew != 8'hff)
            skew <= skew + 1'b1;
        else if (step_down && skew != 8'h00)
            skew <= skew - 1'b1;
    end

    assign at_rail = skew == 8'h00 || skew == 8'hff;

    // injection enable
    always_ff @(negedge clk or posedge reset) begin
        if (reset)
            inj_en <= 1'b0;
        else
            inj_en <= inject && !skip_next;
    end

endmodule
