// ============================================================================
// model_step_tb.sv -- model analog part on an input step
// ============================================================================

`timescale 1ns / 1ps

module model_step_tb;

    localparam real STEP_NS = 10.0;

    logic bias_en  = 1'b0;
    logic chop_en  = 1'b1;
    logic chop_clk = 1'b0;
    logic out_rst  = 1'b0;
    real  vinp, vinn, vcm, voutp, voutn, isupply_ua;

    real    vicm, vdrop, tstep_ns, tedge_ns, tend_ns, tper_ns, tclock_ns;
    string  path;
    integer handle;

    apuchop_analog_model dut (.*);

    function automatic real required(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "model_step_tb: +%s=VALUE is missing", name);
        return value;
    endfunction

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    initial begin
        vicm      = required("vicm");
        vdrop     = required("vdrop");
        tstep_ns  = required("tstep_ns");
        tedge_ns  = required("tedge_ns");
        tend_ns   = required("tend_ns");
        tclock_ns = required("tclock_ns");
        tper_ns   = required("tper_ns");
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "model_step_tb: +out=FILE is missing");
        handle = $fopen(path, "w");
        if (handle == 0)
            $fatal(1, "model_step_tb: cannot write %s", path);

        vcm  = 0.85;
        vinp = vicm;
        vinn = vicm;
        #0.001 bias_en = 1'b1;
    end

    // The clock stays low until its first rising edge at tclock_ns, as in
    // the transistor deck. It waits for its period, which is read last, so
    // that a stop on a missing argument at time zero never meets a
    // zero-delay loop.
    initial begin
        wait (tper_ns > 0.0);
        #(tclock_ns);
        forever begin
            chop_clk = ~chop_clk;
            #(tper_ns / 2.0);
        end
    end

    // The input ramps over the edge in model steps, as the deck's PWL does.
    initial forever begin
        real share;
        #(STEP_NS);
        share = ($realtime - tstep_ns) / tedge_ns;
        if (share < 0.0) share = 0.0;
        if (share > 1.0) share = 1.0;
        vinp = vicm + share * vdrop / 2.0;
        vinn = vicm - share * vdrop / 2.0;
    end

    // ------------------------------------------------------------------------
    // Record, mid-step
    // ------------------------------------------------------------------------
    initial begin
        #(STEP_NS / 2.0);
        while ($realtime <= tend_ns) begin
            $fwrite(handle, "%.9e %.9e\n", $realtime * 1e-9, voutp - voutn);
            #(STEP_NS);
        end
        $fclose(handle);
        $display("model_step_tb: done");
        $finish;
    end

endmodule
