// Start-up sequence of msc_logic around a behavioural ring, from reset to lock or FAIL.

`timescale 1ps / 1fs

module tb_msc_logic_sequence;

    localparam int Period = 2500;
    localparam int LockBudget = 1080;

    logic clk_ref = 1'b0;
    logic clk_div = 1'b0;
    logic rst_n = 1'b1;
    logic early = 1'b0;
    logic [3:0] addr = '0;
    logic [15:0] wdata = '0;
    logic we = 1'b0;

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
    int seed = 4409;

    msc_logic dut (.*);

    always #(Period / 2) clk_ref = ~clk_ref;

    // ring model
    // The bank follows the typical ring bench (4.24 to 9.93 GHz in 16 bands, DAC span
    // 11.4%), scaled by gain for the corners. While injected within 40 ps of drift a
    // period the ring runs at exactly N times CLK_REF. The latch reads the drift since
    // the last pulse against a detector offset that SKEW moves by 0.25 ps a code, with
    // 0.2 ps rms of noise.
    int n = 16;
    real gain = 1.0;
    real offset_ps = 0.0;
    bit ring_on = 1'b1;
    int periods = 1;

    function automatic real ring_ghz();
        ring_ghz = gain * 9.93 * ((4.236 / 9.93) ** (band / 15.0)) * (1.0 + 0.114 * dac / 511.0);
    endfunction

    function automatic real drift_ps();
        drift_ps = Period - n * 1000.0 / ring_ghz();
    endfunction

    always begin
        if (!ring_on || div_rst !== 1'b0 || $isunknown(band) || $isunknown(dac)) begin
            clk_div = 1'b0;
            #(Period / 4);
        end else if (inj_en === 1'b1 && drift_ps() < 40.0 && drift_ps() > -40.0)
            #(4000.0 / (n * 0.4)) clk_div = ~clk_div;
        else
            #(4000.0 / ring_ghz()) clk_div = ~clk_div;
    end

    always @(posedge clk_ref) begin
        real noise;
        noise = $dist_normal(seed, 0, 200) / 1000.0;
        if (!$isunknown(band) && !$isunknown(dac) && !$isunknown(skew))
            #50 early = periods * drift_ps() - (offset_ps - 0.25 * (int'(skew) - 128)) + noise > 0.0;
        periods = inj_en === 1'b1 ? 1 : periods + 1;
    end

    // checks
    task automatic check(input string what, input bit condition);
        if (condition)
            passed++;
        else begin
            failed++;
            $display("FAIL: %s", what);
        end
    endtask

    // Registers are read over the bus, so the testbench runs on a gate netlist too.
    logic [15:0] value_read;

    task automatic read(input logic [3:0] where);
        addr = where;
        #1;
        value_read = rdata;
    endtask

    task automatic write(input logic [3:0] where, input logic [15:0] value);
        @(negedge clk_ref);
        addr = where;
        wdata = value;
        we = 1'b1;
        @(negedge clk_ref);
        we = 1'b0;
    endtask

    task automatic restart(input int divide, input real scale, input real offset);
        rst_n = 1'b0;
        n = divide;
        gain = scale;
        offset_ps = offset;
        repeat (3) @(negedge clk_ref);
        rst_n = 1'b1;

        // the registers leave reset two edges after rst_n rises
        repeat (2) @(negedge clk_ref);
        if (divide != 16)
            write(4'h1, 16'(divide));
    endtask

    // one start-up to lock, then 6000 cycles in lock with the background servo
    task automatic lock_case(input int divide, input real scale, input real offset);
        int cycles = 0;
        int null_code;
        string name;
        name = $sformatf("N %0d, gain %0.2f, offset %0.1f ps", divide, scale, offset);
        null_code = 128 + $rtoi(offset / 0.25);
        restart(divide, scale, offset);
        while (!locked && !fail && cycles < 3000) begin
            @(negedge clk_ref);
            cycles++;
        end
        read(4'hC);
        $display("%s: locked %b fail %b at %0d cycles (LOCK_TIME %0d), band %0d DAC %0d SKEW %0d null %0d",
                 name, locked, fail, cycles, value_read, band, dac, skew, null_code);
        check({name, ": locked"}, locked === 1'b1);
        check({name, ": LOCK_TIME within budget"}, value_read <= LockBudget);
        check({name, ": SKEW within 4 codes of the null"}, skew >= null_code - 4 && skew <= null_code + 4);
        repeat (6000) begin
            @(negedge clk_ref);
            if (locked !== 1'b1)
                break;
        end
        check({name, ": lock held 6000 cycles"}, locked === 1'b1);
        $display("%s: after 6000 cycles locked %b SKEW %0d DAC %0d", name, locked, skew, dac);
        check({name, ": SKEW still within 2 codes"}, skew >= null_code - 2 && skew <= null_code + 2);
        write(4'h6, 16'h0100);
    endtask

    task automatic fail_case(input string name, input real offset, input logic [1:0] cause);
        int cycles = 0;
        restart(16, 1.0, offset);
        while (!fail && cycles < 3000) begin
            @(negedge clk_ref);
            cycles++;
        end
        addr = 4'h6;
        #1;
        $display("%s: fail %b at %0d cycles, cause %0d, band %0d DAC %0d SKEW %0d",
                 name, fail, cycles, rdata[7:6], band, dac, skew);
        check({name, ": FAIL"}, fail === 1'b1 && locked === 1'b0);
        check({name, ": cause"}, rdata[7:6] === cause);
        check({name, ": injection and pump off"}, inj_en === 1'b0 && cp_en === 1'b0);
        repeat (50) @(negedge clk_ref);
        check({name, ": FAIL held"}, fail === 1'b1);
    endtask

    initial begin
        lock_case(16, 1.0, 5.0);
        lock_case(14, 1.0, 12.3);
        lock_case(18, 1.0, -12.3);
        lock_case(18, 1.2, 12.3);
        lock_case(14, 1.25, 12.3);
        lock_case(14, 0.85, -12.3);
        lock_case(18, 0.8, -12.3);
        lock_case(17, 1.1, 0.0);
        lock_case(15, 0.9, 8.0);

        // calibration that cannot succeed: the null lies beyond the SKEW range
        fail_case("offset of 40 ps", 40.0, 2'd3);

        // CLK_DIV stopped: the band and DAC searches run to their rails
        ring_on = 1'b0;
        fail_case("CLK_DIV stopped", 0.0, 2'd1);
        ring_on = 1'b1;

        // FAIL is left by a write of CTRL with ENABLE set
        write(4'h0, 16'h0007);
        @(negedge clk_ref);
        read(4'h6);
        check("CTRL write leaves FAIL for RESET", value_read[2:0] == 3'd1 && fail === 1'b0);

        // a loss without RESTART keeps LOCK, drops LOCKED and declares it again
        lock_case(16, 1.0, 3.0);
        write(4'h0, 16'h0003);
        ring_on = 1'b0;
        repeat (16) @(negedge clk_ref);
        ring_on = 1'b1;
        addr = 4'h6;
        #1;
        check("loss without RESTART: LOCKED low, LOSS with the CLK_DIV cause, still in LOCK",
              locked === 1'b0 && rdata[8] === 1'b1 && rdata[12] === 1'b1 && rdata[2:0] === 3'd6);
        repeat (100) @(negedge clk_ref);
        read(4'h6);
        check("loss without RESTART: LOCKED again", locked === 1'b1 && value_read[2:0] == 3'd6);
        write(4'h6, 16'h0100);
        addr = 4'h6;
        #1 check("LOSS cleared by a write of 1", rdata[12:8] === 5'd0);

        // ENABLE low holds everything off in IDLE
        write(4'h0, 16'h0000);
        @(negedge clk_ref);
        read(4'h6);
        check("IDLE with ENABLE low", value_read[2:0] == 3'd0 && bias_en === 1'b0 && div_rst === 1'b1
              && inj_en === 1'b0 && cp_en === 1'b0 && locked === 1'b0);
        write(4'h0, 16'h0007);

        // a write of N while locked starts again from RESET
        lock_case(16, 1.0, 2.0);
        write(4'h1, 16'd15);
        @(negedge clk_ref);
        read(4'h6);
        check("a write of N while locked restarts", value_read[2:0] == 3'd1 && locked === 1'b0);
        write(4'h1, 16'd19);
        addr = 4'h1;
        #1 check("N = 19 is refused", rdata === 16'd15);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
