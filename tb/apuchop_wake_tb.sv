// ============================================================================
// apuchop_wake_tb.sv -- sequencer with the real-number model of apuchop
// ============================================================================

`timescale 1ns / 1ps

module apuchop_wake_tb;

    localparam real PERIOD  = 5000.0;
    localparam real HALF    = PERIOD / 2.0;
    localparam real STEP    = 10.0;
    localparam real SETTLE  = 0.005;
    localparam real READING = 0.02;
    localparam real HOLD_V  = 10e-6;
    localparam real VICM    = 1.1;
    localparam real VIN     = 0.02;
    localparam int  REPORT  = 20;

    logic clk = 1'b1;
    logic pd;
    real  vinp = VICM;
    real  vinn = VICM;
    real  vcm  = 0.85;
    real  voutp, voutn, isupply_ua;
    logic ready;

    apuchop_model dut (.*);

    int  failures = 0;
    int  checks   = 0;
    real gain_ratio;
    real ipd_ua;

    real release_time = -1.0;
    real ready_time   = -1.0;

    // Awake interval from ready on
    bit  ready_seen = 1'b0;
    real vout_ready;
    real vout_low;
    real vout_high;

    // Stopped clock
    int  hold_halves = 0;
    bit  holding     = 1'b0;
    bit  hold_output = 1'b0;
    real vout_held;

    function automatic real vdiff();
        return voutp - voutn;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORT)
            $display("FAIL %0.3f us: %s", $realtime / 1000.0, message);
    endtask

    task automatic check(input bit good, input string message);
        checks++;
        if (!good) fail(message);
    endtask

    function automatic real plusarg(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "apuchop_wake_tb: +%s=VALUE is missing", name);
        return value;
    endfunction

    // ------------------------------------------------------------------------
    // Clock with holds
    // ------------------------------------------------------------------------
    // Each skipped toggle holds clk for one more half period. Holds are whole
    // periods, so every later edge stays on the grid, shifted by the hold.
    initial forever begin
        #(HALF);
        if (hold_halves > 0) hold_halves--;
        else clk = ~clk;
    end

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

    task automatic wait_phase(input bit rising, input real offset);
        real target;
        target = rising ? next_rise($realtime) : next_fall($realtime);
        target += offset;
        if (target <= $realtime) target += PERIOD;
        #(target - $realtime);
    endtask

    // Holds clk at its present level for a whole number of periods. Call it
    // clear of an edge, so that the next toggle is the one skipped.
    task automatic hold_clock(input int periods);
        if (ready_time > $realtime) ready_time += periods * PERIOD;
        vout_held   = vdiff();
        hold_output = dut.seq.out_rst || ready;
        holding     = 1'b1;
        hold_halves = 2 * periods;
        #(periods * PERIOD);
        check(!hold_output || magnitude(vdiff() - vout_held) <= HOLD_V,
              $sformatf("output moved from %0.6f V to %0.6f V while clk was held",
                        vout_held, vdiff()));
        holding = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // pd and input
    // ------------------------------------------------------------------------
    task automatic release_pd();
        real edge_zero;
        pd = 1'b0;
        release_time = $realtime;
        edge_zero    = next_fall(release_time) + HALF;
        ready_time   = edge_zero + 2.0 * PERIOD;
        ready_seen   = 1'b0;
    endtask

    // Ends an awake interval. The output at its end is the final value, and
    // every output from ready on must lie within 0.5 % of it.
    task automatic assert_pd();
        real final_value, expected;
        if (ready_seen) begin
            final_value = vdiff();
            expected    = gain_ratio * (vinp - vinn);
            check(magnitude(vout_ready - final_value) <= SETTLE * magnitude(final_value),
                  $sformatf("output %0.6f V at ready, final %0.6f V", vout_ready, final_value));
            check(magnitude(vout_low - final_value) <= SETTLE * magnitude(final_value)
                  && magnitude(vout_high - final_value) <= SETTLE * magnitude(final_value),
                  $sformatf("output from %0.6f to %0.6f V after ready, final %0.6f V",
                            vout_low, vout_high, final_value));
            check(magnitude(final_value - expected) <= READING * magnitude(expected),
                  $sformatf("final output %0.6f V for %0.6f V expected", final_value, expected));
        end
        pd = 1'b1;
        ready_time = -1.0;
        ready_seen = 1'b0;
    endtask

    task automatic set_input(input real vin);
        vinp = VICM + vin / 2.0;
        vinn = VICM - vin / 2.0;
    endtask

    // ------------------------------------------------------------------------
    // Edge checks
    // ------------------------------------------------------------------------
    always @(posedge ready) begin
        check(!pd && $realtime == ready_time,
              $sformatf("ready rose %0.3f us after release, expected %0.3f us",
                        ($realtime - release_time) / 1000.0, (ready_time - release_time) / 1000.0));
        check(isupply_ua > ipd_ua, $sformatf("supply %0.3f uA at ready", isupply_ua));
        ready_seen = 1'b1;
        vout_ready = vdiff();
        vout_low   = vout_ready;
        vout_high  = vout_ready;
    end

    always @(negedge ready)
        if (!pd) fail("ready fell without pd");

    // pd must act within the same instant, so the check waits 1 ps.
    always @(posedge pd) begin
        #0.001;
        check(ready === 1'b0, "ready still high after pd rose");
        check(magnitude(isupply_ua - ipd_ua) <= 1e-6 * ipd_ua,
              $sformatf("supply %0.3f uA after pd rose, sleep figure %0.3f uA", isupply_ua, ipd_ua));
    end

    always @(dut.seq.bias_en or dut.seq.chop_en or dut.seq.chop_clk or dut.seq.out_rst or ready)
        if (holding) fail("a sequencer output changed while clk was held");

    // ------------------------------------------------------------------------
    // Sampled checks
    // ------------------------------------------------------------------------
    initial begin
        #(STEP / 2.0);
        forever begin
            if (pd === 1'b1) begin
                check(ready === 1'b0, "ready high in power-down");
                check(magnitude(isupply_ua - ipd_ua) <= 1e-6 * ipd_ua,
                      $sformatf("supply %0.3f uA in power-down", isupply_ua));
            end else if (pd === 1'b0) begin
                check(ready === ($realtime >= ready_time),
                      $sformatf("ready is %b, due at %0.3f us", ready, ready_time / 1000.0));
                if (ready_seen) begin
                    if (vdiff() < vout_low)  vout_low  = vdiff();
                    if (vdiff() > vout_high) vout_high = vdiff();
                end
            end
            #(STEP);
        end
    end

    // ------------------------------------------------------------------------
    // Wake cases
    // ------------------------------------------------------------------------
    task automatic pulse_during_wake(input real delay, input real width, input real vin);
        set_input(vin);
        wait_phase(1'b0, 10.0);
        release_pd();
        #(delay);
        assert_pd();
        #(width);
        release_pd();
        #(ready_time - $realtime + 4.0 * PERIOD);
        wait_phase(1'b1, 1000.0);
        assert_pd();
        #(3.0 * PERIOD);
    endtask

    initial begin
        gain_ratio = plusarg("gain_ratio");
        ipd_ua     = plusarg("ipd_ua");
        #1 pd = 1'b1;
        #(4.0 * PERIOD);

        // Latest E0, clk held low before E0, high and low after ready
        set_input(VIN);
        wait_phase(1'b0, 10.0);
        release_pd();
        #1000.0;
        hold_clock(4);
        #(ready_time - $realtime + 4.0 * PERIOD);
        wait_phase(1'b1, 10.0);
        hold_clock(4);
        #(2.0 * PERIOD);
        wait_phase(1'b0, 10.0);
        hold_clock(4);
        #(2.0 * PERIOD);
        wait_phase(1'b1, 1000.0);
        assert_pd();
        #(3.0 * PERIOD);

        // Release in the high phase, clk held high while the output is reset
        set_input(-VIN);
        wait_phase(1'b1, 10.0);
        release_pd();
        wait_phase(1'b1, 10.0);
        hold_clock(3);
        #(ready_time - $realtime + 4.0 * PERIOD);
        wait_phase(1'b0, 1000.0);
        assert_pd();
        #(3.0 * PERIOD);

        // Earliest E0, pd just before a falling edge
        set_input(VIN);
        wait_phase(1'b0, -2.0);
        release_pd();
        #(ready_time - $realtime + 4.0 * PERIOD);
        wait_phase(1'b0, -1.0);
        assert_pd();
        #(3.0 * PERIOD);

        // pd pulses before E0, at E0 + 1 us, after the loop closes and
        // just before ready (E0 is 7.49 us after release)
        pulse_during_wake(1000.0, 20.0, VIN);
        pulse_during_wake(7490.0 + 1000.0, 20.0, -VIN);
        pulse_during_wake(7490.0 + 1000.0, 1000.0, VIN);
        pulse_during_wake(7490.0 + 3000.0, 20.0, -VIN);
        pulse_during_wake(7490.0 + 9000.0, 1000.0, VIN);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
