// Kunara real-number model

`timescale 1ps / 1fs
`include "kunara_corners.svh"

// S21(s) = G * s/(s + wh) * w1/(s + w1) * w2/(s + w2), switched by PD and IREF with a wake-up delay.
// RFIN is the incident wave from a 50 ohm source (half its EMF) and RFOUT the voltage across a 50 ohm
// load, so RFOUT/RFIN is S21. Each section is integrated by the trapezoidal rule every STEP_PS.
module kunara #(
    parameter real GAIN_DB = `KUNARA_TT_1V80_27_GAIN_DB,
    parameter real F_HIGHPASS_HZ = `KUNARA_TT_1V80_27_F_HIGHPASS_HZ,
    parameter real F_POLE1_HZ = `KUNARA_TT_1V80_27_F_POLE1_HZ,
    parameter real F_POLE2_HZ = `KUNARA_TT_1V80_27_F_POLE2_HZ,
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
    localparam real T = STEP_PS * 1e-12;
    localparam real K = 2.0 / T;
    localparam real G = 10.0 ** (GAIN_DB / 20.0);
    localparam real WH = 2.0 * PI * F_HIGHPASS_HZ;
    localparam real W1 = 2.0 * PI * F_POLE1_HZ;
    localparam real W2 = 2.0 * PI * F_POLE2_HZ;

    real x_last, high, high_last, pole1, pole1_last, pole2;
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
        x_last = 0.0;
        high = 0.0;
        high_last = 0.0;
        pole1 = 0.0;
        pole1_last = 0.0;
        pole2 = 0.0;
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

    // advance the three sections one step
    always #(STEP_PS) begin
        if (on) begin
            high = ((K * (RFIN - x_last)) + (K - WH) * high_last) / (K + WH);
            pole1 = (W1 * (high + high_last) + (K - W1) * pole1) / (K + W1);
            pole2 = (W2 * (pole1 + pole1_last) + (K - W2) * pole2) / (K + W2);
            awake = ($realtime - enabled_at) >= T_WAKE_NS * 1000.0;
        end else begin
            high = 0.0;
            pole1 = 0.0;
            pole2 = 0.0;
            awake = 1'b0;
        end
        x_last = RFIN;
        high_last = high;
        pole1_last = pole1;

        // an unknown PD or TRIM gives an unknown output (NaN)
        if (unknown)
            RFOUT = $bitstoreal(64'h7ff8_0000_0000_0000);
        else
            RFOUT = awake ? G * pole2 : 0.0;
    end
endmodule
