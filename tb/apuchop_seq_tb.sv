// ============================================================================
// apuchop_seq_tb.sv -- self-checking testbench of the sequencer
// ============================================================================

`timescale 1ns / 1ps

module apuchop_seq_tb;

    localparam real PERIOD = 5000.0;
    localparam real HALF   = PERIOD / 2.0;
    localparam real STEP   = 5.0;
    localparam int  REPORT = 20;

    logic clk = 1'b1;
    logic pd;
    logic bias_en, chop_en, chop_clk, out_rst, ready;

    apuchop_seq dut (.*);

    int  failures = 0;
    int  checks   = 0;
    real release_time = -1.0;
    real edge_zero    = -1.0;
    real chop_rise    = -1.0;

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------
    always #(HALF) clk = ~clk;

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORT)
            $display("FAIL %0.3f us: %s", $realtime / 1000.0, message);
    endtask

    function automatic real next_fall(input real after);
        real fall;
        fall = $floor((after - HALF) / PERIOD) * PERIOD + HALF;
        while (fall <= after) fall += PERIOD;
        return fall;
    endfunction

    function automatic real next_rise(input real after);
        real rise;
        rise = $floor(after / PERIOD) * PERIOD;
        while (rise <= after) rise += PERIOD;
        return rise;
    endfunction

    task automatic release_pd();
        pd = 1'b0;
        release_time = $realtime;
        edge_zero = next_fall(release_time) + HALF;
        if (edge_zero - release_time < HALF || edge_zero - release_time > 3.0 * HALF)
            fail($sformatf("E0 %0.3f us after release", (edge_zero - release_time) / 1000.0));
    endtask

    task automatic assert_pd();
        pd = 1'b1;
        edge_zero = -1.0;
    endtask

    // Wait until a given offset from the next clk edge of the chosen polarity.
    task automatic wait_phase(input bit rising, input real offset);
        real target;
        target = rising ? next_rise($realtime) : next_fall($realtime);
        target += offset;
        if (target <= $realtime) target += PERIOD;
        #(target - $realtime);
    endtask

    // ------------------------------------------------------------------------
    // Reference and sampled comparison
    // ------------------------------------------------------------------------
    task automatic compare(input string name, input logic actual, input logic expected);
        checks++;
        if (actual !== expected)
            fail($sformatf("%s is %b, expected %b", name, actual, expected));
    endtask

    initial begin
        #(STEP / 2.0);
        forever begin
            real now;
            now = $realtime;
            if (pd) begin
                compare("bias_en",  bias_en,  1'b0);
                compare("chop_en",  chop_en,  1'b0);
                compare("chop_clk", chop_clk, 1'b0);
                compare("out_rst",  out_rst,  1'b0);
                compare("ready",    ready,    1'b0);
            end else begin
                compare("bias_en",  bias_en,  1'b1);
                compare("chop_en",  chop_en,  now >= edge_zero);
                compare("chop_clk", chop_clk, (now >= edge_zero) && clk);
                compare("out_rst",  out_rst,  now < edge_zero + HALF);
                compare("ready",    ready,    now >= edge_zero + 2.0 * PERIOD);
            end
            #(STEP);
        end
    end

    // ------------------------------------------------------------------------
    // Edge checks
    // ------------------------------------------------------------------------
    // Zero-width pulses escape the sampler, so every output edge is also
    // checked against the instant at which it may occur.
    always @(posedge out_rst)
        if (pd || $realtime != release_time)
            fail("out_rst rose away from the pd release");

    always @(posedge bias_en)
        if (pd || $realtime != release_time)
            fail("bias_en rose away from the pd release");

    always @(posedge chop_en)
        if (pd || $realtime != edge_zero)
            fail("chop_en rose away from E0");

    always @(posedge ready)
        if (pd || $realtime != edge_zero + 2.0 * PERIOD)
            fail("ready rose away from E0 + 2T");

    always @(negedge out_rst)
        if (!pd && $realtime != edge_zero + HALF)
            fail("out_rst fell away from E0 + T/2");

    always @(posedge chop_clk) begin
        if (pd || !clk || $realtime < edge_zero)
            fail("chop_clk rose outside a clk rising edge after E0");
        chop_rise = $realtime;
    end

    // A high phase may only be cut short by pd.
    always @(negedge chop_clk)
        if (!pd && $realtime - chop_rise != HALF)
            fail($sformatf("chop_clk high for %0.3f ns", $realtime - chop_rise));

    // ------------------------------------------------------------------------
    // Wake cases
    // ------------------------------------------------------------------------
    task automatic wake_and_sleep(input bit rising, input real offset, input real sleep_offset);
        wait_phase(rising, offset);
        release_pd();
        #(edge_zero - $realtime + 4.0 * PERIOD);
        wait_phase(1'b1, sleep_offset);
        assert_pd();
        #(3.0 * PERIOD);
    endtask

    task automatic pulse_during_wake(input real delay, input real width);
        wait_phase(1'b0, 10.0);
        release_pd();
        #(delay);
        assert_pd();
        #(width);
        release_pd();
        #(edge_zero - $realtime + 4.0 * PERIOD);
        wait_phase(1'b1, 1000.0);
        assert_pd();
        #(3.0 * PERIOD);
    endtask

    initial begin
        #1 pd = 1'b1;
        #(4.0 * PERIOD);

        // Release in the low phase, 10 ns after a falling edge (latest E0)
        wake_and_sleep(1'b0, 10.0, 1000.0);

        // Release in the high phase
        wake_and_sleep(1'b1, 10.0, 3000.0);

        // Release just before a falling edge (earliest E0)
        wake_and_sleep(1'b0, -2.0, 1000.0);

        // Release just before a rising edge
        wake_and_sleep(1'b1, -2.0, 2499.0);

        // pd pulses at E0 + 1 us (E0 is 7.49 us after release)
        pulse_during_wake(7490.0 + 1000.0, 20.0);
        pulse_during_wake(7490.0 + 1000.0, 1000.0);

        // pd pulses before E0, while out_rst is low, and before ready
        pulse_during_wake(1000.0, 20.0);
        pulse_during_wake(7490.0 + 3000.0, 20.0);
        pulse_during_wake(7490.0 + 7000.0, 1000.0);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
