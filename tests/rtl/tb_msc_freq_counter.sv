// Self-checking testbench of msc_freq_counter: the split counter, its Gray code and the window count.

`timescale 1ps / 1fs

module tb_msc_freq_counter;

    logic clk_ref = 1'b0;
    logic clk_div = 1'b0;
    logic reset_ref = 1'b1;
    logic reset_div = 1'b1;
    logic restart = 1'b0;
    logic [9:0] position;
    logic [9:0] count;

    int passed = 0;
    int failed = 0;

    msc_freq_counter dut (.*);

    always #1250 clk_ref = ~clk_ref;

    // CLK_DIV period in ps, changed by the test
    real half_period = 250.0;

    always #(half_period) clk_div = ~clk_div;

    task automatic check(input string what, input bit condition);
        if (condition)
            passed++;
        else begin
            failed++;
            if (failed < 20)
                $display("FAIL at %0t fs: %s", $time, what);
        end
    endtask

    // counter model in the CLK_DIV domain
    int edges = 0;
    logic [9:0] previous;

    always @(posedge clk_div) begin
        if (!reset_div) begin
            #1;
            edges++;
            previous = 10'(edges - 1);
            check("binary counts every edge", dut.binary == 10'(edges));
            check("Gray code of the previous count", dut.gray == (previous ^ (previous >> 1)));
        end
    end

    // Window counts: the restart edge opens a window of W reference cycles, and
    // the count one edge after it closes holds N W / 8 edges within one.
    task automatic window(input int cycles, input real ratio);
        int expected;
        @(negedge clk_ref);
        restart = 1'b1;
        @(negedge clk_ref);
        restart = 1'b0;
        repeat (cycles) @(negedge clk_ref);
        expected = $rtoi(cycles * ratio + 0.5);
        check($sformatf("window of %0d cycles at %0.3f edges a cycle: count %0d, expected %0d",
                        cycles, ratio, count, expected),
              int'(count) >= expected - 1 && int'(count) <= expected + 1);
    endtask

    initial begin
        repeat (3) @(negedge clk_ref);
        reset_ref = 1'b0;
        reset_div = 1'b0;
        repeat (4) @(negedge clk_ref);

        // 2 GHz, then N = 14 and N = 18 at 400 MHz, each over the windows the sequencer uses
        for (int n = 0; n < 3; n++) begin
            real ratio;
            ratio = n == 0 ? 5.0 : n == 1 ? 14.0 / 8 : 18.0 / 8;
            half_period = 2500.0 / ratio / 2;
            repeat (4) @(negedge clk_ref);
            window(32, ratio);
            window(64, ratio);
            window(128, ratio);
        end

        // position follows the count through the wrap of 1024
        half_period = 250.0;
        repeat (300) begin
            @(negedge clk_ref);
            check("position at most 3 reference cycles behind", (10'(edges) - position) <= 10'd16);
        end

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "msc_freq_counter testbench failed");
        $finish;
    end

endmodule
