// ============================================================================
// apuchop_seq.sv -- power-down and wake sequencer
// ============================================================================

module apuchop_seq (
    input  logic clk,
    input  logic pd,
    output logic bias_en,
    output logic chop_en,
    output logic chop_clk,
    output logic out_rst,
    output logic ready
);

    logic release_fall;
    logic release_rise;
    logic loop_closed;
    logic settle;

    assign bias_en = ~pd;

    // ------------------------------------------------------------------------
    // Release synchronizer
    // ------------------------------------------------------------------------
    always_ff @(negedge clk or posedge pd)
        if (pd) release_fall <= 1'b0;
        else    release_fall <= 1'b1;

    always_ff @(posedge clk or posedge pd)
        if (pd) release_rise <= 1'b0;
        else    release_rise <= release_fall;

    assign chop_en = release_rise;

    // ------------------------------------------------------------------------
    // Chopper clock gate
    // ------------------------------------------------------------------------
    // release_fall only changes while clk is low (or is cleared by pd), so the
    // AND acts as a glitch-free gate and the first pulse is a whole high phase
    // starting at E0.
    assign chop_clk = clk & release_fall;

    // ------------------------------------------------------------------------
    // Output reset and ready
    // ------------------------------------------------------------------------
    always_ff @(negedge clk or posedge pd)
        if (pd) loop_closed <= 1'b0;
        else    loop_closed <= release_rise;

    // Kept as a NOR of pd, so pd reaches the gate before the cleared register
    // and out_rst never pulses on entry to power-down.
    assign out_rst = ~(pd | loop_closed);

    always_ff @(posedge clk or posedge pd)
        if (pd) begin
            settle <= 1'b0;
            ready  <= 1'b0;
        end else begin
            settle <= loop_closed;
            ready  <= settle;
        end

endmodule
