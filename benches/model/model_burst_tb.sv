// ============================================================================
// model_burst_tb.sv -- model through sleep, wake, read and sleep
// ============================================================================

`timescale 1ns / 1ps

module model_burst_tb;

    localparam real STEP_NS = 10.0;
    localparam real TPER_NS = 5000.0;

    // pd edges, 10 ns after falling clk edges: low, high, low, high
    localparam real WAKE_NS    = 2510.0;
    localparam real SLEEP_NS   = 42510.0;
    localparam real REWAKE_NS  = 52510.0;
    localparam real RESLEEP_NS = 82510.0;
    localparam real LAST_NS    = 92510.0;
    localparam real END_NS     = 100000.0;

    logic clk = 1'b1;
    logic pd  = 1'b0;
    logic ready;
    real  vinp, vinn, vcm, voutp, voutn, isupply_ua;

    string  path;
    integer handle;

    apuchop_model dut (.*);

    // ------------------------------------------------------------------------
    // pd pulses, 20 mV drop throughout
    // ------------------------------------------------------------------------
    initial begin
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "model_burst_tb: +out=FILE is missing");
        handle = $fopen(path, "w");
        if (handle == 0)
            $fatal(1, "model_burst_tb: cannot write %s", path);

        vcm  = 0.85;
        vinp = 1.11;
        vinn = 1.09;
        #0.001 pd = 1'b1;
        #(WAKE_NS - 0.001)          pd = 1'b0;
        #(SLEEP_NS - WAKE_NS)       pd = 1'b1;
        #(REWAKE_NS - SLEEP_NS)     pd = 1'b0;
        #(RESLEEP_NS - REWAKE_NS)   pd = 1'b1;
        #(LAST_NS - RESLEEP_NS)     pd = 1'b0;
        #(END_NS - LAST_NS);
        $fclose(handle);
        $display("model_burst_tb: done");
        $finish;
    end

    always #(TPER_NS / 2.0) clk = ~clk;

    // ------------------------------------------------------------------------
    // Record, mid-step: time, output, supply current, ready, pd
    // ------------------------------------------------------------------------
    initial begin
        #(STEP_NS / 2.0);
        forever begin
            $fwrite(handle, "%.9e %.9e %.6e %0d %0d\n", $realtime * 1e-9, voutp - voutn,
                    isupply_ua, ready === 1'b1, pd);
            #(STEP_NS);
        end
    end

endmodule
