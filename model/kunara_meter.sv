// Tone amplitude meter

`timescale 1ps / 1fs

// Correlate a signal with a sine and a cosine while RUN is high. The window must hold a whole
// number of the tone's periods, so that the two products carry no ripple.
module kunara_meter #(
    parameter real STEP_PS = 5.0
) (
    input real SIGNAL,
    input real FREQUENCY_HZ,
    input logic RUN,
    output real AMPLITUDE
);
    localparam real PI = 3.141592653589793;
    real in_phase, quadrature, phase;
    integer count;

    initial begin
        in_phase = 0.0;
        quadrature = 0.0;
        count = 0;
        AMPLITUDE = 0.0;
    end

    // accumulate each step
    always #(STEP_PS) begin
        if (RUN) begin
            phase = 2.0 * PI * FREQUENCY_HZ * $realtime * 1e-12;
            in_phase = in_phase + SIGNAL * $sin(phase);
            quadrature = quadrature + SIGNAL * $cos(phase);
            count = count + 1;
            AMPLITUDE = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / count;
        end
    end
endmodule
