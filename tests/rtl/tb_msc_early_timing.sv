// EARLY settling anywhere from 30 to 100 ps after the rising CLK_REF edge, against a run with EARLY at 50 ps.

`timescale 1ps / 1fs

module tb_msc_early_timing;

    localparam int Period = 2500;
    localparam int Half = Period / 2;
    localparam int ReferenceDelay = 50;
    localparam int Runs = 3;
    localparam int LogicCycles = 1800;
    localparam int TrackingCycles = 200;
    localparam int SkewQuiet = 200;
    localparam int CompareAfter = 600;

    // Clock insertion of each moving run. A flop that read EARLY on the rising edge would take
    // decision k at edge k with 120 ps, and at either edge with 40 ps, depending on the settling.
    function automatic int insertion(input int run);
        return run == 0 ? 0 : run == 1 ? 40 : 120;
    endfunction

    logic clk_ref = 1'b0;
    logic clk_div = 1'b0;
    logic rst_n = 1'b1;

    always #(Half) clk_ref = ~clk_ref;

    int passed = 0;
    int failed = 0;
    int seed = 5527;

    task automatic check(input string what, input bit condition);
        if (condition)
            passed++;
        else begin
            failed++;
            $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    // EARLY timing
    // Every cycle draws one settling time for the moving runs, and every tenth cycle is
    // pinned to 30 ps and every tenth but five to 100 ps.
    int cycle = 0;
    int settle = 30;
    int changes_at_30 = 0;
    int changes_at_100 = 0;
    int settle_low = 1000;
    int settle_high = 0;
    realtime last_rise = 0;

    always @(posedge clk_ref) begin
        last_rise = $realtime;
        cycle++;
        settle = cycle % 10 == 0 ? 30 : cycle % 10 == 5 ? 100 : 30 + $urandom(seed) % 71;
        settle_low = settle < settle_low ? settle : settle_low;
        settle_high = settle > settle_high ? settle : settle_high;
    end

    // msc_logic runs
    logic early_reference = 1'b0;
    logic early_moving = 1'b0;

    // index Runs is the reference, with no clock insertion
    wire [15:0] rdata [Runs + 1];
    wire [3:0] band [Runs + 1];
    wire [8:0] dac [Runs + 1];
    wire [7:0] skew [Runs + 1];
    wire inj_en [Runs + 1];
    wire cp_en [Runs + 1];
    wire locked [Runs + 1];
    wire fail [Runs + 1];
    wire div_rst;

    msc_logic reference (
        .clk_ref(clk_ref), .clk_div(clk_div), .rst_n(rst_n), .early(early_reference),
        .addr(4'h6), .wdata(16'h0000), .we(1'b0), .rdata(),
        .band(), .dac(), .skew(), .os(), .inj_en(), .cp_en(), .bias_en(), .div_rst(div_rst),
        .locked(), .fail()
    );

    for (genvar r = 0; r < Runs; r++) begin : moving
        wire clk_ref_late;
        wire clk_div_late;

        // Both clocks see the same insertion, so only EARLY moves against them.
        assign #(insertion(r)) clk_ref_late = clk_ref;
        assign #(insertion(r)) clk_div_late = clk_div;

        msc_logic dut (
            .clk_ref(clk_ref_late), .clk_div(clk_div_late), .rst_n(rst_n), .early(early_moving),
            .addr(4'h6), .wdata(16'h0000), .we(1'b0), .rdata(),
            .band(), .dac(), .skew(), .os(), .inj_en(), .cp_en(), .bias_en(), .div_rst(),
            .locked(), .fail()
        );

        assign rdata[r] = dut.rdata;
        assign band[r] = dut.band;
        assign dac[r] = dut.dac;
        assign skew[r] = dut.skew;
        assign inj_en[r] = dut.inj_en;
        assign cp_en[r] = dut.cp_en;
        assign locked[r] = dut.locked;
        assign fail[r] = dut.fail;
    end

    assign rdata[Runs] = reference.rdata;
    assign band[Runs] = reference.band;
    assign dac[Runs] = reference.dac;
    assign skew[Runs] = reference.skew;
    assign inj_en[Runs] = reference.inj_en;
    assign cp_en[Runs] = reference.cp_en;
    assign locked[Runs] = reference.locked;
    assign fail[Runs] = reference.fail;

    // ring model around the reference
    // As in the start-up testbench, the ring runs at N times CLK_REF while injected
    // within 40 ps of drift, and the latch reads the drift since the last pulse against
    // a detector offset that SKEW moves by 0.25 ps a code, with 0.2 ps rms of noise.
    int n = 16;
    real offset_ps = 4.0;
    int periods = 1;
    logic decided = 1'b0;

    function automatic real ring_ghz();
        ring_ghz = 9.93 * ((4.236 / 9.93) ** (band[Runs] / 15.0)) * (1.0 + 0.114 * dac[Runs] / 511.0);
    endfunction

    function automatic real drift_ps();
        drift_ps = Period - n * 1000.0 / ring_ghz();
    endfunction

    always begin
        if (div_rst !== 1'b0 || $isunknown(band[Runs]) || $isunknown(dac[Runs])) begin
            clk_div = 1'b0;
            #(Period / 4);
        end else if (inj_en[Runs] === 1'b1 && drift_ps() < 40.0 && drift_ps() > -40.0)
            #(4000.0 / (n * 0.4)) clk_div = ~clk_div;
        else
            #(4000.0 / ring_ghz()) clk_div = ~clk_div;
    end

    always @(posedge clk_ref) begin
        real noise;
        noise = $dist_normal(seed, 0, 200) / 1000.0;
        #10;
        if (!$isunknown(band[Runs]) && !$isunknown(dac[Runs]) && !$isunknown(skew[Runs]))
            decided = periods * drift_ps() - (offset_ps - 0.25 * (int'(skew[Runs]) - 128)) + noise > 0.0;
        periods = inj_en[Runs] === 1'b1 ? 1 : periods + 1;
    end

    always @(posedge clk_ref) begin
        #(ReferenceDelay) early_reference = decided;
    end

    always @(posedge clk_ref) begin
        int delay;
        delay = settle;
        #(delay);
        if (early_moving != decided) begin
            changes_at_30 += delay == 30;
            changes_at_100 += delay == 100;
        end
        early_moving = decided;
    end

    // tracking co-simulation runs
    // The loop bench's schedule: load, gear 0 from edge 4, skips from 12, gear 1 from 44,
    // and the lock gear without skips from 56, three times over with other targets.
    logic track_reset = 1'b1;
    logic track_load = 1'b0;
    logic track_enable = 1'b0;
    logic servo_enable = 1'b0;
    logic [1:0] gear = 2'd0;
    logic [8:0] dac_preset = 9'd296;
    logic [7:0] skew_preset = 8'd131;
    logic tracking_reference_early = 1'b0;
    logic tracking_moving_early = 1'b0;
    logic tracking_decided = 1'b0;
    wire [26:0] out_bits [Runs + 1];

    msc_tracking_cosim tracking_reference (
        .in_bits({clk_ref, track_reset, track_load, 1'b1, track_enable, gear, servo_enable,
                  tracking_reference_early, dac_preset, skew_preset}),
        .out_bits(out_bits[Runs])
    );

    for (genvar r = 0; r < Runs; r++) begin : tracking_moving
        wire clk_late;

        assign #(insertion(r)) clk_late = clk_ref;

        msc_tracking_cosim dut (
            .in_bits({clk_late, track_reset, track_load, 1'b1, track_enable, gear, servo_enable,
                      tracking_moving_early, dac_preset, skew_preset}),
            .out_bits(out_bits[r])
        );
    end

    // stand-in ring of the tracking runs, a DAC step of 0.65 ps a period
    real target_code = 300.4;
    real tracking_offset_ps = 1.5;
    int tracking_periods = 1;

    always @(posedge clk_ref) begin
        real noise;
        int code;
        int code_skew;
        noise = $dist_normal(seed, 0, 200) / 1000.0;
        #10;
        code = out_bits[Runs][26:18];
        code_skew = out_bits[Runs][17:10];
        tracking_decided = tracking_periods * 0.65 * (code - target_code)
                           - (tracking_offset_ps - 0.25 * (code_skew - 128)) + noise > 0.0;
        tracking_periods = out_bits[Runs][9] === 1'b1 ? 1 : tracking_periods + 1;
    end

    always @(posedge clk_ref) begin
        #(ReferenceDelay) tracking_reference_early = tracking_decided;
    end

    always @(posedge clk_ref) begin
        int delay;
        delay = settle;
        #(delay) tracking_moving_early = tracking_decided;
    end

    // state of every consumer
    `define ACCUMULATOR(i) {i.accumulator.value, i.accumulator.code, i.accumulator.at_rail}
    `define SERVO(i) {i.servo.skip_read, i.servo.votes, i.servo.skew, i.servo.settled, i.servo.early_count}
    `define DETECTOR(i) {i.detector.count_loss, i.detector.rail_loss, i.detector.div_stopped, i.detector.sum}
    `define SEQUENCER(i) {i.sequencer.current, i.sequencer.timer, i.sequencer.step, i.sequencer.same_sign, \
                          i.sequencer.locked}
    `define OUTPUTS(i) {rdata[i], band[i], dac[i], skew[i], inj_en[i], cp_en[i], locked[i], fail[i]}

    logic [63:0] accumulator_state [Runs + 1];
    logic [63:0] servo_state [Runs + 1];
    logic [63:0] detector_state [Runs + 1];
    logic [63:0] sequencer_state [Runs + 1];
    logic [63:0] output_state [Runs + 1];
    logic [63:0] tracking_state [Runs + 1];
    logic decision [Runs + 1];
    logic tracking_decision [Runs + 1];

    assign accumulator_state[Runs] = 64'(`ACCUMULATOR(reference));
    assign servo_state[Runs] = 64'(`SERVO(reference));
    assign detector_state[Runs] = 64'(`DETECTOR(reference));
    assign sequencer_state[Runs] = 64'(`SEQUENCER(reference));
    assign output_state[Runs] = 64'(`OUTPUTS(Runs));
    assign decision[Runs] = reference.decision;
    assign tracking_state[Runs] = 64'({out_bits[Runs], tracking_reference.accumulator.value,
                                       tracking_reference.skip_read, tracking_reference.servo.votes});
    assign tracking_decision[Runs] = tracking_reference.decision;

    for (genvar r = 0; r < Runs; r++) begin : states
        assign accumulator_state[r] = 64'(`ACCUMULATOR(moving[r].dut));
        assign servo_state[r] = 64'(`SERVO(moving[r].dut));
        assign detector_state[r] = 64'(`DETECTOR(moving[r].dut));
        assign sequencer_state[r] = 64'(`SEQUENCER(moving[r].dut));
        assign output_state[r] = 64'(`OUTPUTS(r));
        assign decision[r] = moving[r].dut.decision;
        assign tracking_state[r] = 64'({out_bits[r], tracking_moving[r].dut.accumulator.value,
                                        tracking_moving[r].dut.skip_read, tracking_moving[r].dut.servo.votes});
        assign tracking_decision[r] = tracking_moving[r].dut.decision;
    end

    // comparison with the reference
    // Every flop has settled 600 ps after either CLK_REF edge, with any insertion.
    int mismatches [6][Runs];
    string consumers [6] = '{"accumulator", "skew servo", "lock detector", "sequencer", "msc_logic outputs",
                             "tracking co-simulation"};

    task automatic compare();
        for (int r = 0; r < Runs; r++) begin
            mismatches[0][r] += accumulator_state[r] !== accumulator_state[Runs];
            mismatches[1][r] += servo_state[r] !== servo_state[Runs];
            mismatches[2][r] += detector_state[r] !== detector_state[Runs];
            mismatches[3][r] += sequencer_state[r] !== sequencer_state[Runs];
            mismatches[4][r] += output_state[r] !== output_state[Runs];
            mismatches[5][r] += tracking_state[r] !== tracking_state[Runs];
        end
    endtask

    initial
        foreach (mismatches[i, r])
            mismatches[i][r] = 0;

    always @(posedge clk_ref) begin
        #(CompareAfter) compare();
    end

    always @(negedge clk_ref) begin
        #(CompareAfter) compare();
    end

    // decision k at edge k + 1
    // Sampled just before each run's own rising edge, the flop that every consumer reads
    // must hold the decision that settled after the edge before.
    logic applied = 1'b0;
    logic tracking_applied = 1'b0;
    int late_decisions [Runs + 1];
    int late_tracking_decisions [Runs + 1];

    initial
        foreach (late_decisions[r]) begin
            late_decisions[r] = 0;
            late_tracking_decisions[r] = 0;
        end

    always @(posedge clk_ref) begin
        if (rst_n && cycle > 4)
            for (int r = 0; r <= Runs; r++) begin
                late_decisions[r] += decision[r] !== applied;
                late_tracking_decisions[r] += !track_reset && tracking_decision[r] !== tracking_applied;
            end
        #(CompareAfter);
        applied = decided;
        tracking_applied = tracking_decided;
    end

    // SKEW and INJ_EN quiet after the rising edge
    int early_switches = 0;

    for (genvar r = 0; r <= Runs; r++) begin : quiet
        always @(skew[r] or inj_en[r] or out_bits[r][17:9]) begin
            if (cycle > 1 && $realtime - last_rise < SkewQuiet) begin
                early_switches++;
                if (early_switches <= 10)
                    $display("SKEW or INJ_EN of run %0d moved %0t ps after the rising edge", r, $realtime - last_rise);
            end
        end
    end

    // events that the runs must contain
    int skip_reads = 0;
    int decisions = 0;
    int takeovers = 0;
    int tracking_skip_reads = 0;
    int tracking_takeovers = 0;
    int lock_cycles = 0;

    always @(posedge clk_ref) begin
        skip_reads += reference.skip_read;
        decisions += reference.track && !reference.skip_read;
        takeovers += reference.accumulator.takeover;
        tracking_skip_reads += tracking_reference.skip_read;
        tracking_takeovers += tracking_reference.accumulator.takeover;
        lock_cycles += locked[Runs] === 1'b1;
    end

    // tracking schedule, controls moved 200 ps after the falling edge
    task automatic tracking_run(input int code, input int code_skew, input real target, input real offset);
        dac_preset = code;
        skew_preset = code_skew;
        target_code = target;
        tracking_offset_ps = offset;
        for (int edge_count = 0; edge_count < TrackingCycles; edge_count++) begin
            @(negedge clk_ref);
            #200;
            track_reset = 1'b0;
            track_load = edge_count == 1;
            track_enable = edge_count >= 4;
            servo_enable = edge_count >= 12 && edge_count < 56;
            gear = edge_count >= 56 ? 2'd3 : edge_count >= 44 ? 2'd1 : 2'd0;
        end
    endtask

    initial begin
        #100 rst_n = 1'b0;
        repeat (3) @(negedge clk_ref);
        #300 rst_n = 1'b1;
        tracking_run(296, 131, 298.4, 1.5);
        tracking_run(305, 120, 306.7, -2.0);
        tracking_run(200, 140, 199.1, 3.0);
    end

    initial begin
        repeat (LogicCycles) @(posedge clk_ref);
        #(CompareAfter + 100);

        $display("EARLY settled %0d to %0d ps after the rising edge, %0d changes at 30 ps and %0d at 100 ps",
                 settle_low, settle_high, changes_at_30, changes_at_100);
        $display("reference: %0d decisions, %0d skip reads, %0d takeovers, %0d cycles LOCKED",
                 decisions, skip_reads, takeovers, lock_cycles);
        $display("tracking reference: %0d skip reads, %0d takeovers", tracking_skip_reads, tracking_takeovers);
        check("EARLY spans 30 to 100 ps", settle_low == 30 && settle_high == 100);
        check("EARLY changed at 30 ps and at 100 ps", changes_at_30 > 10 && changes_at_100 > 10);
        check("msc_logic reached LOCK with skip reads and a takeover",
              lock_cycles > 300 && skip_reads > 50 && takeovers == 1);
        check("tracking runs had skip reads and three takeovers", tracking_skip_reads > 30 && tracking_takeovers == 3);

        for (int r = 0; r < Runs; r++)
            foreach (consumers[i])
                check($sformatf("%s with %0d ps insertion as the reference (%0d samples differ)",
                                consumers[i], insertion(r), mismatches[i][r]),
                      mismatches[i][r] == 0);
        for (int r = 0; r <= Runs; r++) begin
            check($sformatf("msc_logic run %0d reads decision k at edge k + 1 (%0d edges off)", r, late_decisions[r]),
                  late_decisions[r] == 0);
            check($sformatf("tracking run %0d reads decision k at edge k + 1 (%0d edges off)", r,
                            late_tracking_decisions[r]),
                  late_tracking_decisions[r] == 0);
        end
        check($sformatf("SKEW and INJ_EN quiet for 200 ps after the rising edge (%0d moves)", early_switches),
              early_switches == 0);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
