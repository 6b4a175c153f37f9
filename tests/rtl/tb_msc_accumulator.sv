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

    int model = 0;
    int residue = 0;
    int model_dithered = 0;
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

    // reference model
    always @(posedge clk) begin
        if (reset) begin
            model <= 0;
            residue <= 0;
            model_dithered <= 0;
        end else if (load) begin
            model <= preset * 256 + 128;
            residue <= 0;
            model_dithered <= preset;
        end else if (enable && !hold) begin
            int step;
            int next;
            int sum;
            step = 256 >> (gear == 3 ? 8 : gear == 2 ? 5 : gear == 1 ? 2 : 0);
            next = early ? model - step : model + step;
            if (next < 0) next = 0;
            if (next > Top) next = Top;
            model <= next;
            if (gear >= 2) begin
                sum = residue + next % 256;
                residue <= sum % 256;
                model_dithered <= next / 256 + (sum >= 256 && next / 256 != 511 ? 1 : 0);
            end else begin
                residue <= 0;
                model_dithered <= next / 256;
            end
        end else if (!enable) begin
            residue <= 0;
            model_dithered <= model / 256;
        end
    end

    task automatic check(input string what, input bit condition);
        if (condition)
            passed++;
        else begin
            failed++;
            $display("FAIL at %0t ps: %s (code %0d, at_rail %b, model %0d.%0d)",
                     $time, what, code, at_rail, model / 256, model % 256);
        end
    endtask

    // Compare 100 ps after every edge, long after the flops settle and before
    // the stimulus moves on the falling edge.
    always @(posedge clk) begin
        #100;
        check("outputs known", !$isunknown(code) && !$isunknown(at_rail));
        check("code matches model", code == model[16:8]);
        check("fraction matches model", fraction == model[7:0]);
        check("at_rail matches model", at_rail == (model == 0 || model == Top));
        check("dithered outputs known", !$isunknown(dithered_code) && !$isunknown(dithered_at_rail));
        check("dithered code matches model", dithered_code == model_dithered);
        check("dithered code within one of the value",
              dithered_code == code || (dithered_code == code + 1 && code != 511));
        check("dithered fraction and rail match", dithered_fraction == fraction && dithered_at_rail == at_rail);
        if (dithered_code != code)
            highs++;
    end

    // no dither move on a held edge
    logic [8:0] code_before;

    always @(posedge clk) begin
        code_before = dithered_code;
        #100;
        if (!reset && !load && enable && hold)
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

        // low gain, both directions
        gear = 2'd3;
        early = 1'b0;
        cycles(255);
        check("255 low steps stay in the code", code == 255);
        expect_code("256 low steps raise one code", 256);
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

        // random stimulus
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
