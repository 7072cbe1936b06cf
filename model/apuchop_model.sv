// ============================================================================
// apuchop_model.sv -- timed real-number model of apuchop
// ============================================================================

`timescale 1ns / 1ps

module apuchop_model (
    input  logic clk,
    input  logic pd,
    input  real  vinp,
    input  real  vinn,
    input  real  vcm,
    output real  voutp,
    output real  voutn,
    output real  isupply_ua,
    output logic ready
);

    logic bias_en;
    logic chop_en;
    logic chop_clk;
    logic out_rst;

    apuchop_seq seq (
        .clk      (clk),
        .pd       (pd),
        .bias_en  (bias_en),
        .chop_en  (chop_en),
        .chop_clk (chop_clk),
        .out_rst  (out_rst),
        .ready    (ready)
    );

    apuchop_analog_model analog (
        .bias_en    (bias_en),
        .chop_en    (chop_en),
        .chop_clk   (chop_clk),
        .out_rst    (out_rst),
        .vinp       (vinp),
        .vinn       (vinn),
        .vcm        (vcm),
        .voutp      (voutp),
        .voutn      (voutn),
        .isupply_ua (isupply_ua)
    );

endmodule


module apuchop_analog_model (
    input  logic bias_en,
    input  logic chop_en,
    input  logic chop_clk,
    input  logic out_rst,
    input  real  vinp,
    input  real  vinn,
    input  real  vcm,
    output real  voutp,
    output real  voutn,
    output real  isupply_ua
);

    localparam real STEP_NS = 10.0;
    localparam real PI      = 3.14159265358979;

    // ------------------------------------------------------------------------
    // Parameters, read at time zero
    // ------------------------------------------------------------------------
    real gain_ratio;    // R2 / R1 of the gain network
    real r1_ohm;        // R1, four rppd units in parallel
    real rs_ohm;        // source resistance in each input
    real loop_gain_db;  // differential loop gain at DC
    real fc_mhz;        // loop crossover
    real pm_deg;        // loop phase margin
    real offset_uv;     // input offset while chopping
    real iactive_ua;    // avdd + dvdd, loop running
    real ireset_ua;     // avdd + dvdd, bias on, output stage held in reset
    real ipd_ua;        // avdd + dvdd, pd high
    real tstart_us;     // bias_en to bias current settled
    real vout_min_v;    // output stage swing, each output
    real vout_max_v;
    real raw_offset_uv; // first stage offset before chopping, ph1 sign
    real rrl_fast;      // share of the remaining offset removed per update, fast gear
    real rrl_slow;      // the same, slow gear
    real fast_updates;  // updates in the fast gear after a power-on, a whole number

    function automatic real required(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "apuchop_model: +%s=VALUE is missing", name);
        return value;
    endfunction

    // ------------------------------------------------------------------------
    // Derived constants
    // ------------------------------------------------------------------------
    real gain;          // closed-loop DC gain
    real wn;            // closed-loop natural frequency, rad/s
    real zeta;          // closed-loop damping
    real bandwidth_mhz; // closed-loop -3 dB frequency
    real raw_gain;      // first stage input to output, the noise gain
    real phi11, phi12, phi21, phi22;

    // Closed loop from the loop gain. With beta = (R1 + Rs) / (R1 + Rs + R2)
    // the ideal gain is R2 / (R1 + Rs), and a DC loop gain T0 scales it by
    // T0 / (1 + T0).
    //
    // Above its dominant pole the loop is an integrator with one more pole
    // p2, T(s) = K / (s (1 + s / p2)). Phase margin pm at the crossover wc
    // gives p2 = wc tan(pm), and |T(j wc)| = 1 gives K = wc sqrt(1 + (wc/p2)^2).
    // The closed loop T / (1 + T) is then the pole pair
    //   wn = sqrt(K p2),  zeta = p2 / (2 wn).
    //
    // An offset at the first stage's input sees the noise gain instead,
    //   raw_gain = (R1 + Rs + R2) / (R1 + Rs) * T0 / (1 + T0),
    // 20.96 at tt, about one more than the gain.
    //
    // Its -3 dB frequency is
    //   f3 = wn / 2pi * sqrt(1 - 2 zeta^2 + sqrt((1 - 2 zeta^2)^2 + 1)).
    //
    // The pole pair is stepped exactly with the input held over each step:
    //   x[n+1] = xs + Phi (x[n] - xs),  x = (vout, dvout/dt),  xs = (target, 0),
    // with Phi = exp(A h) = exp(s h) (c I + g (A - s I)), s = -zeta wn and
    // q^2 = s^2 - wn^2; c = cosh(q h), g = sinh(q h) / q for q^2 > 0, and
    // cos and sin of |q| h below zero.
    task automatic derive();
        real r2_ohm, loop_gain, wc, p2, k, h, s, q2, q, c, g, a, root;

        r2_ohm    = gain_ratio * r1_ohm;
        loop_gain = 10.0 ** (loop_gain_db / 20.0);
        gain      = r2_ohm / (r1_ohm + rs_ohm) * loop_gain / (1.0 + loop_gain);
        raw_gain  = (r1_ohm + rs_ohm + r2_ohm) / (r1_ohm + rs_ohm) * loop_gain / (1.0 + loop_gain);

        wc   = 2.0 * PI * fc_mhz * 1e6;
        p2   = wc * $tan(pm_deg * PI / 180.0);
        k    = wc * $sqrt(1.0 + (wc / p2) ** 2);
        wn   = $sqrt(k * p2);
        zeta = p2 / (2.0 * wn);

        a    = 1.0 - 2.0 * zeta * zeta;
        root = $sqrt(a * a + 1.0);
        bandwidth_mhz = wn / (2.0 * PI) * $sqrt(a + root) / 1e6;

        h  = STEP_NS * 1e-9;
        s  = -zeta * wn;
        q2 = s * s - wn * wn;
        if (q2 > 1e-9 * wn * wn) begin
            q = $sqrt(q2);
            c = $cosh(q * h);
            g = $sinh(q * h) / q;
        end else if (q2 < -1e-9 * wn * wn) begin
            q = $sqrt(-q2);
            c = $cos(q * h);
            g = $sin(q * h) / q;
        end else begin
            c = 1.0;
            g = h;
        end
        phi11 = $exp(s * h) * (c - g * s);
        phi12 = $exp(s * h) * g;
        phi21 = -$exp(s * h) * g * wn * wn;
        phi22 = $exp(s * h) * (c + g * (-2.0 * zeta * wn - s));

    endtask

    initial begin
        gain_ratio    = required("gain_ratio");
        r1_ohm        = required("r1_ohm");
        rs_ohm        = required("rs_ohm");
        loop_gain_db  = required("loop_gain_db");
        fc_mhz        = required("fc_mhz");
        pm_deg        = required("pm_deg");
        offset_uv     = required("offset_uv");
        iactive_ua    = required("iactive_ua");
        ireset_ua     = required("ireset_ua");
        ipd_ua        = required("ipd_ua");
        tstart_us     = required("tstart_us");
        vout_min_v    = required("vout_min_v");
        vout_max_v    = required("vout_max_v");
        raw_offset_uv = required("raw_offset_uv");
        rrl_fast      = required("rrl_fast");
        rrl_slow      = required("rrl_slow");
        fast_updates  = required("fast_updates");
        if (gain_ratio <= 0.0 || r1_ohm <= 0.0 || rs_ohm < 0.0 || fc_mhz <= 0.0
            || pm_deg <= 0.0 || pm_deg >= 90.0 || tstart_us < 0.0 || vout_max_v <= vout_min_v
            || rrl_fast < 0.0 || rrl_fast > 1.0 || rrl_slow < 0.0 || rrl_slow > 1.0
            || fast_updates < 0.0 || fast_updates != $floor(fast_updates))
            $fatal(1, "apuchop_model: parameter out of range");
        derive();
        $display("apuchop_model: gain = %.9g", gain);
        $display("apuchop_model: raw_gain = %.9g", raw_gain);
        $display("apuchop_model: wn_rad_s = %.9g", wn);
        $display("apuchop_model: zeta = %.9g", zeta);
        $display("apuchop_model: bandwidth_mhz = %.9g", bandwidth_mhz);
    end

    // ------------------------------------------------------------------------
    // Bias start
    // ------------------------------------------------------------------------
    realtime bias_rise;
    logic    bias_on = 1'b0;

    always @(posedge bias_en) bias_rise = $realtime;

    // ------------------------------------------------------------------------
    // Output state, differential
    // ------------------------------------------------------------------------
    real vout  = 0.0;
    real slope = 0.0;

    // Each output stays between vout_min_v and vout_max_v, so the differential
    // output is limited by the nearer of the two about vcm.
    function automatic real clip(input real value);
        real limit;
        limit = 2.0 * ((vout_max_v - vcm) < (vcm - vout_min_v) ? (vout_max_v - vcm) : (vcm - vout_min_v));
        if (value > limit)  return limit;
        if (value < -limit) return -limit;
        return value;
    endfunction

    function automatic real target();
        real vin;
        vin = chop_en ? (vinp - vinn) : 0.0;
        return clip(gain * (vin + offset_uv * 1e-6));
    endfunction

    // The loop settles only with the bias running and the reset open. While
    // the reset holds the outputs at vcm, the state is cleared.
    initial forever begin
        real error, next_slope;
        #(STEP_NS);
        bias_on = bias_en && ($realtime - bias_rise >= tstart_us * 1e3);
        if (!bias_en || out_rst) begin
            vout  = 0.0;
            slope = 0.0;
        end else if (bias_on) begin
            error      = vout - target();
            next_slope = phi21 * error + phi22 * slope;
            vout       = clip(target() + phi11 * error + phi12 * slope);
            slope      = next_slope;
        end
    end

    // ------------------------------------------------------------------------
    // Ripple-reduction loop
    // ------------------------------------------------------------------------
    // Output chopping turns the raw offset r into a square wave of
    // +raw_gain (r - c) in ph1 (chop_clk high) and -raw_gain (r - c) in ph2,
    // where c is the loop's correction, so a whole-period average holds none
    // of it. c changes only at a ph1 start. With x the output at the end of
    // ph1 and y at the end of ph2, the update at the end of each period is
    //   c <- c + k (x - y) / (2 raw_gain),
    // so a constant output cancels and a steady square wave gives
    // c <- c + k (r - c).
    //
    // The fraction k has two gears. Update n, counted from the power-on of
    // the model with c = 0, takes
    //   k = rrl_fast  for n <= fast_updates,
    //   k = rrl_slow  for n >  fast_updates,
    // so after m updates from zero
    //   r - c = r (1 - rrl_fast)^m                                   m <= N
    //   r - c = r (1 - rrl_fast)^N (1 - rrl_slow)^(m - N)            m >  N
    // with N = fast_updates. The count and c are kept through power-down, as
    // the hold keeps its charge, so a later wake stays in the slow gear.
    //
    // The loop is frozen from power-up and while out_rst is high. A ph1 start
    // samples out_rst (frozen), the next ph2 start passes it on
    // (frozen_late), and an update needs frozen_late and out_rst low, so after
    // the reset opens at a ph2 start the first update comes a whole period
    // later.
    //
    // Left out: the square wave is added without the closed loop's settling
    // at each edge. A step within ph2 is taken in whole, where the
    // transistors take in only the share of ph2 left after it, and a step
    // within ph1 not at all, where they leave a small ripple of the other
    // sign. The gear follows a count of updates, where the schematic takes it
    // from its power-on flag and a charge count. The residual that the loop
    // cannot null (Gm3 offset, switch charge, leakage) is not modelled.
    real    correction_uv = 0.0;
    integer updates       = 0;
    logic   frozen        = 1'b1;
    logic   frozen_late   = 1'b1;
    real    level_ph1     = 0.0;
    real    level_ph2     = 0.0;

    // Differential pin output in the given half
    function automatic real level(input logic phase);
        real swing;
        if (!bias_en || out_rst !== 1'b0 || !bias_on)
            return 0.0;
        swing = raw_gain * (raw_offset_uv - correction_uv) * 1e-6;
        return clip(vout + (phase ? swing : -swing));
    endfunction

    always @(negedge chop_clk) begin
        level_ph1   = level(1'b1);
        frozen_late = frozen;
    end

    always @(posedge chop_clk) begin : update
        real fraction;
        level_ph2 = level(1'b0);
        if (bias_en && out_rst === 1'b0 && !frozen_late) begin
            fraction      = (updates < fast_updates) ? rrl_fast : rrl_slow;
            correction_uv = correction_uv
                + fraction * 1e6 * (level_ph1 - level_ph2) / (2.0 * raw_gain);
            updates       = updates + 1;
        end
        frozen = out_rst !== 1'b0;
    end

    // ------------------------------------------------------------------------
    // Pins
    // ------------------------------------------------------------------------
    // In power-down both output devices are off and nothing but the feedback
    // network holds the outputs, so outp follows inn and outn follows inp.
    always @* begin : pins
        real swing;
        swing = (chop_clk ? 1.0 : -1.0) * raw_gain * (raw_offset_uv - correction_uv) * 1e-6;
        if (!bias_en) begin
            voutp      = vinn;
            voutn      = vinp;
            isupply_ua = ipd_ua;
        end else if (out_rst) begin
            voutp      = vcm;
            voutn      = vcm;
            isupply_ua = bias_on ? ireset_ua : ipd_ua;
        end else begin
            voutp      = vcm + clip(vout + (bias_on ? swing : 0.0)) / 2.0;
            voutn      = vcm - clip(vout + (bias_on ? swing : 0.0)) / 2.0;
            isupply_ua = bias_on ? iactive_ua : ipd_ua;
        end
    end

endmodule
