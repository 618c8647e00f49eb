// Self-checking testbench for the real-number slice model.
`timescale 1ns/1ps

module readout_model_tb;

    localparam real PI = 3.14159265358979;

    real  iref = 10.0e-6;
    real  vdd = 1.2;
    real  vss = 0.0;
    real  row, out;
    logic [7:0] sel = 8'b0000_1000;
    logic amp_rst = 1'b1;
    logic inj = 1'b0;
    logic measure = 1'b0;
    logic injecting = 1'b0;
    real  out_amplitude, row_amplitude;
    logic out_valid, row_valid;

    real  vcm_before, out_before, vcm_to_out;

    int passed = 0;
    int failed = 0;

    // The testbench runs with the plusargs of the test: no noise, a 4 kOhm
    // detector on a 1 fF row, 20 dB with a 10 GHz bandwidth and a 1 Hz
    // high-pass, a 100 nA injector and no reset step or offset.
    readout_model model (
        .iref(iref), .row(row), .sel(sel), .amp_rst(amp_rst), .inj(inj),
        .out(out), .vdd(vdd), .vss(vss)
    );

    lockin out_reader (
        .signal(out), .inj(inj), .enable(measure),
        .amplitude(out_amplitude), .valid(out_valid)
    );

    lockin row_reader (
        .signal(row), .inj(inj), .enable(measure),
        .amplitude(row_amplitude), .valid(row_valid)
    );

    always begin
        #500;
        inj = injecting ? ~inj : 1'b0;
    end

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t: %s (row %g V, out %g V)", $time, what, row, out);
        end
    endtask

    function automatic bit near(input real value, input real expected, input real tolerance);
        return value - expected < tolerance && expected - value < tolerance;
    endfunction

    task automatic three_periods();
        injecting = 1'b1;
        @(posedge inj);
        measure = 1'b1;
        #3000;
        measure = 1'b0;
        #1;
        injecting = 1'b0;
        #2000;
    endtask

    // Over 100 us, one sample a nanosecond
    task automatic measure_rms(output real rms);
        real sum = 0.0;
        real sum_squares = 0.0;
        real mean;
        repeat (100000) begin
            #1;
            sum += out;
            sum_squares += out * out;
        end
        mean = sum / 100000.0;
        rms = $sqrt(sum_squares / 100000.0 - mean * mean);
    endtask

    initial begin
        real expected_row, rms, expected_rms;

        // RESET
        #2000;
        check(near(out, 0.68, 1e-9), "reset holds out at vcm");
        check(near(row, 0.5, 1e-9), "row at its DC level");

        // GAIN AND SIGN
        // The square's fundamental is 4/pi of its 50 nA half swing, on R_j.
        amp_rst = 1'b0;
        #1000;
        three_periods();
        expected_row = -4.0 / PI * 50.0e-9 * 4000.0;
        check(near(row_amplitude, expected_row, 0.005 * 2.5465e-4), "row amplitude, sinking injector");
        check(near(out_amplitude, -10.0 * expected_row, 0.005 * 2.5465e-3), "out amplitude, inverting gain of 10");

        // TWO PIXELS
        // Two 4 kOhm detectors share the row current and keep 4 kOhm.
        sel = 8'b0001_1000;
        #2000;
        three_periods();
        check(near(row_amplitude, expected_row, 0.005 * 2.5465e-4), "two selected pixels keep R_j");

        // OPEN ROW
        sel = 8'b0;
        #2000;
        check(near(row, vdd, 1e-9), "open row charges to vdd");
        sel = 8'b0000_1000;
        amp_rst = 1'b1;
        #2000;
        check(near(row, 0.5, 1e-6), "row returns to its DC level when a pixel is selected");

        // NOISE
        // 100 nV/rtHz through 20 dB and a 10 MHz first-order bandwidth gives
        // 10 x 100 nV x sqrt(pi/2 x 10 MHz) = 3.96 mV rms at out.
        model.noise_nv = 100.0;
        model.bw_mhz = 10.0;
        amp_rst = 1'b0;
        #1000;
        expected_rms = 10.0 * 100.0e-9 * $sqrt(PI / 2.0 * 10.0e6);
        measure_rms(rms);
        check(near(rms, expected_rms, 0.05 * expected_rms), $sformatf("noise %g V rms, %g V expected", rms, expected_rms));

        // The detector's share, with the amplifier's own at zero, gives the same.
        model.noise_nv = 0.0;
        model.detector_nv = 100.0;
        measure_rms(rms);
        check(near(rms, expected_rms, 0.05 * expected_rms),
              $sformatf("detector noise %g V rms, %g V expected", rms, expected_rms));
        model.detector_nv = 0.0;

        // POWER-UP
        // The test sets 20 us, so vcm is 0.1 mV short of 0.68 V 20 us after vdd rises.
        model.noise_nv = 0.0;
        amp_rst = 1'b1;
        vdd = 0.0;
        #1000;
        check(near(out, 0.0, 1e-9) && near(row, 0.0, 1e-9), "unpowered slice sits at vss");
        vdd = 1.2;
        #10000;
        check(out < 0.68 - 1e-4, "vcm still settling half way through power-up");
        #10100;
        check(near(out, 0.68, 1e-4), "vcm settled after power-up");

        // RELEASE WHILE VCM MOVES
        // vcm reaches out through the noise gain, as on the transistors, where the amplifier
        // sees vcm's movement through its own feedback network.
        vdd = 0.0;
        #1000;
        vdd = 1.2;
        #5000;
        amp_rst = 1'b0;
        #100;
        vcm_before = model.vcm_now;
        out_before = out;
        #1000;
        vcm_to_out = (out - out_before) / (model.vcm_now - vcm_before);
        check(near(vcm_to_out, model.noise_gain, 0.02 * model.noise_gain),
              $sformatf("vcm reaches out with %g, noise gain %g", vcm_to_out, model.noise_gain));
        amp_rst = 1'b1;

        $display("checks = %0d", passed + failed);
        $display("failures = %0d", failed);
        if (failed != 0)
            $fatal(1, "readout_model_tb: %0d of %0d checks failed", failed, passed + failed);
        $finish;
    end

endmodule
