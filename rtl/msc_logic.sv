// Top of the managed-sampling-clock logic.
//
// The sequencer brings the ring onto N times CLK_REF by a band search and a DAC
// search against the CLK_DIV count, then turns injection on and lets the
// accumulator and the skew servo null the detector before lock is declared. The
// lock detector watches the count, the accumulator rails and both clocks, and the
// register block gives software the divide ratio, the mode bits, manual codes and
// status. In manual mode the register codes drive the band, DAC and SKEW outputs.

`timescale 1ps / 1ps

module msc_logic #(
    // sequence
    parameter int ResetCycles = 32,
    parameter int DividerLead = 8,
    parameter int BandStart = 8,
    parameter int DacStart = 96,
    parameter int SettleCycles = 2,
    parameter int BandWindow0 = 32,
    parameter int BandWindow1 = 32,
    parameter int BandWindow2 = 64,
    parameter int BandWindow3 = 64,
    parameter int FreqStart = 256,
    parameter int FreqStepCount = 5,
    parameter int FreqStep0 = 128,
    parameter int FreqStep1 = 80,
    parameter int FreqStep2 = 48,
    parameter int FreqStep3 = 24,
    parameter int FreqStep4 = 12,
    parameter int FreqWindow0 = 64,
    parameter int FreqWindow1 = 64,
    parameter int FreqWindow2 = 64,
    parameter int FreqWindow3 = 64,
    parameter int FreqWindow4 = 128,
    parameter int InjectCycles = 64,
    parameter int InjectGear = 0,
    parameter int NullCycles0 = 100,
    parameter int NullCycles1 = 32,
    parameter int NullCycles2 = 112,
    parameter int NullGear0 = 0,
    parameter int NullGear1 = 1,
    parameter int NullGear2 = 2,
    parameter int LockGear = 3,
    parameter int LockCycles = 64,
    parameter int SlewReads = 16,

    // skips per gear
    parameter int SkipPeriod0 = 2,
    parameter int SkipPeriod1 = 4,
    parameter int SkipPeriod2 = 16,
    parameter int SkipPeriod3 = 128,
    parameter int BackgroundPeriod = 256,

    // skip reads a SKEW step per gear
    parameter int VoteLimit0 = 1,
    parameter int VoteLimit1 = 2,
    parameter int VoteLimit2 = 4,
    parameter int VoteLimit3 = 8,
    parameter int VoteBackground = 8,

    // lowest gear with the DAC dither
    parameter int DitherGear = 2
) (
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

    // reset release in both clock domains
    // CLK_DIV stops while the divider is held in reset, so its domain leaves
    // reset on the first CLK_DIV edges after the divider starts.
    logic reset_meta;
    logic reset;
    logic reset_div_meta;
    logic reset_div;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b1;
            reset <= 1'b1;
        end else begin
            reset_meta <= 1'b0;
            reset <= reset_meta;
        end
    end

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            reset_div_meta <= 1'b1;
            reset_div <= 1'b1;
        end else begin
            reset_div_meta <= 1'b0;
            reset_div <= reset_div_meta;
        end
    end

    // EARLY capture and SKEW launch
    logic decision;
    logic [7:0] skew_code;

    msc_latch_port latch_port (
        .clk(clk_ref), .reset(reset), .early(early), .skew_code(skew_code),
        .decision(decision), .skew(skew)
    );

    // registers
    logic enable;
    logic background;
    logic restart_on_loss;
    logic manual;
    logic manual_inject;
    logic manual_pump;
    logic [4:0] n;
    logic [3:0] band_set;
    logic [8:0] dac_set;
    logic [7:0] skew_set;
    logic start;
    logic divide_written;

    logic [2:0] state;
    logic sequence_locked;
    logic [1:0] fail_cause;
    logic [3:0] loss_event;
    logic [9:0] last_count;
    logic [15:0] lock_time;
    logic [7:0] fraction;

    msc_registers registers (
        .clk(clk_ref), .reset(reset),
        .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .enable(enable), .background(background), .restart_on_loss(restart_on_loss),
        .manual(manual), .manual_inject(manual_inject), .manual_pump(manual_pump),
        .n(n), .band_set(band_set), .dac_set(dac_set), .skew_set(skew_set), .os(os),
        .start(start), .divide_written(divide_written),
        .state(state), .locked(locked), .fail(fail), .fail_cause(fail_cause),
        .loss_event(loss_event), .band(band), .dac(dac), .fraction(fraction), .skew(skew),
        .last_count(last_count), .lock_time(lock_time)
    );

    // counting
    logic counter_restart;
    logic [9:0] position;
    logic [9:0] count;

    msc_freq_counter #(.Width(10)) counter (
        .clk_ref(clk_ref), .reset_ref(reset),
        .clk_div(clk_div), .reset_div(reset_div),
        .restart(counter_restart), .position(position), .count(count)
    );

    // lock detection
    logic detector_clear;
    logic acc_at_rail;
    logic count_loss;
    logic rail_loss;
    logic ref_stopped;
    logic ref_lost;
    logic div_stopped;

    msc_lock_detect #(.Width(10)) detector (
        .clk_ref(clk_ref), .reset_ref(reset),
        .clk_div(clk_div), .reset_div(reset_div),
        .clear(detector_clear), .n(n), .position(position), .at_rail(acc_at_rail),
        .count_loss(count_loss), .rail_loss(rail_loss),
        .ref_stopped(ref_stopped), .ref_lost(ref_lost), .div_stopped(div_stopped)
    );

    // sequencer
    logic [3:0] sequence_band;
    logic acc_load;
    logic [8:0] acc_preset;
    logic track;
    logic [1:0] gear;
    logic skew_load;
    logic servo_run;
    logic servo_background;
    logic sequence_inject;
    logic sequence_pump;
    logic sequence_bias;
    logic sequence_div_rst;
    logic skew_at_rail;
    logic skip_read;

    msc_sequencer #(
        .ResetCycles(ResetCycles), .DividerLead(DividerLead), .BandStart(BandStart), .DacStart(DacStart),
        .SettleCycles(SettleCycles), .BandWindow0(BandWindow0), .BandWindow1(BandWindow1),
        .BandWindow2(BandWindow2), .BandWindow3(BandWindow3),
        .FreqStart(FreqStart), .FreqStepCount(FreqStepCount),
        .FreqStep0(FreqStep0), .FreqStep1(FreqStep1), .FreqStep2(FreqStep2),
        .FreqStep3(FreqStep3), .FreqStep4(FreqStep4),
        .FreqWindow0(FreqWindow0), .FreqWindow1(FreqWindow1), .FreqWindow2(FreqWindow2),
        .FreqWindow3(FreqWindow3), .FreqWindow4(FreqWindow4),
        .InjectCycles(InjectCycles), .InjectGear(InjectGear),
        .NullCycles0(NullCycles0), .NullCycles1(NullCycles1), .NullCycles2(NullCycles2),
        .NullGear0(NullGear0), .NullGear1(NullGear1), .NullGear2(NullGear2),
        .LockGear(LockGear), .LockCycles(LockCycles), .SlewReads(SlewReads)
    ) sequencer (
        .clk(clk_ref), .reset(reset),
        .enable(enable), .manual(manual), .start(start), .restart(divide_written),
        .restart_on_loss(restart_on_loss), .background(background), .n(n),
        .count(count), .count_loss(count_loss), .rail_loss(rail_loss),
        .ref_stopped(ref_stopped), .div_stopped(div_stopped), .skew_at_rail(skew_at_rail),
        .skip_read(skip_read), .early(decision),
        .counter_restart(counter_restart), .detector_clear(detector_clear),
        .band(sequence_band), .acc_load(acc_load), .acc_preset(acc_preset),
        .track(track), .gear(gear), .skew_load(skew_load),
        .servo_run(servo_run), .servo_background(servo_background),
        .inject(sequence_inject), .cp_en(sequence_pump), .bias_en(sequence_bias),
        .div_rst(sequence_div_rst),
        .state(state), .locked(sequence_locked), .fail(fail), .fail_cause(fail_cause),
        .loss_event(loss_event), .last_count(last_count), .lock_time(lock_time)
    );

    // integral path
    logic [8:0] acc_code;

    msc_accumulator #(.ResetCode(DacStart), .DitherGear(DitherGear)) accumulator (
        .clk(clk_ref), .reset(reset), .load(acc_load), .enable(track), .hold(skip_read),
        .gear(gear), .early(decision), .preset(acc_preset),
        .code(acc_code), .fraction(fraction), .at_rail(acc_at_rail)
    );

    // skew servo and injection enable
    logic [7:0] servo_skew;
    logic settled;

    msc_skew_servo #(
        .SkipPeriod0(SkipPeriod0), .SkipPeriod1(SkipPeriod1), .SkipPeriod2(SkipPeriod2),
        .SkipPeriod3(SkipPeriod3), .BackgroundPeriod(BackgroundPeriod),
        .VoteLimit0(VoteLimit0), .VoteLimit1(VoteLimit1), .VoteLimit2(VoteLimit2),
        .VoteLimit3(VoteLimit3), .VoteBackground(VoteBackground)
    ) servo (
        .clk(clk_ref), .reset(reset), .load(skew_load), .preset(skew_set),
        .inject(manual ? manual_inject : sequence_inject), .track(track),
        .run(servo_run), .background(servo_background), .gear(gear), .early(decision),
        .skew(servo_skew), .inj_en(inj_en), .skip_read(skip_read),
        .settled(settled), .at_rail(skew_at_rail)
    );

    // outputs
    assign band = manual ? band_set : sequence_band;
    assign dac = manual ? dac_set : acc_code;
    assign skew_code = manual ? skew_set : servo_skew;
    assign cp_en = manual ? manual_pump : sequence_pump;
    assign bias_en = manual || sequence_bias;
    assign div_rst = !manual && sequence_div_rst;

    // LOCKED drops at once when CLK_REF stops, since no CLK_REF flop can clear it then
    assign locked = sequence_locked && !ref_lost;

endmodule
