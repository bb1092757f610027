// Kunara model under one or two tones

`timescale 1ps / 1fs

// The corner's parameter set comes from kunara_corners.svh, chosen with
// -DKUNARA_TONE_SET=`KUNARA_<CORNER>.
`ifndef KUNARA_TONE_SET
`define KUNARA_TONE_SET `KUNARA_TT_1V80_27
`endif

// Drive the model with one tone (+tone_mhz) or two of equal power (+second_mhz) from a 50 ohm
// source at +level_dbm each, enable it at 20 ns, and print from 300 to 500 ns, a whole number of
// periods on a 5 MHz grid, S21 at each tone and the output power of the second harmonic and of the
// third-order products.
module kunara_tone;
    localparam real PI = 3.141592653589793;
    localparam real STEP_PS = 5.0;

    real rfin, rfout, iref, level;
    real frequency [5];
    real amplitude [5];
    real incident;
    logic pd, run;
    integer first, second, count;

    kunara #(`KUNARA_TONE_SET, .STEP_PS(STEP_PS)) amplifier (
        .RFIN(rfin), .RFOUT(rfout), .IREF(iref), .PD(pd), .TRIM(3'b100));

    // one meter for each tone and product: f1, f2, 2 f1, 2 f1 - f2, 2 f2 - f1
    genvar index;
    generate
        for (index = 0; index < 5; index = index + 1) begin : meters
            kunara_meter #(.STEP_PS(STEP_PS)) meter (
                .SIGNAL(rfout), .FREQUENCY_HZ(frequency[index]), .RUN(run), .AMPLITUDE(amplitude[index]));
        end
    endgenerate

    // drive the tones
    always #(STEP_PS) begin
        rfin = incident * $sin(2.0 * PI * frequency[0] * $realtime * 1e-12);
        if (count == 2)
            rfin = rfin + incident * $sin(2.0 * PI * frequency[1] * $realtime * 1e-12);
    end

    function automatic real dbm(input real peak);
        return 10.0 * $log10(peak * peak / (2.0 * 50.0) / 1e-3);
    endfunction

    initial begin
        if (!$value$plusargs("tone_mhz=%d", first) || first % 5 != 0) begin
            $display("kunara_tone: give +tone_mhz=N on a 5 MHz grid");
            $fatal(1);
        end
        count = 1;
        if ($value$plusargs("second_mhz=%d", second)) begin
            if (second % 5 != 0 || second == first) begin
                $display("kunara_tone: +second_mhz must lie on a 5 MHz grid, apart from the first tone");
                $fatal(1);
            end
            count = 2;
        end else begin
            second = first + 5;
        end
        if (!$value$plusargs("level_dbm=%f", level))
            level = -40.0;
        incident = $sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** (level / 10.0));
        frequency[0] = first * 1e6;
        frequency[1] = second * 1e6;
        frequency[2] = 2.0 * first * 1e6;
        frequency[3] = (2.0 * first - second) * 1e6;
        frequency[4] = (2.0 * second - first) * 1e6;
        rfin = 0.0;
        pd = 1'b1;
        iref = 0.0;
        run = 1'b0;

        // enable with the reference
        #20000 pd = 1'b0;
        iref = 50e-6;

        // measure
        #280000 run = 1'b1;
        #200000 run = 1'b0;
        #(STEP_PS);
        if (amplitude[0] <= 0.0 || amplitude[0] != amplitude[0]) begin
            $display("kunara_tone: no output at %0d MHz", first);
            $fatal(1);
        end
        $display("model s21_db %0d = %.6f", first, 20.0 * $log10(amplitude[0] / incident));
        if (count == 2) begin
            $display("model s21_db %0d = %.6f", second, 20.0 * $log10(amplitude[1] / incident));
            $display("model out_dbm %0d = %.6f", second, dbm(amplitude[1]));
            $display("model out_dbm %0d = %.6f", 2 * first - second, dbm(amplitude[3]));
            $display("model out_dbm %0d = %.6f", 2 * second - first, dbm(amplitude[4]));
        end
        $display("model out_dbm %0d = %.6f", first, dbm(amplitude[0]));
        $display("model out_dbm %0d = %.6f", 2 * first, dbm(amplitude[2]));
        $finish;
    end
endmodule
