// Kunara real-number model

`timescale 1ps / 1fs
`include "kunara_corners.svh"

// S21(s) = IN_GAIN s/(s + w_cin) * GM_S * R_LOAD (1 + s/w_z) / (1 + s/(Q w_0) + s^2/w_0^2)
//        * CC_GAIN s/(s + w_cc) * BUF_GAIN s/(s + w_cout) * w_p/(s + w_p),
// the input stage, the active-inductor load, the follower's coupling and the follower, each a section
// measured on its own. The input passes a cubic limiter first, so that the gain at 300 MHz falls
// 1 dB at P1DB_IN_DBM. RFIN is the incident wave from a 50 ohm source (half its EMF) and RFOUT the
// voltage across a 50 ohm load, so RFOUT/RFIN is S21. Every section is integrated by the
// trapezoidal rule (the bilinear transform) every STEP_PS.
module kunara #(
    parameter real IN_GAIN = `KUNARA_TT_1V80_27_IN_GAIN,
    parameter real F_CIN_HZ = `KUNARA_TT_1V80_27_F_CIN_HZ,
    parameter real GM_S = `KUNARA_TT_1V80_27_GM_S,
    parameter real R_LOAD_OHM = `KUNARA_TT_1V80_27_R_LOAD_OHM,
    parameter real F_ZERO_HZ = `KUNARA_TT_1V80_27_F_ZERO_HZ,
    parameter real F_PAIR_HZ = `KUNARA_TT_1V80_27_F_PAIR_HZ,
    parameter real Q_PAIR = `KUNARA_TT_1V80_27_Q_PAIR,
    parameter real CC_GAIN = `KUNARA_TT_1V80_27_CC_GAIN,
    parameter real F_CC_HZ = `KUNARA_TT_1V80_27_F_CC_HZ,
    parameter real BUF_GAIN = `KUNARA_TT_1V80_27_BUF_GAIN,
    parameter real F_COUT_HZ = `KUNARA_TT_1V80_27_F_COUT_HZ,
    parameter real F_POLE_HZ = `KUNARA_TT_1V80_27_F_POLE_HZ,
    parameter real P1DB_IN_DBM = `KUNARA_TT_1V80_27_P1DB_IN_DBM,
    parameter real T_WAKE_NS = `KUNARA_TT_1V80_27_T_WAKE_NS,
    parameter real IREF_MIN_A = 25e-6,
    parameter real STEP_PS = 5.0
) (
    input real RFIN,
    output real RFOUT,
    input real IREF,
    input logic PD,
    input logic [2:0] TRIM
);
    localparam real PI = 3.141592653589793;
    localparam real K = 2.0 / (STEP_PS * 1e-12);
    localparam real W_CIN = 2.0 * PI * F_CIN_HZ;
    localparam real W_CC = 2.0 * PI * F_CC_HZ;
    localparam real W_COUT = 2.0 * PI * F_COUT_HZ;
    localparam real W_POLE = 2.0 * PI * F_POLE_HZ;

    // load biquad coefficients, from s = K (1 - 1/z) / (1 + 1/z)
    localparam real KZ = K / (2.0 * PI * F_ZERO_HZ);
    localparam real KA = K / (2.0 * PI * F_PAIR_HZ * Q_PAIR);
    localparam real KB = (K / (2.0 * PI * F_PAIR_HZ)) ** 2;
    localparam real N0 = R_LOAD_OHM * (1.0 + KZ);
    localparam real N1 = R_LOAD_OHM * 2.0;
    localparam real N2 = R_LOAD_OHM * (1.0 - KZ);
    localparam real D0 = 1.0 + KA + KB;
    localparam real D1 = 2.0 - 2.0 * KB;
    localparam real D2 = 1.0 - KA + KB;

    // The cubic x - x^3/(3 V^2) loses 1 dB of a sine of amplitude 2 V sqrt(1 - 10^(-1/20)), and
    // holds 2V/3 beyond V.
    localparam real A_1DB = $sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** (P1DB_IN_DBM / 10.0));
    localparam real V_SAT = A_1DB / (2.0 * $sqrt(1.0 - 10.0 ** (-1.0 / 20.0)));

    real limited, limited_last, src, src_last, current, current_last, current_older;
    real load, load_last, load_older, gate, gate_last, follower, follower_last, out;
    realtime enabled_at;
    logic on, awake, unknown, warned;

    // on with PD low and the reference present
    always_comb begin
        unknown = $isunknown(PD) || $isunknown(TRIM);
        on = !unknown && !PD && IREF >= IREF_MIN_A;
    end

    // note the enable, for the wake-up delay
    always @(posedge on) enabled_at = $realtime;

    initial begin
        limited_last = 0.0;
        src = 0.0;
        current_last = 0.0;
        current_older = 0.0;
        load = 0.0;
        load_last = 0.0;
        load_older = 0.0;
        gate = 0.0;
        follower = 0.0;
        out = 0.0;
        awake = 1'b0;
        warned = 1'b0;
        enabled_at = 0;
        RFOUT = 0.0;
    end

    // warn once for a trim code that the parameters were not taken at
    always @(TRIM) begin
        if (!$isunknown(TRIM) && TRIM != 3'b100 && !warned) begin
            $display("kunara model: TRIM %b is outside the characterised code 100; the code 100 response is used", TRIM);
            warned = 1'b1;
        end
    end

    function automatic real saturate(input real x);
        if (x >= V_SAT)
            return 2.0 * V_SAT / 3.0;
        if (x <= -V_SAT)
            return -2.0 * V_SAT / 3.0;
        return x - x * x * x / (3.0 * V_SAT * V_SAT);
    endfunction

    // advance every section one step
    always #(STEP_PS) begin
        limited = saturate(RFIN);
        src_last = src;
        gate_last = gate;
        follower_last = follower;
        if (on) begin
            src = (K * IN_GAIN * (limited - limited_last) + (K - W_CIN) * src_last) / (K + W_CIN);
            current = GM_S * src;
            load = (N0 * current + N1 * current_last + N2 * current_older - D1 * load_last - D2 * load_older) / D0;
            gate = (K * CC_GAIN * (load - load_last) + (K - W_CC) * gate_last) / (K + W_CC);
            follower = (K * BUF_GAIN * (gate - gate_last) + (K - W_COUT) * follower_last) / (K + W_COUT);
            out = (W_POLE * (follower + follower_last) + (K - W_POLE) * out) / (K + W_POLE);
            awake = ($realtime - enabled_at) >= T_WAKE_NS * 1000.0;
        end else begin
            src = 0.0;
            current = 0.0;
            load = 0.0;
            gate = 0.0;
            follower = 0.0;
            out = 0.0;
            awake = 1'b0;
        end
        limited_last = limited;
        current_older = current_last;
        current_last = current;
        load_older = load_last;
        load_last = load;

        // an unknown PD or TRIM gives an unknown output (NaN)
        if (unknown)
            RFOUT = $bitstoreal(64'h7ff8_0000_0000_0000);
        else
            RFOUT = awake ? out : 0.0;
    end
endmodule
