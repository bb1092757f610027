// Kunara model testbench

`timescale 1ps / 1fs

module kunara_tb;
    localparam real PI = 3.141592653589793;
    localparam real STEP_PS = 5.0;
    localparam real INCIDENT = 6.3246e-3 / 2.0;
    localparam real GAIN_DB = `KUNARA_TT_1V80_27_GAIN_DB;
    localparam real F_HIGHPASS_HZ = `KUNARA_TT_1V80_27_F_HIGHPASS_HZ;
    localparam real F_POLE1_HZ = `KUNARA_TT_1V80_27_F_POLE1_HZ;
    localparam real F_POLE2_HZ = `KUNARA_TT_1V80_27_F_POLE2_HZ;
    localparam real T_WAKE_NS = `KUNARA_TT_1V80_27_T_WAKE_NS;
    localparam real TOLERANCE_DB = 0.02;

    real rfin [3];
    real rfout [3];
    real amplitude [3];
    real frequency [3];
    real iref, enabled_at, first_out;
    logic pd, run, watching;
    integer errors, index;

    // three copies of the model, one for each tone
    genvar copy;
    generate
        for (copy = 0; copy < 3; copy = copy + 1) begin : tone
            kunara amplifier (.RFIN(rfin[copy]), .RFOUT(rfout[copy]), .IREF(iref), .PD(pd), .TRIM(3'b100));
            kunara_meter #(.STEP_PS(STEP_PS)) meter (
                .SIGNAL(rfout[copy]), .FREQUENCY_HZ(frequency[copy]), .RUN(run), .AMPLITUDE(amplitude[copy]));
        end
    endgenerate

    // S21 in dB from the parameters
    function automatic real expected_db(input real f);
        real x;
        begin
            x = f / F_HIGHPASS_HZ;
            expected_db = GAIN_DB + 10.0 * $log10(x * x / (1.0 + x * x));
            x = f / F_POLE1_HZ;
            expected_db = expected_db - 10.0 * $log10(1.0 + x * x);
            x = f / F_POLE2_HZ;
            expected_db = expected_db - 10.0 * $log10(1.0 + x * x);
        end
    endfunction

    // drive the tones
    always #(STEP_PS) begin
        for (int tone = 0; tone < 3; tone = tone + 1)
            rfin[tone] = INCIDENT * $sin(2.0 * PI * frequency[tone] * $realtime * 1e-12);
    end

    // check every output at every step: never unknown, and silent while off or waking
    always #(STEP_PS) begin
        for (int tone = 0; tone < 3; tone = tone + 1) begin
            if (rfout[tone] != rfout[tone]) begin
                $display("FAIL %0t ps: output %0d is unknown", $realtime, tone);
                errors = errors + 1;
            end
        end
        if (watching && rfout[1] != 0.0 && first_out < 0.0)
            first_out = $realtime;
        if (watching && first_out < 0.0 && ($realtime - enabled_at) > (T_WAKE_NS * 1000.0 + 2.0 * STEP_PS)) begin
            $display("FAIL %0t ps: still silent %.1f ns after the enable", $realtime, ($realtime - enabled_at) / 1000.0);
            errors = errors + 1;
            first_out = $realtime;
        end
    end

    task automatic check_silent(input real from_ps, input real to_ps, input string what);
        begin
            while ($realtime < to_ps) begin
                #(STEP_PS);
                for (int tone = 0; tone < 3; tone = tone + 1) begin
                    if ($realtime > from_ps && rfout[tone] != 0.0) begin
                        $display("FAIL %0t ps: output %0d is %g, not silent, %s", $realtime, tone, rfout[tone], what);
                        errors = errors + 1;
                        return;
                    end
                end
            end
            $display("pass: silent %s", what);
        end
    endtask

    task automatic check_wake(input string what);
        real delay;
        begin
            delay = (first_out - enabled_at) / 1000.0;
            if (first_out < 0.0 || delay < T_WAKE_NS || delay > T_WAKE_NS + 2.0 * STEP_PS / 1000.0) begin
                $display("FAIL: wake-up %s after %.3f ns, expected %.3f ns", what, delay, T_WAKE_NS);
                errors = errors + 1;
            end else begin
                $display("pass: wake-up %s after %.3f ns (parameter %.3f ns)", what, delay, T_WAKE_NS);
            end
        end
    endtask

    initial begin
        errors = 0;
        frequency[0] = 50e6;
        frequency[1] = 300e6;
        frequency[2] = 600e6;
        for (index = 0; index < 3; index = index + 1) begin
            rfin[index] = 0.0;
        end
        first_out = -1.0;
        watching = 1'b0;
        run = 1'b0;

        // start in power-down with no reference
        pd = 1'b1;
        iref = 0.0;
        check_silent(0.0, 20000.0, "in power-down from the start");

        // enable with the reference
        pd = 1'b0;
        iref = 50e-6;
        enabled_at = $realtime;
        watching = 1'b1;
        check_silent(enabled_at, enabled_at + T_WAKE_NS * 1000.0 - STEP_PS, "while waking");
        #(T_WAKE_NS * 1000.0 + 4.0 * STEP_PS);
        check_wake("from power-down");
        watching = 1'b0;

        // measure each tone over 100 ns, a whole number of periods
        #(300000.0 - $realtime);
        run = 1'b1;
        #100000;
        run = 1'b0;
        for (index = 0; index < 3; index = index + 1) begin
            if (abs_db(20.0 * $log10(amplitude[index] / INCIDENT) - expected_db(frequency[index])) > TOLERANCE_DB) begin
                $display("FAIL: S21 at %.0f MHz is %.4f dB, expected %.4f dB", frequency[index] / 1e6,
                    20.0 * $log10(amplitude[index] / INCIDENT), expected_db(frequency[index]));
                errors = errors + 1;
            end else begin
                $display("pass: S21 at %.0f MHz is %.4f dB (expected %.4f dB)", frequency[index] / 1e6,
                    20.0 * $log10(amplitude[index] / INCIDENT), expected_db(frequency[index]));
            end
        end

        // power down, then enable without the reference
        pd = 1'b1;
        check_silent($realtime + STEP_PS, $realtime + 30000.0, "after PD is asserted");
        pd = 1'b0;
        iref = 0.0;
        check_silent($realtime, $realtime + 30000.0, "with PD released and no reference");

        // the reference returns: wake up again from there
        iref = 50e-6;
        enabled_at = $realtime;
        first_out = -1.0;
        watching = 1'b1;
        check_silent(enabled_at, enabled_at + T_WAKE_NS * 1000.0 - STEP_PS, "while waking on the reference");
        #(T_WAKE_NS * 1000.0 + 4.0 * STEP_PS);
        check_wake("on the reference's return");

        if (errors != 0) begin
            $display("kunara_tb: %0d checks failed", errors);
            $fatal(1);
        end
        $display("kunara_tb: every check passed");
        $finish;
    end

    function automatic real abs_db(input real value);
        abs_db = value < 0.0 ? -value : value;
    endfunction
endmodule
