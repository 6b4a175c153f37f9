// Start-up sequencer of the ring, from bias start to declared lock.
//
// After RESET we pick the band by successive approximation and then the DAC code
// by a bidirectional search with shrinking, overlapping steps, both against the
// CLK_DIV count of a window of W reference cycles (target N W / 8). INJECT turns
// on injection, the charge pump and the accumulator at the coarse gear, NULL runs
// the skew servo while the gears shift down, and LOCK drops to the lock gear and
// declares lock after 64 cycles without a loss event. A rail reached with the
// count off target, or a SKEW rail, ends in FAIL until software starts again.

`timescale 1ps / 1ps

module msc_sequencer #(
    parameter int ResetCycles = 32,
    parameter int DividerLead = 8,
    parameter int SettleCycles = 2,
    parameter int BandWindow0 = 32,
    parameter int BandWindow1 = 32,
    parameter int BandWindow2 = 64,
    parameter int BandWindow3 = 64,
    parameter int BandStart = 8,
    parameter int DacStart = 96,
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
    parameter int TrackDelay = 2,
    parameter int NullCycles0 = 100,
    parameter int NullCycles1 = 32,
    parameter int NullCycles2 = 112,
    parameter int NullGear0 = 0,
    parameter int NullGear1 = 1,
    parameter int NullGear2 = 2,
    parameter int LockGear = 3,
    parameter int LockCycles = 64,
    parameter int SlewReads = 16
) (
    input  logic        clk,
    input  logic        reset,

    // control
    input  logic        enable,
    input  logic        manual,
    input  logic        start,
    input  logic        restart,
    input  logic        restart_on_loss,
    input  logic        background,
    input  logic [4:0]  n,

    // observations
    input  logic [9:0]  count,
    input  logic        count_loss,
    input  logic        rail_loss,
    input  logic        ref_stopped,
    input  logic        div_stopped,
    input  logic        skew_at_rail,
    input  logic        skip_read,
    input  logic        early,

    // counting
    output logic        counter_restart,
    output logic        detector_clear,

    // codes
    output logic [3:0]  band,
    output logic        acc_load,
    output logic [8:0]  acc_preset,
    output logic        track,
    output logic [1:0]  gear,
    output logic        skew_load,
    output logic        servo_run,
    output logic        servo_background,

    // analog controls
    output logic        inject,
    output logic        cp_en,
    output logic        bias_en,
    output logic        div_rst,

    // status
    output logic [2:0]  state,
    output logic        locked,
    output logic        fail,
    output logic [1:0]  fail_cause,
    output logic [3:0]  loss_event,
    output logic [9:0]  last_count,
    output logic [15:0] lock_time
);

    typedef enum logic [2:0] {
        Idle   = 3'd0,
        Reset  = 3'd1,
        Band   = 3'd2,
        Freq   = 3'd3,
        Inject = 3'd4,
        Null   = 3'd5,
        Lock   = 3'd6,
        Fail   = 3'd7
    } state_t;

    localparam logic [1:0] CauseBand = 2'd1;
    localparam logic [1:0] CauseDac = 2'd2;
    localparam logic [1:0] CauseSkew = 2'd3;

    state_t current;
    logic [9:0] timer;
    logic [2:0] step;
    logic [3:0] band_trial;
    logic [3:0] band_kept;
    logic [8:0] code;

    // step tables
    logic [9:0] window;
    logic [8:0] freq_step;
    logic [9:0] null_cycles;
    logic [1:0] null_gear;

    always_comb begin
        case (step)
            3'd0: begin freq_step = 9'(FreqStep0); window = 10'(FreqWindow0); end
            3'd1: begin freq_step = 9'(FreqStep1); window = 10'(FreqWindow1); end
            3'd2: begin freq_step = 9'(FreqStep2); window = 10'(FreqWindow2); end
            3'd3: begin freq_step = 9'(FreqStep3); window = 10'(FreqWindow3); end
            default: begin freq_step = 9'(FreqStep4); window = 10'(FreqWindow4); end
        endcase
        if (current == Band) begin
            case (step)
                3'd0: window = 10'(BandWindow0);
                3'd1: window = 10'(BandWindow1);
                3'd2: window = 10'(BandWindow2);
                default: window = 10'(BandWindow3);
            endcase
        end

        case (step)
            3'd0: begin null_cycles = 10'(NullCycles0); null_gear = 2'(NullGear0); end
            3'd1: begin null_cycles = 10'(NullCycles1); null_gear = 2'(NullGear1); end
            default: begin null_cycles = 10'(NullCycles2); null_gear = 2'(NullGear2); end
        endcase
    end

    // window timing
    // The counter restarts SettleCycles after a code change and the count is read
    // W + 1 cycles later, because the restart edge itself opens the window.
    logic window_done;
    logic signed [11:0] error;
    logic [9:0] target;

    assign counter_restart = (current == Band || current == Freq) && timer == 10'(SettleCycles);
    assign window_done = (current == Band || current == Freq)
                         && timer == 10'(SettleCycles) + window + 10'd1;
    assign target = 10'(n) * 10'(window[9:3]);
    assign error = $signed({2'b00, count}) - $signed({2'b00, target});

    // band decision
    logic [3:0] band_bit;
    logic [3:0] band_result;

    assign band_bit = 4'b1000 >> step;
    assign band_result = error <= 0 ? band_trial : band_kept;

    // DAC search step
    logic [9:0] raised;
    logic [9:0] lowered;
    logic [8:0] code_next;

    assign raised = {1'b0, code} + {1'b0, freq_step};
    assign lowered = {1'b0, code} - {1'b0, freq_step};

    assign code_next = error > 0 ? (lowered[9] ? 9'd0 : lowered[8:0])
                     : error < 0 ? (raised[9] ? 9'd511 : raised[8:0])
                     : code;

    logic freq_off_rail;
    assign freq_off_rail = (code_next == 9'd0 && error > 0) || (code_next == 9'd511 && error < 0);

    // SKEW still slewing
    // The first NULL stage lasts at least NullCycles0 and goes on while the last
    // SlewReads skip reads all carry one sign, so a large offset gets the time it
    // needs and a null beyond the SKEW range ends on a rail and in FAIL.
    logic [4:0] same_sign;
    logic last_sign;
    logic slewing;

    always_ff @(posedge clk) begin
        if (reset || current != Null) begin
            same_sign <= '0;
            last_sign <= 1'b0;
        end else if (skip_read) begin
            last_sign <= early;
            if (same_sign == '0 || early != last_sign)
                same_sign <= 5'd1;
            else if (same_sign != '1)
                same_sign <= same_sign + 1'b1;
        end
    end

    assign slewing = same_sign >= 5'(SlewReads);

    // loss in lock
    logic any_loss;
    assign any_loss = count_loss || rail_loss || ref_stopped || div_stopped;

    // next state
    state_t next;
    logic [1:0] cause_next;

    always_comb begin
        next = current;
        cause_next = fail_cause;

        case (current)
            Idle:
                if (enable && !manual)
                    next = Reset;
            Reset:
                if (timer == 10'(ResetCycles - 1))
                    next = Band;
            Band:
                if (window_done && step == 3'd3)
                    next = Freq;
            Freq:
                if (window_done && step == 3'(FreqStepCount - 1)) begin
                    if (freq_off_rail) begin
                        next = Fail;
                        cause_next = (band == 4'd0 && code_next == 9'd511)
                                     || (band == 4'd15 && code_next == 9'd0) ? CauseBand : CauseDac;
                    end else
                        next = Inject;
                end
            Inject:
                if (rail_loss) begin
                    next = Fail;
                    cause_next = CauseDac;
                end else if (timer == 10'(InjectCycles - 1))
                    next = Null;
            Null:
                if (skew_at_rail) begin
                    next = Fail;
                    cause_next = CauseSkew;
                end else if (rail_loss) begin
                    next = Fail;
                    cause_next = CauseDac;
                end else if (step == 3'd2 && timer == null_cycles - 1'b1)
                    next = Lock;
            Lock:
                if (skew_at_rail) begin
                    next = Fail;
                    cause_next = CauseSkew;
                end else if (any_loss && restart_on_loss)
                    next = Reset;
            Fail:
                if (start)
                    next = Reset;
            default:
                next = Idle;
        endcase

        if (restart && current != Idle && current != Fail)
            next = Reset;
        if (!enable || manual)
            next = Idle;
        if (next == Reset && current != Reset)
            cause_next = 2'd0;
    end

    // state and step registers
    logic entering;
    assign entering = next != current;

    always_ff @(posedge clk) begin
        if (reset) begin
            current <= Reset;
            timer <= '0;
            step <= '0;
            band_trial <= 4'(15 - BandStart);
            band_kept <= '0;
            code <= 9'(DacStart);
            fail_cause <= '0;
        end else begin
            current <= next;
            fail_cause <= cause_next;

            if (entering) begin
                timer <= '0;
                step <= '0;
            end else if (window_done) begin
                timer <= '0;
                step <= step + 1'b1;
            end else if (current == Null && timer >= null_cycles - 1'b1 && !(step == 3'd0 && slewing)) begin
                timer <= '0;
                step <= step + 1'b1;
            end else if (current == Lock && any_loss) begin
                timer <= '0;
            end else if (timer != '1)
                timer <= timer + 1'b1;

            // band trial, kept bits and DAC search code
            if (next == Band && current != Band) begin
                band_kept <= '0;
                band_trial <= 4'b1000;
            end else if (current == Band && window_done) begin
                band_kept <= band_result;
                band_trial <= band_result | (band_bit >> 1);
            end else if (next == Reset || next == Idle) begin
                band_kept <= '0;
                band_trial <= 4'(15 - BandStart);
            end

            if (next == Freq && current != Freq)
                code <= 9'(FreqStart);
            else if (current == Freq && window_done)
                code <= code_next;
            else if (next == Reset || next == Idle)
                code <= 9'(DacStart);
        end
    end

    assign band = ~band_trial;

    // accumulator
    assign acc_load = next == Reset || next == Idle || (next == Band && current != Band)
                      || (next == Freq && current != Freq) || (current == Freq && window_done);
    always_comb begin
        if (next == Freq && current != Freq)
            acc_preset = 9'(FreqStart);
        else if (current == Freq && window_done)
            acc_preset = code_next;
        else
            acc_preset = 9'(DacStart);
    end

    assign track = (current == Inject && timer >= 10'(TrackDelay)) || current == Null || current == Lock;

    always_comb begin
        case (current)
            Null: gear = null_gear;
            Lock: gear = 2'(LockGear);
            default: gear = 2'(InjectGear);
        endcase
    end

    // skew servo
    assign skew_load = current == Reset || current == Idle;
    assign servo_run = current == Null || (current == Lock && background);
    assign servo_background = current == Lock;

    // analog controls
    assign inject = current == Inject || current == Null || current == Lock;
    assign cp_en = inject;
    assign bias_en = current != Idle;
    // The divider and the counter start DividerLead cycles before BAND, so the first
    // band window never holds their start-up.
    assign div_rst = current == Idle || (current == Reset && timer < 10'(ResetCycles - DividerLead));

    // lock declaration and loss
    logic lock_clear;
    assign lock_clear = current != Lock || any_loss;
    assign detector_clear = (current != Inject && current != Null && current != Lock)
                            || (current == Lock && any_loss) || (next == Lock && current != Lock);

    always_ff @(posedge clk) begin
        if (reset)
            locked <= 1'b0;
        else
            locked <= current == Lock && next == Lock && !lock_clear && timer >= 10'(LockCycles - 1);
    end

    assign loss_event = current == Lock ? {div_stopped, ref_stopped, rail_loss, count_loss} : 4'd0;

    // status
    assign state = current;
    assign fail = current == Fail;

    always_ff @(posedge clk) begin
        if (reset)
            last_count <= '0;
        else if (window_done)
            last_count <= count;
    end

    // lock time, held from the first LOCKED after RESET
    logic declared;

    always_ff @(posedge clk) begin
        if (reset) begin
            lock_time <= '0;
            declared <= 1'b0;
        end else if (next == Reset && current != Reset) begin
            lock_time <= '0;
            declared <= 1'b0;
        end else begin
            if (locked)
                declared <= 1'b1;
            if (!locked && !declared && current != Idle && current != Fail && lock_time != '1)
                lock_time <= lock_time + 1'b1;
        end
    end

endmodule
