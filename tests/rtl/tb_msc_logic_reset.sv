// Reset test of msc_logic: every output known and at its reset value from any state.

`timescale 1ps / 1fs

module tb_msc_logic_reset;

    localparam int Period = 2500;

    logic clk_ref = 1'b0;
    logic clk_div = 1'b0;
    logic rst_n = 1'bx;
    logic early = 1'bx;
    logic [3:0] addr = 4'bx;
    logic [15:0] wdata = 16'bx;
    logic we = 1'bx;

    logic [15:0] rdata;
    logic [3:0] band;
    logic [8:0] dac;
    logic [7:0] skew;
    logic [4:0] os;
    logic inj_en;
    logic cp_en;
    logic bias_en;
    logic div_rst;
    logic locked;
    logic fail;

    int passed = 0;
    int failed = 0;
    int x_outputs = 0;
    int seed = 7151;

    msc_logic dut (.*);

    always #(Period / 2) clk_ref = ~clk_ref;

    // ring model
    // The ring runs at N times CLK_REF while injected and near the target, else at
    // the band and DAC frequency, and the latch reads the drift since the last pulse
    // against a detector offset that SKEW moves by 0.25 ps a code.
    int n = 16;
    bit ring_on = 1'b1;
    real offset_ps = 3.0;
    int periods = 1;

    function automatic real ring_ghz(input logic [3:0] b, input logic [8:0] code);
        ring_ghz = 9.93 * ((4.236 / 9.93) ** (b / 15.0)) * (1.0 + 0.114 * code / 511.0);
    endfunction

    function automatic real drift_ps();
        drift_ps = Period - n * 1000.0 / ring_ghz(band, dac);
    endfunction

    always begin
        if (!ring_on || div_rst !== 1'b0 || $isunknown(band) || $isunknown(dac)) begin
            clk_div = 1'b0;
            #(Period / 4);
        end else if (inj_en === 1'b1 && drift_ps() < 40.0 && drift_ps() > -40.0)
            #(4000.0 / (n * 0.4)) clk_div = ~clk_div;
        else
            #(4000.0 / ring_ghz(band, dac)) clk_div = ~clk_div;
    end

    always @(posedge clk_ref) begin
        if (!$isunknown(band) && !$isunknown(dac) && !$isunknown(skew)) begin
            real noise;
            noise = $dist_normal(seed, 0, 200) / 1000.0;
            #50 early = periods * drift_ps() - (offset_ps - 0.25 * (int'(skew) - 128)) + noise > 0.0;
        end
        periods = inj_en === 1'b1 ? 1 : periods + 1;
    end

    // checks
    task automatic check(input string what, input bit condition);
        if (condition)
            passed++;
        else begin
            failed++;
            $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    function automatic int unknown_bits(input logic [63:0] value, input int width);
        int total = 0;
        for (int i = 0; i < width; i++)
            if (value[i] === 1'bx || value[i] === 1'bz)
                total++;
        return total;
    endfunction

    task automatic count_unknown(input string when);
        int found;
        found = unknown_bits(band, 4) + unknown_bits(dac, 9) + unknown_bits(skew, 8)
                + unknown_bits(os, 5) + unknown_bits(inj_en, 1) + unknown_bits(cp_en, 1)
                + unknown_bits(bias_en, 1) + unknown_bits(div_rst, 1) + unknown_bits(locked, 1)
                + unknown_bits(fail, 1);
        for (int a = 0; a < 16; a++) begin
            addr = a[3:0];
            #1;
            found += unknown_bits(rdata, 16);
        end
        x_outputs += found;
        check($sformatf("%s: no unknown output bit (%0d found)", when, found), found == 0);
    endtask

    task automatic expect_reset_values(input string when);
        check({when, ": band 8"}, band === 4'd8);
        check({when, ": DAC 96"}, dac === 9'd96);
        check({when, ": SKEW 128"}, skew === 8'd128);
        check({when, ": OS 16"}, os === 5'd16);
        check({when, ": injection, pump and lock off"},
              inj_en === 1'b0 && cp_en === 1'b0 && locked === 1'b0 && fail === 1'b0);
        check({when, ": bias on, divider in reset"}, bias_en === 1'b1 && div_rst === 1'b1);
        addr = 4'h0;
        #1 check({when, ": CTRL reads 0x0007"}, rdata === 16'h0007);
        addr = 4'h1;
        #1 check({when, ": DIVIDE reads 16"}, rdata === 16'd16);
        addr = 4'h6;
        #1 check({when, ": STATUS reads RESET with no flag"}, rdata === 16'h0001);
    endtask

    // The state is read through STATUS, so the testbench runs on a gate netlist too.
    logic [2:0] state;

    task automatic read_state();
        addr = 4'h6;
        #1;
        state = rdata[2:0];
    endtask

    // reset from the present state, with the bus still toggling
    task automatic apply_reset(input string when);
        @(negedge clk_ref);
        #($urandom(seed) % 1000);
        rst_n = 1'b0;
        repeat (4) begin
            @(negedge clk_ref);
            random_write();
        end
        we = 1'b0;
        count_unknown({when, ", reset held"});
        expect_reset_values({when, ", reset held"});
        rst_n = 1'b1;
        repeat (4) @(negedge clk_ref);
        count_unknown({when, ", after release"});
        read_state();
        check({when, ": RESET or BAND after release"}, state == 3'd1 || state == 3'd2);
    endtask

    task automatic random_write();
        addr = $urandom(seed);
        wdata = $urandom(seed);
        we = $urandom(seed) % 2;
    endtask

    task automatic write(input logic [3:0] where, input logic [15:0] value);
        @(negedge clk_ref);
        addr = where;
        wdata = value;
        we = 1'b1;
        @(negedge clk_ref);
        we = 1'b0;
    endtask

    task automatic run_until(input logic [2:0] wanted, input int limit);
        int waited = 0;
        read_state();
        while (state != wanted && waited < limit) begin
            @(negedge clk_ref);
            waited++;
            read_state();
        end
        check($sformatf("state %0d reached within %0d cycles", wanted, limit), state == wanted);
    endtask

    initial begin
        // power-up with every flop unknown
        repeat (2) @(negedge clk_ref);
        rst_n = 1'b0;
        repeat (4) @(negedge clk_ref);
        we = 1'b0;
        count_unknown("power-up, reset held");
        expect_reset_values("power-up, reset held");
        rst_n = 1'b1;
        repeat (4) @(negedge clk_ref);
        count_unknown("power-up, after release");

        // mid band search
        run_until(3'd2, 100);
        repeat (100) @(negedge clk_ref);
        apply_reset("mid band search");

        // locked, with the background servo running
        run_until(3'd6, 1500);
        repeat (80) @(negedge clk_ref);
        check("locked before reset", locked === 1'b1);
        apply_reset("locked");

        // FAIL with CLK_DIV stopped, so the band and DAC searches run to their rails
        ring_on = 1'b0;
        run_until(3'd7, 1500);
        check("FAIL before reset", fail === 1'b1);
        ring_on = 1'b1;
        apply_reset("FAIL");

        // manual mode with injection and the pump on
        write(4'h2, 16'd3);
        write(4'h3, 16'd400);
        write(4'h4, 16'd20);
        write(4'h0, 16'h003f);
        repeat (20) @(negedge clk_ref);
        check("manual codes on the outputs", band === 4'd3 && dac === 9'd400 && skew === 8'd20);
        apply_reset("manual");

        // random bus writes in every state
        for (int round = 0; round < 6; round++) begin
            repeat (150 + 150 * round) begin
                @(negedge clk_ref);
                random_write();
            end
            apply_reset($sformatf("random writes %0d", round));
        end

        // reset held while CLK_REF stops and starts again
        @(negedge clk_ref);
        rst_n = 1'b0;
        force clk_ref = 1'b0;
        #(Period * 10);
        release clk_ref;
        repeat (4) @(negedge clk_ref);
        count_unknown("stopped CLK_REF, reset held");
        expect_reset_values("stopped CLK_REF, reset held");
        rst_n = 1'b1;
        repeat (4) @(negedge clk_ref);
        count_unknown("stopped CLK_REF, after release");

        $display("x_outputs = %0d", x_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
