// Test-mode run of the slice model: one pixel selected, reset released, injector at 1 MHz.
`timescale 1ns/1ps

module model_check_top;

    real  iref = 10.0e-6;
    real  vdd = 1.2;
    real  vss = 0.0;
    real  row, out;
    logic [7:0] sel = 8'b0;
    logic amp_rst = 1'b1;
    logic inj = 1'b0;          // lock-in reference, at the injector's phase
    logic thz = 1'b0;          // +thz: the terahertz bench model drives the row in place of the injector
    logic measure = 1'b0;
    real  out_amplitude, row_amplitude, out_quadrature, row_quadrature;
    logic out_valid, row_valid;

    // TIMING
    // As the transistor transient of model_check: reset released at 2 us,
    // injector from 4 us, measured from 5 us.
    int   pixel = 3;
    int   periods = 300;
    real  release_ns = 2000.0;
    real  inject_ns = 4000.0;
    real  measure_ns = 5000.0;

    readout_model model (
        .iref(iref), .row(row), .sel(sel), .amp_rst(amp_rst), .inj(inj & ~thz),
        .out(out), .vdd(vdd), .vss(vss)
    );

    lockin out_reader (
        .signal(out), .inj(inj), .enable(measure),
        .amplitude(out_amplitude), .quadrature(out_quadrature), .valid(out_valid)
    );

    lockin row_reader (
        .signal(row), .inj(inj), .enable(measure),
        .amplitude(row_amplitude), .quadrature(row_quadrature), .valid(row_valid)
    );

    initial begin
        real given;

        void'($value$plusargs("pixel=%d", pixel));
        void'($value$plusargs("periods=%d", periods));
        thz = $test$plusargs("thz");
        if ($value$plusargs("vdd=%f", given))
            vdd = given;
        if (pixel < 0 || pixel > 7 || periods < 2)
            $fatal(1, "model_check_top: pixel %0d or periods %0d out of range", pixel, periods);

        sel = 8'b1 << pixel;
        #(release_ns);
        amp_rst = 1'b0;
        #(inject_ns - release_ns);
        fork
            repeat (2 * (periods + 2)) begin
                inj = ~inj;
                #500;
            end
            begin
                #(measure_ns - inject_ns);
                measure = 1'b1;
                #(periods * 1000.0);
                measure = 1'b0;
            end
        join
        inj = 1'b0;
        #10;

        if (!(out_valid === 1'b1 && row_valid === 1'b1) || out_amplitude != out_amplitude
            || row_amplitude != row_amplitude)
            $fatal(1, "model_check_top: the lockin gave no amplitude");
        $display("model_out_mv = %.6f", out_amplitude * 1e3);
        $display("model_row_mv = %.6f", row_amplitude * 1e3);
        $display("model_out_quadrature_mv = %.6f", out_quadrature * 1e3);
        $display("model_row_quadrature_mv = %.6f", row_quadrature * 1e3);
        $finish;
    end

endmodule
