// ============================================================================
// model_sweep_tb.sv -- model output over an input sweep
// ============================================================================

`timescale 1ns / 1ps

module model_sweep_tb;

    localparam real STEP_NS = 10.0;

    logic clk = 1'b1;
    logic pd  = 1'b0;
    logic ready;
    real  vinp, vinn, vcm, voutp, voutn, isupply_ua;
    real  vdrop;

    real    vicm, vfirst, vlast, vincrement, tper_ns, trelease_ns, tstart_ns, thold_ns;
    string  path;
    integer handle;

    apuchop_model dut (.*);

    function automatic real required(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "model_sweep_tb: +%s=VALUE is missing", name);
        return value;
    endfunction

    // ------------------------------------------------------------------------
    // Wake, then hold each input level
    // ------------------------------------------------------------------------
    initial begin
        vicm        = required("vicm");
        vfirst      = required("vfirst");
        vlast       = required("vlast");
        vincrement  = required("vincrement");
        tper_ns     = required("tper_ns");
        trelease_ns = required("trelease_ns");
        tstart_ns   = required("tstart_ns");
        thold_ns    = required("thold_ns");
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "model_sweep_tb: +out=FILE is missing");
        handle = $fopen(path, "w");
        if (handle == 0)
            $fatal(1, "model_sweep_tb: cannot write %s", path);

        vcm   = 0.85;
        vdrop = vfirst;
        vinp  = vicm + vdrop / 2.0;
        vinn  = vicm - vdrop / 2.0;
        #0.001 pd = 1'b1;
        #(trelease_ns - 0.001) pd = 1'b0;
        #(tstart_ns - trelease_ns);
        while (vdrop <= vlast + vincrement / 2.0) begin
            vinp = vicm + vdrop / 2.0;
            vinn = vicm - vdrop / 2.0;
            #(thold_ns);
            vdrop = vdrop + vincrement;
        end
        #(2.0 * STEP_NS);
        $fclose(handle);
        $display("model_sweep_tb: done");
        $finish;
    end

    // The clock waits for its period, so that a stop on a missing argument at
    // time zero never meets a zero-delay loop.
    initial begin
        wait (tper_ns > 0.0);
        forever #(tper_ns / 2.0) clk = ~clk;
    end

    // ------------------------------------------------------------------------
    // Record, mid-step: time, input, output, ready
    // ------------------------------------------------------------------------
    initial begin
        #(STEP_NS / 2.0);
        forever begin
            $fwrite(handle, "%.9e %.9e %.9e %0d\n", $realtime * 1e-9, vinp - vinn, voutp - voutn,
                    ready === 1'b1);
            #(STEP_NS);
        end
    end

endmodule
