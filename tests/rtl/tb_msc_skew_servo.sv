// Skew servo with the vote limits of msc_logic, directed cases and random stimulus.

`timescale 1ps / 1ps

module tb_msc_skew_servo;

    localparam int Period = 2500;
    localparam int Limit0 = 1;
    localparam int Limit1 = 2;
    localparam int Limit2 = 4;
    localparam int Limit3 = 8;
    localparam int LimitBackground = 8;

    logic clk = 1'b0;
    logic reset = 1'b1;
    logic load = 1'b0;
    logic [7:0] preset = 8'd128;
    logic inject = 1'b1;
    logic track = 1'b1;
    logic run = 1'b0;
    logic background = 1'b0;
    logic [1:0] gear = 2'd0;
    logic early = 1'b0;

    logic [7:0] skew;
    logic inj_en;
    logic skip_read;
    logic settled;
    logic at_rail;

    int passed = 0;
    int failed = 0;
    int seed = 917;

    msc_skew_servo #(
        .VoteLimit0(Limit0), .VoteLimit1(Limit1), .VoteLimit2(Limit2), .VoteLimit3(Limit3),
        .VoteBackground(LimitBackground)
    ) dut (.*);

    always #(Period / 2) clk = ~clk;

    // reference model
    int model_skew = 128;
    int votes = 0;
    int last_limit = 0;
    int phase = 0;
    bit [2:0] pipeline = '0;
    bit [63:0] history = '0;
    int filled = 0;
    int reads = 0;
    int model_steps = 0;

    function automatic int skip_period();
        if (background)
            return 256;
        return gear == 0 ? 2 : gear == 1 ? 4 : gear == 2 ? 16 : 128;
    endfunction

    function automatic int vote_limit();
        if (background)
            return LimitBackground;
        return gear == 0 ? Limit0 : gear == 1 ? Limit1 : gear == 2 ? Limit2 : Limit3;
    endfunction

    function automatic bit model_settled();
        int count;
        count = $countones(history);
        return filled == 64 && count >= 28 && count <= 36;
    endfunction

    always @(posedge clk) begin
        bit settled_now;
        bit taken;
        int counted;
        int limit;
        settled_now = model_settled();
        limit = vote_limit();
        if (reset || load) begin
            model_skew <= reset ? 128 : preset;
            votes <= 0;
            last_limit <= 0;
            phase <= 0;
            pipeline <= '0;
            history <= '0;
            filled <= 0;
        end else begin
            if (track && !pipeline[2]) begin
                history <= {history[62:0], early};
                if (filled < 64)
                    filled <= filled + 1;
            end

            taken = pipeline[2] && (!background || settled_now);
            counted = (!run || limit != last_limit ? 0 : votes) + (early ? 1 : -1);
            if (taken)
                reads++;
            if (taken && counted >= limit) begin
                if (model_skew < 255)
                    model_skew <= model_skew + 1;
                model_steps++;
            end else if (taken && counted <= -limit) begin
                if (model_skew > 0)
                    model_skew <= model_skew - 1;
                model_steps++;
            end
            last_limit <= limit;
            if (taken)
                votes <= counted >= limit || counted <= -limit ? 0 : counted;
            else if (!run || limit != last_limit)
                votes <= 0;

            if (!run)
                phase <= 0;
            else
                phase <= phase >= skip_period() - 1 ? 0 : phase + 1;
            pipeline <= {pipeline[1:0], run && inject && phase == skip_period() - 1
                                        && (!background || settled_now)};
        end
    end

    task automatic check(input string what, input bit condition);
        if (condition)
            passed++;
        else begin
            failed++;
            $display("FAIL at %0t ps: %s (skew %0d, model %0d, votes %0d, gear %0d, background %b)",
                     $time, what, skew, model_skew, votes, gear, background);
        end
    endtask

    always @(posedge clk) begin
        #100;
        check("outputs known", !$isunknown(skew) && !$isunknown(skip_read) && !$isunknown(settled)
                               && !$isunknown(at_rail));
        check("SKEW matches model", skew == model_skew);
        check("skip read matches model", skip_read == pipeline[2]);
        check("settled matches model", settled == model_settled());
        check("at_rail matches model", at_rail == (model_skew == 0 || model_skew == 255));
    end

    always @(negedge clk) begin
        #100;
        check("INJ_EN known", !$isunknown(inj_en));
        check("INJ_EN matches model", inj_en == (!reset && inject && !pipeline[0]));
    end

    // Stimulus moves 200 ps after the falling edge, clear of the INJ_EN flop.
    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
        #200;
    endtask

    task automatic start(input int code, input logic [1:0] selected, input bit in_background);
        load = 1'b1;
        preset = code;
        run = 1'b0;
        cycles(1);
        load = 1'b0;
        gear = selected;
        background = in_background;
        run = 1'b1;
    endtask

    // reads of a given pattern, normal decisions alternating so that tracking counts as settled
    bit pattern_on = 1'b0;
    bit [7:0] pattern = '0;
    int pattern_index = 0;
    bit toggle = 1'b0;

    always @(negedge clk) begin
        if (pattern_on) begin
            #150;
            if (dut.skip_read) begin
                early = pattern[pattern_index % 8];
                pattern_index++;
            end else begin
                toggle = !toggle;
                early = toggle;
            end
        end
    end

    initial begin
        int index;

        cycles(3);
        reset = 1'b0;
        cycles(2);
        check("reset code", skew == 128);

        // one step a read at gear 0, one per 2 reads at gear 1, one per 4 at gear 2
        start(100, 2'd0, 1'b0);
        early = 1'b1;
        cycles(43);
        check("gear 0: 20 reads, 20 steps", skew == 120);
        start(100, 2'd1, 1'b0);
        cycles(69);
        check("gear 1: 16 reads, 8 steps", skew == 108);
        start(100, 2'd2, 1'b0);
        early = 1'b0;
        cycles(145);
        check("gear 2: 8 reads, 2 steps", skew == 98);

        // reads of alternating sign never reach the limit
        start(100, 2'd2, 1'b0);
        pattern_on = 1'b1;
        pattern = 8'b01010101;
        pattern_index = 0;
        cycles(320);
        check("gear 2: alternating reads hold SKEW", skew == 100);

        // three EARLY reads at gear 2, then a gear change clears the count
        start(100, 2'd2, 1'b0);
        pattern = 8'b11111111;
        pattern_index = 0;
        wait (pattern_index == 3);
        cycles(2);
        check("gear 2: three reads, no step", skew == 100);
        gear = 2'd1;
        index = pattern_index;
        wait (pattern_index == index + 1);
        cycles(1);
        check("gear 1 after the change: one read, no step", skew == 100);
        wait (pattern_index == index + 2);
        cycles(1);
        check("gear 1 after the change: second read steps", skew == 101);

        // background: reads only while settled, one step per 8 reads
        start(100, 2'd3, 1'b1);
        pattern = 8'b11111111;
        pattern_index = 0;
        cycles(64 + 256 * 8 + 4);
        check("background: 8 reads, one step", skew == 101 && pattern_index == 8);
        pattern_on = 1'b0;
        early = 1'b1;
        cycles(1024);
        check("background: no skip while unsettled", skew == 101 && pattern_index == 8 && !settled);

        // rails
        start(254, 2'd0, 1'b0);
        early = 1'b1;
        cycles(10);
        check("SKEW holds at 255", skew == 255 && at_rail);
        start(1, 2'd0, 1'b0);
        early = 1'b0;
        cycles(10);
        check("SKEW holds at 0", skew == 0 && at_rail);

        // random stimulus
        reads = 0;
        model_steps = 0;
        repeat (40000) begin
            int draw;
            draw = $urandom(seed) % 1000;
            reset = draw < 2;
            load = draw >= 2 && draw < 6;
            preset = $urandom(seed);
            inject = draw % 97 != 0;
            track = draw % 11 != 0;
            run = draw % 131 != 0;
            if (draw % 150 == 0)
                gear = $urandom(seed);
            if (draw % 400 == 0)
                background = !background;
            // near-balanced decisions, so that background reads are taken too
            early = ($urandom(seed) % 100) < (background ? 52 : 60);
            cycles(1);
        end
        check("random run took reads and steps", reads > 500 && model_steps > 50);

        $display("%0d reads, %0d steps in the random run", reads, model_steps);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
