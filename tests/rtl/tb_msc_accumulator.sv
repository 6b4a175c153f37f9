// Self-checking testbench of msc_accumulator against an integer model, without
// the dither and with it from gear 2 as in msc_logic.

`timescale 1ps / 1ps

module tb_msc_accumulator;

    localparam int Period = 2500;
    localparam int Top = (1 << 17) - 1;

    logic clk = 1'b0;
    logic reset = 1'b1;
    logic load = 1'b0;
    logic enable = 1'b0;
    logic hold = 1'b0;
    logic [1:0] gear = 2'd3;
    logic early = 1'b0;
    logic [8:0] preset = '0;
    logic [8:0] code;
    logic [7:0] fraction;
    logic at_rail;
    logic [8:0] dithered_code;
    logic [7:0] dithered_fraction;
    logic dithered_at_rail;

    int highs = 0;
    int passed = 0;
    int failed = 0;
    int seed = 20240;
    int duty_fractions[5] = '{1, 37, 128, 200, 254};

    msc_accumulator dut (
        .clk(clk), .reset(reset), .load(load), .enable(enable),
        .hold(hold), .gear(gear), .early(early), .preset(preset),
        .code(code), .fraction(fraction), .at_rail(at_rail)
    );

    msc_accumulator #(.DitherGear(2)) dithered (
        .clk(clk), .reset(reset), .load(load), .enable(enable),
        .hold(hold), .gear(gear), .early(early), .preset(preset),
        .code(dithered_code), .fraction(dithered_fraction), .at_rail(dithered_at_rail)
    );

    always #(Period / 2) clk = ~clk;

    // reference models, 0 without the dither and 1 with it from gear 2
    // Each keeps the DAC code in force and the codes that its last 7 decisions
    // replaced, and on the first gear 3 edge after a faster decision it restarts at
    // (lowest + highest) * 128 of those 8.
    int value[2] = '{0, 0};
    int residue[2] = '{0, 0};
    int driven[2] = '{0, 0};
    int replaced[2][7];
    bit faster[2] = '{0, 0};
    bit took_over[2] = '{0, 0};
    int takeovers = 0;

    task automatic step_model(input int k);
        int step;
        int next;
        int sum;
        int lowest;
        int highest;
        took_over[k] = 1'b0;
        if (reset || load) begin
            value[k] = reset ? 0 : preset * 256 + 128;
            residue[k] = 0;
            driven[k] = reset ? 0 : preset;
            for (int i = 0; i < 7; i++)
                replaced[k][i] = driven[k];
            faster[k] = 1'b0;
        end else if (enable && gear == 3 && faster[k]) begin
            lowest = driven[k];
            highest = driven[k];
            for (int i = 0; i < 7; i++) begin
                lowest = replaced[k][i] < lowest ? replaced[k][i] : lowest;
                highest = replaced[k][i] > highest ? replaced[k][i] : highest;
            end
            value[k] = (lowest + highest) * 128;
            took_over[k] = 1'b1;
            takeovers += k;
            residue[k] = 0;
            driven[k] = value[k] / 256;
            faster[k] = 1'b0;
        end else if (enable && !hold) begin
            for (int i = 6; i > 0; i--)
                replaced[k][i] = replaced[k][i - 1];
            replaced[k][0] = driven[k];
            step = 256 >> (gear == 3 ? 8 : gear == 2 ? 5 : gear == 1 ? 2 : 0);
            next = early ? value[k] - step : value[k] + step;
            if (next < 0) next = 0;
            if (next > Top) next = Top;
            value[k] = next;
            if (k == 1 && gear >= 2) begin
                sum = residue[k] + next % 256;
                residue[k] = sum % 256;
                driven[k] = next / 256 + (sum >= 256 && next / 256 != 511 ? 1 : 0);
            end else begin
                residue[k] = 0;
                driven[k] = next / 256;
            end
            faster[k] = gear != 3;
        end else if (!enable) begin
            residue[k] = 0;
            driven[k] = value[k] / 256;
        end
    endtask

    always @(posedge clk) begin
        step_model(0);
        step_model(1);
    end

    task automatic check(input string what, input bit condition);
        if (condition)
            passed++;
        else begin
            failed++;
            $display("FAIL at %0t ps: %s (code %0d, at_rail %b, model %0d.%0d)",
                     $time, what, code, at_rail, value[0] / 256, value[0] % 256);
        end
    endtask

    // Compare 100 ps after every edge, long after the flops settle and before
    // the stimulus moves on the falling edge.
    always @(posedge clk) begin
        #100;
        check("outputs known", !$isunknown(code) && !$isunknown(at_rail));
        check("code matches model", code == value[0] / 256 && code == driven[0]);
        check("fraction matches model", fraction == value[0] % 256);
        check("at_rail matches model", at_rail == (value[0] == 0 || value[0] == Top));
        check("dithered outputs known", !$isunknown(dithered_code) && !$isunknown(dithered_at_rail));
        check("dithered code matches model", dithered_code == driven[1]);
        check("dithered code within one of the value",
              dithered_code == value[1] / 256 || (dithered_code == value[1] / 256 + 1 && value[1] / 256 != 511));
        check("dithered fraction and rail match model",
              dithered_fraction == value[1] % 256 && dithered_at_rail == (value[1] == 0 || value[1] == Top));
        if (dithered_code != code)
            highs++;
    end

    // no dither move on a held edge, unless it is the takeover
    logic [8:0] code_before;

    always @(posedge clk) begin
        code_before = dithered_code;
        #100;
        if (!reset && !load && enable && hold && !took_over[1])
            check("hold freezes the dithered code", dithered_code == code_before);
    end

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic expect_code(input string what, input int expected);
        @(posedge clk);
        #200;
        check(what, code == expected);
        @(negedge clk);
    endtask

    task automatic start(input int value, input bit gain);
        start_gear(value, gain ? 2'd1 : 2'd3);
    endtask

    task automatic start_gear(input int value, input logic [1:0] selected);
        load = 1'b1;
        preset = value;
        cycles(1);
        load = 1'b0;
        gear = selected;
        enable = 1'b1;
    endtask

    initial begin
        // reset from power-up, outputs unknown until the first edge
        reset = 1'b1;
        cycles(3);
        check("reset clears code", code == 0 && at_rail == 1'b1);
        reset = 1'b0;
        cycles(2);
        check("idle after reset holds zero", code == 0);

        // load
        start(256, 1'b1);
        enable = 1'b0;
        cycles(1);
        check("load sets preset", code == 256 && dut.value[7:0] == 8'd128);

        // high gain, both directions
        enable = 1'b1;
        early = 1'b0;
        cycles(1);
        check("one high step stays in the code", code == 256);
        expect_code("two high steps raise one code", 257);
        early = 1'b1;
        cycles(8);
        check("eight high steps lower two codes", code == 255 && dut.value[7:0] == 8'd0);

        // lock gear takeover: the last 8 decisions drove 255 and 256
        gear = 2'd3;
        early = 1'b0;
        cycles(1);
        check("takeover half-way between 255 and 256", code == 255 && fraction == 8'd128);

        // low gain, both directions
        cycles(127);
        check("127 low steps stay in the code", code == 255);
        expect_code("128 low steps raise one code", 256);
        early = 1'b1;
        cycles(1);
        check("one low step lowers one code", code == 255 && dut.value[7:0] == 8'd255);

        // hold
        enable = 1'b0;
        repeat (20) begin
            early = ~early;
            cycles(1);
        end
        check("enable low holds", code == 255 && dut.value[7:0] == 8'd255);

        // top rail at high gain
        start(511, 1'b1);
        early = 1'b0;
        cycles(1);
        check("top rail not yet reached", at_rail == 1'b0);
        cycles(1);
        check("top rail reached", code == 511 && at_rail == 1'b1 && dut.value == Top);
        cycles(10);
        check("top rail holds", code == 511 && at_rail == 1'b1);
        early = 1'b1;
        cycles(1);
        check("leaves top rail", code == 511 && at_rail == 1'b0);

        // top rail at low gain
        start(511, 1'b0);
        early = 1'b0;
        cycles(126);
        check("low gain short of top rail", at_rail == 1'b0);
        cycles(1);
        check("low gain reaches top rail", at_rail == 1'b1);
        cycles(5);
        check("low gain holds top rail", code == 511 && at_rail == 1'b1);

        // bottom rail at high gain
        start(0, 1'b1);
        early = 1'b1;
        cycles(1);
        check("bottom rail not yet reached", code == 0 && at_rail == 1'b0);
        cycles(1);
        check("bottom rail reached", code == 0 && at_rail == 1'b1);
        cycles(10);
        check("bottom rail holds", at_rail == 1'b1 && dut.value == 0);
        early = 1'b0;
        cycles(1);
        check("leaves bottom rail", at_rail == 1'b0);

        // bottom rail at low gain
        start(0, 1'b0);
        early = 1'b1;
        cycles(127);
        check("low gain short of bottom rail", at_rail == 1'b0);
        cycles(1);
        check("low gain reaches bottom rail", at_rail == 1'b1);

        // priorities
        load = 1'b1;
        preset = 9'd300;
        cycles(1);
        check("load wins over a step", code == 300 && dut.value[7:0] == 8'd128);
        reset = 1'b1;
        cycles(1);
        check("reset wins over load", code == 0);
        reset = 1'b0;
        load = 1'b0;

        // gear 0 steps one code, gear 2 one code in 32
        start_gear(200, 2'd0);
        early = 1'b0;
        cycles(3);
        check("gear 0 raises one code a step", code == 203 && fraction == 8'd128);
        early = 1'b1;
        cycles(5);
        check("gear 0 lowers one code a step", code == 198 && fraction == 8'd128);
        start_gear(200, 2'd2);
        early = 1'b0;
        cycles(15);
        check("gear 2 short of the next code", code == 200);
        cycles(1);
        check("gear 2 crosses into the next code", code == 201 && fraction == 8'd0);
        cycles(32);
        check("gear 2 takes 32 steps a code", code == 202 && fraction == 8'd0);

        // hold freezes the value at every gear
        for (int selected = 0; selected < 4; selected++) begin
            start_gear(300, selected[1:0]);
            hold = 1'b1;
            repeat (6) begin
                early = ~early;
                cycles(1);
            end
            check("hold keeps the preset", code == 300 && fraction == 8'd128);
            hold = 1'b0;
        end

        // gear 0 saturates at both rails
        start_gear(509, 2'd0);
        early = 1'b0;
        cycles(3);
        check("gear 0 reaches the top rail", code == 511 && at_rail == 1'b1);
        start_gear(1, 2'd0);
        early = 1'b1;
        cycles(2);
        check("gear 0 reaches the bottom rail", code == 0 && at_rail == 1'b1);

        // dither duty at gear 3, alternating reads about each fraction
        foreach (duty_fractions[index]) begin
            start_gear(200, 2'd3);
            early = duty_fractions[index] < 128;
            repeat (duty_fractions[index] < 128 ? 128 - duty_fractions[index] : duty_fractions[index] - 128)
                cycles(1);
            early = 1'b0;
            repeat (256) begin
                cycles(1);
                early = ~early;
            end
            highs = 0;
            repeat (256) begin
                cycles(1);
                early = ~early;
            end
            check($sformatf("duty of fraction %0d over 256 cycles", duty_fractions[index]),
                  highs == duty_fractions[index] || highs == duty_fractions[index] + 1);
            highs = 0;
            repeat (512) begin
                cycles(1);
                early = ~early;
            end
            check($sformatf("duty of fraction %0d and a half over 512 cycles", duty_fractions[index]),
                  highs == 2 * duty_fractions[index] + 1);
        end

        // dither duty at gear 2 with the value held between reads
        start_gear(100, 2'd2);
        early = 1'b0;
        cycles(1);
        highs = 0;
        repeat (256) begin
            hold = 1'b1;
            early = ~early;
            cycles(1);
            hold = 1'b0;
            cycles(1);
        end
        check("gear 2 duty of the mean fraction 132 over held edges", highs >= 262 && highs <= 266);

        // dither off at gears 0 and 1
        for (int selected = 0; selected < 2; selected++) begin
            start_gear(100, selected[1:0]);
            highs = 0;
            repeat (64) begin
                early = ~early;
                cycles(1);
            end
            check($sformatf("no dither at gear %0d", selected), highs == 0);
        end

        // dither at the rails
        start_gear(511, 2'd3);
        early = 1'b0;
        repeat (300) begin
            cycles(1);
            check("no dither past the top rail", dithered_code == 511);
        end
        start_gear(0, 2'd3);
        early = 1'b1;
        repeat (300) begin
            cycles(1);
            check("no dither below the bottom rail", dithered_code <= 1);
        end
        check("bottom rail without dither", dithered_code == 0 && dithered_at_rail == 1'b1);

        // back to the integer code when enable drops
        start_gear(300, 2'd3);
        early = 1'b0;
        cycles(200);
        enable = 1'b0;
        cycles(1);
        check("integer code after enable drops", dithered_code == code && code == 301);
        cycles(20);
        check("integer code holds without enable", dithered_code == 301);

        // takeover from gear 0 while slewing: 303 to 310 give 306.5
        start_gear(300, 2'd0);
        early = 1'b0;
        cycles(10);
        gear = 2'd3;
        cycles(1);
        check("takeover at 306 and a half", code == 306 && fraction == 8'd128);
        cycles(4);
        check("no second takeover", code == 306 && fraction == 8'd132);

        // takeover after 6 decisions, with the preset still in the window
        start_gear(300, 2'd0);
        cycles(6);
        gear = 2'd3;
        hold = 1'b1;
        cycles(1);
        hold = 1'b0;
        check("takeover on a held edge at 303", code == 303 && fraction == 8'd0);

        // takeover from the dithered gear 2, codes 200 and 201
        start_gear(200, 2'd2);
        repeat (64) begin
            early = ~early;
            cycles(1);
        end
        gear = 2'd3;
        cycles(1);
        check("dithered takeover at 200 and a half", dithered_code == 200 && dithered_fraction == 8'd128);
        check("takeover without dither at 200", code == 200 && fraction == 8'd0);

        // no takeover without a decision at a faster gear
        start_gear(200, 2'd1);
        gear = 2'd3;
        hold = 1'b1;
        cycles(1);
        hold = 1'b0;
        check("no takeover after a load", code == 200 && fraction == 8'd128);

        // random stimulus
        takeovers = 0;
        repeat (20000) begin
            int draw;
            draw = $urandom(seed) % 1000;
            seed = seed + 1;
            reset = draw < 2;
            load = draw >= 2 && draw < 10;
            preset = $urandom(seed);
            enable = draw % 7 != 0;
            gear = draw % 4;
            hold = draw % 11 == 0;
            early = draw % 2 == 0;
            cycles(1);
        end

        check($sformatf("takeovers in the random cycles (%0d)", takeovers), takeovers > 500);

        // reset mid-run
        start(400, 1'b1);
        cycles(5);
        reset = 1'b1;
        cycles(1);
        check("reset mid-run clears code", code == 0 && at_rail == 1'b1);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "msc_accumulator testbench failed");
        $finish;
    end

endmodule
