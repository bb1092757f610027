// Kunara model testbench

`timescale 1ps / 1fs

module kunara_tb;
    localparam real PI = 3.141592653589793;
    localparam real STEP_PS = 5.0;
    localparam real INCIDENT = 6.3246e-3 / 2.0;
    localparam real IN_GAIN = `KUNARA_TT_1V80_27_IN_GAIN;
    localparam real F_CIN_HZ = `KUNARA_TT_1V80_27_F_CIN_HZ;
    localparam real GM_S = `KUNARA_TT_1V80_27_GM_S;
    localparam real R_LOAD_OHM = `KUNARA_TT_1V80_27_R_LOAD_OHM;
    localparam real F_ZERO_HZ = `KUNARA_TT_1V80_27_F_ZERO_HZ;
    localparam real F_PAIR_HZ = `KUNARA_TT_1V80_27_F_PAIR_HZ;
    localparam real Q_PAIR = `KUNARA_TT_1V80_27_Q_PAIR;
    localparam real CC_GAIN = `KUNARA_TT_1V80_27_CC_GAIN;
    localparam real F_CC_HZ = `KUNARA_TT_1V80_27_F_CC_HZ;
    localparam real BUF_GAIN = `KUNARA_TT_1V80_27_BUF_GAIN;
    localparam real F_COUT_HZ = `KUNARA_TT_1V80_27_F_COUT_HZ;
    localparam real F_POLE_HZ = `KUNARA_TT_1V80_27_F_POLE_HZ;
    localparam real P1DB_IN_DBM = `KUNARA_TT_1V80_27_P1DB_IN_DBM;
    localparam real T_WAKE_NS = `KUNARA_TT_1V80_27_T_WAKE_NS;
    localparam real TOLERANCE_DB = 0.02;

    // copies 0 to 2 take -40 dBm at 50, 300 and 600 MHz; copy 3 takes 300 MHz at the compression point
    localparam int COPIES = 4;
    real rfin [COPIES];
    real rfout [COPIES];
    real amplitude [COPIES];
    real frequency [COPIES];
    real incident [COPIES];
    real iref, enabled_at, first_out, known_at;
    logic pd, run, watching, expect_unknown, seen_unknown;
    logic [2:0] trim;
    integer errors, index;

    genvar copy;
    generate
        for (copy = 0; copy < COPIES; copy = copy + 1) begin : tone
            kunara amplifier (.RFIN(rfin[copy]), .RFOUT(rfout[copy]), .IREF(iref), .PD(pd), .TRIM(trim));
            kunara_meter #(.STEP_PS(STEP_PS)) meter (
                .SIGNAL(rfout[copy]), .FREQUENCY_HZ(frequency[copy]), .RUN(run), .AMPLITUDE(amplitude[copy]));
        end
    endgenerate

    // small-signal S21 in dB from the parameters
    function automatic real highpass_db(input real f, input real corner);
        real x;
        x = f / corner;
        return 10.0 * $log10(x * x / (1.0 + x * x));
    endfunction

    function automatic real expected_db(input real f);
        real x, z, real_part, imaginary_part;
        x = f / F_PAIR_HZ;
        z = f / F_ZERO_HZ;
        real_part = 1.0 - x * x;
        imaginary_part = x / Q_PAIR;
        expected_db = 20.0 * $log10(IN_GAIN * GM_S * R_LOAD_OHM * CC_GAIN * BUF_GAIN)
            + highpass_db(f, F_CIN_HZ) + highpass_db(f, F_CC_HZ) + highpass_db(f, F_COUT_HZ)
            + 10.0 * $log10(1.0 + z * z) - 10.0 * $log10(real_part * real_part + imaginary_part * imaginary_part)
            - 10.0 * $log10(1.0 + (f / F_POLE_HZ) ** 2);
    endfunction

    function automatic real measured_db(input int which);
        return 20.0 * $log10(amplitude[which] / incident[which]);
    endfunction

    function automatic real abs_db(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // drive the tones
    always #(STEP_PS) begin
        for (int which = 0; which < COPIES; which = which + 1)
            rfin[which] = incident[which] * $sin(2.0 * PI * frequency[which] * $realtime * 1e-12);
    end

    // check every output at every step: unknown exactly while PD or TRIM is, and silent while off or waking
    always #(STEP_PS) begin
        for (int which = 0; which < COPIES; which = which + 1) begin
            if (!expect_unknown && rfout[which] != rfout[which] && ($realtime - known_at) > STEP_PS) begin
                $display("FAIL %0t ps: output %0d is unknown", $realtime, which);
                errors = errors + 1;
            end
            if (expect_unknown && rfout[which] == rfout[which] && ($realtime - enabled_at) > STEP_PS) begin
                $display("FAIL %0t ps: output %0d is %g while an input is unknown", $realtime, which, rfout[which]);
                errors = errors + 1;
            end
            if (expect_unknown && rfout[which] != rfout[which])
                seen_unknown = 1'b1;
        end
        if (watching && rfout[1] == rfout[1] && rfout[1] != 0.0 && first_out < 0.0)
            first_out = $realtime;
        if (watching && first_out < 0.0 && ($realtime - enabled_at) > (T_WAKE_NS * 1000.0 + 2.0 * STEP_PS)) begin
            $display("FAIL %0t ps: still silent %.1f ns after the enable", $realtime, ($realtime - enabled_at) / 1000.0);
            errors = errors + 1;
            first_out = $realtime;
        end
    end

    task automatic check_silent(input real from_ps, input real to_ps, input string what);
        while ($realtime < to_ps) begin
            #(STEP_PS);
            for (int which = 0; which < COPIES; which = which + 1) begin
                if ($realtime > from_ps && ($realtime - known_at) > STEP_PS && rfout[which] != 0.0) begin
                    $display("FAIL %0t ps: output %0d is %g, not silent, %s", $realtime, which, rfout[which], what);
                    errors = errors + 1;
                    return;
                end
            end
        end
        $display("pass: silent %s", what);
    endtask

    task automatic check_wake(input string what);
        real delay;
        delay = (first_out - enabled_at) / 1000.0;
        if (first_out < 0.0 || delay < T_WAKE_NS || delay > T_WAKE_NS + 2.0 * STEP_PS / 1000.0) begin
            $display("FAIL: wake-up %s after %.3f ns, expected %.3f ns", what, delay, T_WAKE_NS);
            errors = errors + 1;
        end else begin
            $display("pass: wake-up %s after %.3f ns (parameter %.3f ns)", what, delay, T_WAKE_NS);
        end
    endtask

    task automatic enable_and_wake(input string what);
        enabled_at = $realtime;
        first_out = -1.0;
        watching = 1'b1;
        check_silent(enabled_at, enabled_at + T_WAKE_NS * 1000.0 - STEP_PS, {"while waking ", what});
        #(T_WAKE_NS * 1000.0 + 4.0 * STEP_PS);
        check_wake(what);
        watching = 1'b0;
    endtask

    task automatic check_unknown(input string what);
        seen_unknown = 1'b0;
        expect_unknown = 1'b1;
        enabled_at = $realtime;
        #20000;
        expect_unknown = 1'b0;
        known_at = $realtime;
        if (!seen_unknown) begin
            $display("FAIL: no unknown output %s", what);
            errors = errors + 1;
        end else begin
            $display("pass: unknown output %s", what);
        end
    endtask

    initial begin
        errors = 0;
        frequency[0] = 50e6;
        frequency[1] = 300e6;
        frequency[2] = 600e6;
        frequency[3] = 300e6;
        for (index = 0; index < 3; index = index + 1)
            incident[index] = INCIDENT;
        incident[3] = $sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** (P1DB_IN_DBM / 10.0));
        for (index = 0; index < COPIES; index = index + 1)
            rfin[index] = 0.0;
        first_out = -1.0;
        known_at = -1.0e6;
        watching = 1'b0;
        expect_unknown = 1'b0;
        seen_unknown = 1'b0;
        run = 1'b0;
        trim = 3'b100;

        // start in power-down with no reference
        pd = 1'b1;
        iref = 0.0;
        check_silent(0.0, 20000.0, "in power-down from the start");

        // enable with the reference
        pd = 1'b0;
        iref = 50e-6;
        enable_and_wake("from power-down");

        // measure each tone over 100 ns, a whole number of periods
        #(300000.0 - $realtime);
        run = 1'b1;
        #100000;
        run = 1'b0;
        for (index = 0; index < 3; index = index + 1) begin
            if (abs_db(measured_db(index) - expected_db(frequency[index])) > TOLERANCE_DB) begin
                $display("FAIL: S21 at %.0f MHz is %.4f dB, expected %.4f dB", frequency[index] / 1e6,
                    measured_db(index), expected_db(frequency[index]));
                errors = errors + 1;
            end else begin
                $display("pass: S21 at %.0f MHz is %.4f dB (expected %.4f dB)", frequency[index] / 1e6,
                    measured_db(index), expected_db(frequency[index]));
            end
        end

        // the compression point: 1 dB below the small-signal gain at 300 MHz
        if (abs_db(measured_db(3) - (expected_db(300e6) - 1.0)) > 0.05) begin
            $display("FAIL: gain at %.2f dBm is %.4f dB, expected %.4f dB", P1DB_IN_DBM, measured_db(3),
                expected_db(300e6) - 1.0);
            errors = errors + 1;
        end else begin
            $display("pass: gain at %.2f dBm is %.4f dB, 1 dB below %.4f dB", P1DB_IN_DBM, measured_db(3),
                expected_db(300e6));
        end

        // another trim code warns once and keeps the code 100 response
        trim = 3'b011;
        #(STEP_PS);
        if (!tone[0].amplifier.warned) begin
            $display("FAIL: no warning for trim code 011");
            errors = errors + 1;
        end else begin
            $display("pass: trim code 011 warned");
        end
        trim = 3'b100;

        // an unknown TRIM or PD gives an unknown output; a known PD then wakes it again
        trim = 3'b1x0;
        check_unknown("with TRIM unknown");
        trim = 3'b100;
        enable_and_wake("after TRIM was unknown");
        pd = 1'bx;
        check_unknown("with PD unknown");
        pd = 1'b0;
        enable_and_wake("after PD was unknown");

        // power down, then enable without the reference
        pd = 1'b1;
        check_silent($realtime + STEP_PS, $realtime + 30000.0, "after PD is asserted");
        pd = 1'b0;
        iref = 0.0;
        check_silent($realtime, $realtime + 30000.0, "with PD released and no reference");

        // the reference returns: wake up again from there
        iref = 50e-6;
        enable_and_wake("on the reference's return");

        if (errors != 0) begin
            $display("kunara_tb: %0d checks failed", errors);
            $fatal(1);
        end
        $display("kunara_tb: every check passed");
        $finish;
    end
endmodule
