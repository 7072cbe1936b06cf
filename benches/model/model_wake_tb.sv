// ============================================================================
// model_wake_tb.sv -- model wake and readings of three drops
// ============================================================================

`timescale 1ns / 1ps

module model_wake_tb;

    localparam real STEP_NS = 10.0;

    logic clk = 1'b1;
    logic pd  = 1'b0;
    logic ready;
    real  vinp, vinn, vcm, voutp, voutn, isupply_ua;

    real    vicm, vdrop, tper_ns, trelease_ns, tzero_ns, tminus_ns, tend_ns;
    string  path;
    integer handle;

    apuchop_model dut (.*);

    function automatic real required(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "model_wake_tb: +%s=VALUE is missing", name);
        return value;
    endfunction

    // ------------------------------------------------------------------------
    // Sleep, wake at +vdrop, then zero and -vdrop
    // ------------------------------------------------------------------------
    initial begin
        vicm        = required("vicm");
        vdrop       = required("vdrop");
        tper_ns     = required("tper_ns");
        trelease_ns = required("trelease_ns");
        tzero_ns    = required("tzero_ns");
        tminus_ns   = required("tminus_ns");
        tend_ns     = required("tend_ns");
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "model_wake_tb: +out=FILE is missing");
        handle = $fopen(path, "w");
        if (handle == 0)
            $fatal(1, "model_wake_tb: cannot write %s", path);

        vcm  = 0.85;
        vinp = vicm + vdrop / 2.0;
        vinn = vicm - vdrop / 2.0;
        #0.001 pd = 1'b1;
        #(trelease_ns - 0.001) pd = 1'b0;
        #(tzero_ns - trelease_ns);
        vinp = vicm;
        vinn = vicm;
        #(tminus_ns - tzero_ns);
        vinp = vicm - vdrop / 2.0;
        vinn = vicm + vdrop / 2.0;
    end

    // The clock waits for its period, so that a stop on a missing argument at
    // time zero never meets a zero-delay loop.
    initial begin
        wait (tper_ns > 0.0);
        forever #(tper_ns / 2.0) clk = ~clk;
    end

    // ------------------------------------------------------------------------
    // Record, mid-step: time, output, supply current, ready, pd
    // ------------------------------------------------------------------------
    initial begin
        #(STEP_NS / 2.0);
        while ($realtime <= tend_ns) begin
            $fwrite(handle, "%.9e %.9e %.6e %0d %0d\n", $realtime * 1e-9, voutp - voutn,
                    isupply_ua, ready === 1'b1, pd);
            #(STEP_NS);
        end
        $fclose(handle);
        $display("model_wake_tb: done");
        $finish;
    end

endmodule
