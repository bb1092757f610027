// Kunara model under a tone

`timescale 1ps / 1fs

// Drive the model with a tone from a 50 ohm source, enable it at 20 ns, and print S21 from 300 to
// 400 ns, a whole number of periods for any tone on a 10 MHz grid.
module kunara_tone #(
    parameter real GAIN_DB = `KUNARA_TT_1V80_27_GAIN_DB,
    parameter real F_HIGHPASS_HZ = `KUNARA_TT_1V80_27_F_HIGHPASS_HZ,
    parameter real F_POLE1_HZ = `KUNARA_TT_1V80_27_F_POLE1_HZ,
    parameter real F_POLE2_HZ = `KUNARA_TT_1V80_27_F_POLE2_HZ,
    parameter real T_WAKE_NS = `KUNARA_TT_1V80_27_T_WAKE_NS
);
    localparam real PI = 3.141592653589793;
    localparam real STEP_PS = 5.0;
    localparam real INCIDENT = 6.3246e-3 / 2.0;

    real rfin, rfout, iref, frequency, amplitude;
    logic pd, run;
    integer megahertz;

    kunara #(
        .GAIN_DB(GAIN_DB), .F_HIGHPASS_HZ(F_HIGHPASS_HZ), .F_POLE1_HZ(F_POLE1_HZ),
        .F_POLE2_HZ(F_POLE2_HZ), .T_WAKE_NS(T_WAKE_NS), .STEP_PS(STEP_PS)
    ) amplifier (.RFIN(rfin), .RFOUT(rfout), .IREF(iref), .PD(pd), .TRIM(3'b100));

    kunara_meter #(.STEP_PS(STEP_PS)) meter (
        .SIGNAL(rfout), .FREQUENCY_HZ(frequency), .RUN(run), .AMPLITUDE(amplitude));

    // drive the tone
    always #(STEP_PS) rfin = INCIDENT * $sin(2.0 * PI * frequency * $realtime * 1e-12);

    initial begin
        if (!$value$plusargs("tone_mhz=%d", megahertz) || megahertz % 10 != 0) begin
            $display("kunara_tone: give +tone_mhz=N on a 10 MHz grid");
            $fatal(1);
        end
        frequency = megahertz * 1e6;
        rfin = 0.0;
        pd = 1'b1;
        iref = 0.0;
        run = 1'b0;

        // enable with the reference
        #20000 pd = 1'b0;
        iref = 50e-6;

        // measure
        #280000 run = 1'b1;
        #100000 run = 1'b0;
        #(STEP_PS);
        if (amplitude <= 0.0 || amplitude != amplitude) begin
            $display("kunara_tone: no output at %0d MHz", megahertz);
            $fatal(1);
        end
        $display("model s21_db %0d = %.6f", megahertz, 20.0 * $log10(amplitude / INCIDENT));
        $finish;
    end
endmodule
