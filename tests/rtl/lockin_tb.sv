// Self-checking testbench for the 1 MHz amplitude reader.
`timescale 1ns/1ps

module lockin_tb;

    localparam real PI = 3.14159265358979;
    localparam real PERIOD = 1000.0;  // ns

    typedef enum {SINE, SINE_LATE, SQUARE, SQUARE_INVERTED, SINE_ON_RAMP, FLAT} shape_t;

    real    signal = 0.0;
    logic   inj = 1'b0;
    logic   enable = 1'b0;
    real    amplitude;
    real    quadrature;
    logic   valid;

    shape_t shape = SINE;
    real    size = 0.0;        // V
    real    edge_ns = 0.0;     // first injector rising edge
    logic   injecting = 1'b0;

    int passed = 0;
    int failed = 0;

    lockin reader (
        .signal(signal), .inj(inj), .enable(enable),
        .amplitude(amplitude), .quadrature(quadrature), .valid(valid)
    );

    // STIMULUS
    // Offset 0.6 V on every shape. The ramp is 0.1 mV/us, which a plain
    // demodulation would read as 3.2 % of the 1 mV sine.
    always begin
        real phase;
        #0.25;
        phase = 2.0 * PI * ($realtime - edge_ns) / PERIOD;
        case (shape)
            SINE:            signal = 0.6 + size * $sin(phase);
            SINE_LATE:       signal = 0.6 + size * $sin(phase - PI / 3.0);
            SQUARE:          signal = 0.6 + (inj ? size : -size);
            SQUARE_INVERTED: signal = 0.6 + (inj ? -size : size);
            SINE_ON_RAMP:    signal = 0.6 + size * $sin(phase) + 1.0e-4 * ($realtime - edge_ns) / 1000.0;
            FLAT:            signal = 0.6;
        endcase
    end

    always begin
        #(PERIOD / 2.0);
        inj = injecting ? ~inj : 1'b0;
    end

    // CHECK HELPERS
    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t: %s (amplitude %g V, valid %b)", $time, what, amplitude, valid);
        end
    endtask

    // One window of the given length in periods, starting on an injector
    // rising edge, as the controller's measure line does.
    task automatic window(input shape_t which, input real volts, input real periods);
        shape = which;
        size  = volts;
        injecting = 1'b1;
        @(posedge inj);
        edge_ns = $realtime;
        enable = 1'b1;
        #(periods * PERIOD);
        enable = 1'b0;
        #1;
        injecting = 1'b0;
        #(2.0 * PERIOD);
    endtask

    function automatic bit near(input real value, input real expected, input real relative);
        return value == value && value > expected - relative * (expected < 0 ? -expected : expected)
                              && value < expected + relative * (expected < 0 ? -expected : expected);
    endfunction

    initial begin
        real in_phase;

        #(3.0 * PERIOD);
        check(valid === 1'b0, "valid before any window");

        // KNOWN SINE
        window(SINE, 2.5e-3, 3.0);
        check(valid === 1'b1, "valid after the sine window");
        check(near(amplitude, 2.5e-3, 0.01), "2.5 mV sine");
        check(quadrature < 2.5e-5 && quadrature > -2.5e-5, "sine in phase has no quadrature part");

        // SINE 60 DEGREES LATE
        window(SINE_LATE, 2.5e-3, 3.0);
        check(near(amplitude, 1.25e-3, 0.01), "late sine, in-phase part of half");
        check(near(quadrature, -2.5e-3 * $sin(PI / 3.0), 0.01), "late sine, quadrature part negative");

        // SQUARE IN AND OUT OF PHASE
        window(SQUARE, 2.0e-3, 3.0);
        in_phase = amplitude;
        check(near(amplitude, 4.0 / PI * 2.0e-3, 0.005), "square in phase gives its fundamental");
        window(SQUARE_INVERTED, 2.0e-3, 3.0);
        check(near(amplitude, -4.0 / PI * 2.0e-3, 0.005), "inverted square reads negative");
        check(near(-amplitude, in_phase, 0.005), "inverted square mirrors the square");

        // SINE ON A RAMP
        window(SINE_ON_RAMP, 1.0e-3, 3.0);
        check(near(amplitude, 1.0e-3, 0.005), "1 mV sine on a 0.1 mV/us ramp");

        // VALID DROPS WHEN A WINDOW STARTS
        shape = SINE;
        size  = 1.0e-3;
        injecting = 1'b1;
        @(posedge inj);
        enable = 1'b1;
        #1;
        check(valid === 1'b0, "valid low inside a window");
        #(3.0 * PERIOD - 1.0);
        enable = 1'b0;
        #1;
        injecting = 1'b0;
        #(2.0 * PERIOD);

        // FAILURES
        // Each of these prints an error from the reader, as it must.
        window(SINE, 2.5e-3, 1.5);
        check(valid === 1'b1 && amplitude != amplitude, "window of 1.5 periods gives NaN");

        shape = FLAT;
        injecting = 1'b0;
        #(2.0 * PERIOD);
        enable = 1'b1;
        #(4.0 * PERIOD);
        enable = 1'b0;
        #1;
        check(valid === 1'b1 && amplitude != amplitude, "window with no injector edge gives NaN");

        window(SINE, 2.5e-3, 3.0);
        check(near(amplitude, 2.5e-3, 0.01), "good window after a failed one");

        $display("checks = %0d", passed + failed);
        $display("failures = %0d", failed);
        if (failed != 0)
            $fatal(1, "lockin_tb: %0d of %0d checks failed", failed, passed + failed);
        $finish;
    end

endmodule
