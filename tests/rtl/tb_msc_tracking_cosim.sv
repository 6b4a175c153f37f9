// Self-checking testbench of msc_tracking_cosim against a cycle model of the skips,
// the votes, the dither and the lock gear takeover.

`timescale 1ps / 1ps

module tb_msc_tracking_cosim;

    localparam int Period = 2500;
    localparam int Top = (1 << 17) - 1;

    logic clk = 1'b0;
    logic reset = 1'b1;
    logic load = 1'b0;
    logic inject = 1'b1;
    logic track_enable = 1'b0;
    logic [1:0] gear = 2'd0;
    logic servo_enable = 1'b0;
    logic early = 1'b0;
    logic early_next = 1'b0;
    logic [8:0] dac_preset = '0;
    logic [7:0] skew_preset = '0;

    wire [26:0] out_bits;
    wire [8:0] dac = out_bits[26:18];
    wire [7:0] skew = out_bits[17:10];
    wire inj_en = out_bits[9];
    wire at_rail = out_bits[8];
    wire [7:0] fraction = out_bits[7:0];

    int passed = 0;
    int failed = 0;
    int seed = 3307;

    msc_tracking_cosim dut (
        .in_bits({clk, reset, load, inject, track_enable, gear, servo_enable, early, dac_preset, skew_preset}),
        .out_bits(out_bits)
    );

    always #(Period / 2) clk = ~clk;

    // EARLY settles 30 to 100 ps after each rising edge.
    always @(posedge clk) begin
        #(30 + $urandom(seed) % 71);
        early = early_next;
    end

    // decision as the falling-edge flop takes it
    logic decision = 1'b0;

    always @(negedge clk or posedge reset)
        decision <= reset ? 1'b0 : early;

    // cycle model
    int value = 96 * 256;
    int residue = 0;
    int model_dac = 96;
    int model_skew = 128;
    int votes = 0;
    int limit_last = 0;
    int phase = 0;
    bit [2:0] pipeline = '0;
    int replaced[7];
    bit faster = 1'b0;
    int takeovers = 0;
    int skips = 0;
    int reads = 0;
    int highs = 0;

    function automatic int skip_period(input logic [1:0] selected);
        case (selected)
            2'd0: return 2;
            2'd1: return 4;
            2'd2: return 16;
            default: return 128;
        endcase
    endfunction

    function automatic int vote_limit(input logic [1:0] selected);
        case (selected)
            2'd0: return 1;
            2'd1: return 2;
            2'd2: return 4;
            default: return 8;
        endcase
    endfunction

    always @(posedge clk) begin
        if (reset || load) begin
            value <= reset ? 96 * 256 : dac_preset * 256 + 128;
            residue <= 0;
            model_dac <= reset ? 96 : dac_preset;
            for (int i = 0; i < 7; i++)
                replaced[i] <= reset ? 96 : dac_preset;
            faster <= 1'b0;
            model_skew <= reset ? 128 : skew_preset;
            votes <= 0;
            limit_last <= 0;
            phase <= 0;
            pipeline <= '0;
        end else begin
            int step;
            int next;
            int sum;
            int counted;
            int lowest;
            int highest;
            bit fresh;

            // accumulator, dither and takeover
            step = 256 >> (gear == 3 ? 8 : gear == 2 ? 5 : gear == 1 ? 2 : 0);
            if (track_enable && gear == 3 && faster) begin
                lowest = model_dac;
                highest = model_dac;
                for (int i = 0; i < 7; i++) begin
                    lowest = replaced[i] < lowest ? replaced[i] : lowest;
                    highest = replaced[i] > highest ? replaced[i] : highest;
                end
                value <= (lowest + highest) * 128;
                residue <= 0;
                model_dac <= (lowest + highest) / 2;
                faster <= 1'b0;
                takeovers++;
            end else if (track_enable && !pipeline[2]) begin
                for (int i = 6; i > 0; i--)
                    replaced[i] <= replaced[i - 1];
                replaced[0] <= model_dac;
                faster <= gear != 3;
                next = decision ? value - step : value + step;
                next = next < 0 ? 0 : next > Top ? Top : next;
                value <= next;
                if (gear >= 2) begin
                    sum = residue + next % 256;
                    residue <= sum % 256;
                    model_dac <= next / 256 + (sum >= 256 && next / 256 != 511 ? 1 : 0);
                end else begin
                    residue <= 0;
                    model_dac <= next / 256;
                end
            end else if (!track_enable) begin
                residue <= 0;
                model_dac <= value / 256;
            end

            // votes and SKEW
            fresh = !servo_enable || vote_limit(gear) != limit_last;
            counted = (fresh ? 0 : votes) + (decision ? 1 : -1);
            limit_last <= vote_limit(gear);
            if (pipeline[2]) begin
                reads++;
                if (counted >= vote_limit(gear)) begin
                    votes <= 0;
                    if (model_skew < 255)
                        model_skew <= model_skew + 1;
                end else if (counted <= -vote_limit(gear)) begin
                    votes <= 0;
                    if (model_skew > 0)
                        model_skew <= model_skew - 1;
                end else
                    votes <= counted;
            end else if (fresh)
                votes <= 0;

            // skip schedule
            if (!servo_enable)
                phase <= 0;
            else
                phase <= phase >= skip_period(gear) - 1 ? 0 : phase + 1;
            pipeline <= {pipeline[1:0], servo_enable && phase == skip_period(gear) - 1};
        end
    end

    task automatic check(input string what, input bit condition);
        if (condition)
            passed++;
        else begin
            failed++;
            $display("FAIL at %0t ps: %s (dac %0d, skew %0d, inj_en %b, model %0d.%0d skew %0d)",
                     $time, what, dac, skew, inj_en, value / 256, value % 256, model_skew);
        end
    endtask

    // DAC, fraction and at_rail are compared 100 ps after each rising edge, and SKEW
    // and INJ_EN 100 ps after each falling edge, which launches them.
    logic [7:0] skew_launched = 8'd128;

    always @(posedge clk) begin
        #100;
        check("outputs known", !$isunknown(dac) && !$isunknown(fraction) && !$isunknown(at_rail));
        check("DAC matches model", dac == model_dac);
        check("fraction matches model", fraction == value % 256);
        check("at_rail matches model", at_rail == (value == 0 || value == Top));
        check("SKEW still as launched on the falling edge", reset || skew == skew_launched);
    end

    always @(negedge clk) begin
        #100;
        check("SKEW and INJ_EN known", !$isunknown(skew) && !$isunknown(inj_en));
        check("SKEW matches model", skew == model_skew);
        check("INJ_EN matches model", inj_en == (!reset && !pipeline[0]));
        skew_launched = skew;
        if (!reset && !inj_en)
            skips++;
    end

    // Stimulus moves 200 ps after the falling edge, clear of the INJ_EN flop.
    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
        #200;
    endtask

    task automatic start(input int code, input int code_skew, input logic [1:0] selected);
        load = 1'b1;
        dac_preset = code;
        skew_preset = code_skew;
        cycles(1);
        load = 1'b0;
        gear = selected;
    endtask

    initial begin
        // reset
        cycles(3);
        check("reset values", dac == 96 && skew == 128 && inj_en == 1'b0);
        reset = 1'b0;
        cycles(2);
        check("injection on after reset", inj_en == 1'b1);

        // one skip in 2 at gear 0, EARLY all along
        start(300, 100, 2'd0);
        track_enable = 1'b1;
        servo_enable = 1'b1;
        early_next = 1'b1;
        skips = 0;
        reads = 0;
        cycles(40);
        check("20 skips in 40 cycles at gear 0", skips == 20);
        check("SKEW rises by one a skip read", skew > 100 && skew <= 120);
        check("DAC falls on normal decisions only", dac >= 278 && dac <= 281);

        // one skip in 4 at gear 1 and one in 32 at gear 2, LATE all along
        for (int selected = 1; selected < 3; selected++) begin
            start(200, 50, selected[1:0]);
            early_next = 1'b0;
            skips = 0;
            cycles(64);
            check($sformatf("skips at gear %0d", selected), skips == 64 / skip_period(selected[1:0]));
        end

        // SKEW steps once in 4 reads at gear 2, and the DAC dithers about the value
        start(200, 50, 2'd2);
        early_next = 1'b1;
        cycles(16 * 16 + 8);
        check("four SKEW steps in 16 reads at gear 2", skew == 54);
        track_enable = 1'b1;
        highs = 0;
        for (int cycle = 0; cycle < 64; cycle++) begin
            early_next = cycle % 2 == 0;
            cycles(1);
            if (dac != value / 256)
                highs++;
        end
        check("DAC dithers at gear 2", highs > 0 && highs < 64);

        // servo off holds SKEW and skips nothing
        start(200, 60, 2'd1);
        servo_enable = 1'b0;
        skips = 0;
        cycles(20);
        check("no skip with the servo off", skips == 0 && skew == 60);

        // a skip launched before the servo stops still holds the DAC
        start(200, 60, 2'd0);
        servo_enable = 1'b1;
        cycles(2);
        servo_enable = 1'b0;
        cycles(6);

        // SKEW rails
        start(250, 1, 2'd0);
        servo_enable = 1'b1;
        early_next = 1'b0;
        cycles(10);
        check("SKEW holds at 0", skew == 0);
        start(250, 254, 2'd0);
        early_next = 1'b1;
        cycles(10);
        check("SKEW holds at 255", skew == 255);

        // A stand-in ring between codes 300 and 301 parks gear 1 on both codes, and the
        // lock gear starts at 300 and a half and stays within 1/32 LSB of it.
        start(300, 100, 2'd1);
        track_enable = 1'b1;
        servo_enable = 1'b0;
        repeat (40) begin
            early_next = dac >= 301;
            cycles(1);
        end
        gear = 2'd3;
        early_next = dac >= 301;
        cycles(1);
        check("lock gear starts at 300 and a half", dac == 300 && fraction == 8'd128);
        highs = 0;
        repeat (64) begin
            early_next = dac >= 301;
            cycles(1);
            if (value < 300 * 256 + 120 || value > 300 * 256 + 136)
                highs++;
        end
        check("lock gear within 1/32 LSB of 300 and a half", highs == 0);

        // random stimulus
        takeovers = 0;
        repeat (20000) begin
            int draw;
            draw = $urandom(seed) % 1000;
            reset = draw < 2;
            load = draw >= 2 && draw < 10;
            dac_preset = $urandom(seed);
            skew_preset = $urandom(seed);
            track_enable = draw % 7 != 0;
            servo_enable = draw % 13 != 0;
            if (draw % 50 == 0)
                gear = $urandom(seed);
            early_next = $urandom(seed) % 2;
            cycles(1);
        end

        check($sformatf("takeovers in the random cycles (%0d)", takeovers), takeovers > 20);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "msc_tracking_cosim testbench failed");
        $finish;
    end

endmodule
