// ============================================================================
// apuchop_seq_reset_tb.sv -- unknown-output test after reset
// ============================================================================

`timescale 1ns / 1ps

module apuchop_seq_reset_tb;

    localparam real HALF = 2500.0;

    logic clk;
    logic pd;
    logic bias_en, chop_en, chop_clk, out_rst, ready;
    logic [4:0] outputs;
    logic [4:0] unknown = '0;

    apuchop_seq dut (.*);

    assign outputs = {bias_en, chop_en, chop_clk, out_rst, ready};

    // ------------------------------------------------------------------------
    // Power-up with clk and pd unknown
    // ------------------------------------------------------------------------
    // clk stays unknown until after pd is asserted, as it can at power-up
    // before the system clock runs.
    initial begin
        #1 pd = 1'b1;
        #200 clk = 1'b0;
        forever #(HALF) clk = ~clk;
    end

    // ------------------------------------------------------------------------
    // Sampling
    // ------------------------------------------------------------------------
    initial begin
        #10;
        forever begin
            for (int i = 0; i < 5; i++)
                if ($isunknown(outputs[i])) unknown[i] = 1'b1;
            #25;
        end
    end

    initial begin
        #(8.0 * HALF + 10.0) pd = 1'b0;
        #(24.0 * HALF) pd = 1'b1;
        #(4.0 * HALF) pd = 1'b0;
        #(10.0 * HALF);
        $display("bias_en chop_en chop_clk out_rst ready unknown = %b", unknown);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
