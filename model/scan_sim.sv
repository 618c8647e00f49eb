// Whole test scan of the slice model under the scan controller, timed as the scan bench.
`timescale 1ns/1ps

module scan_sim;

    localparam int  PIXELS = 8;
    localparam real WINDOW_LOW = 1.4e-3;   // V, as scripts/scan_check.py
    localparam real WINDOW_HIGH = 4.1e-3;

    real  iref = 10.0e-6;
    real  vdd = 1.2;
    real  vss = 0.0;
    real  row, out;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic scan = 1'b0;
    logic long_read = 1'b0;              // +long_read for 64 measured periods a pixel
    logic [3:0] inj_rows = 4'b0001;      // the slice is row 0
    logic [2:0] addr = 3'd0;
    logic [7:0] sel;
    logic [3:0] inj;
    logic amp_rst, start, measure, busy;
    logic [2:0] pixel;
    real  amplitude;
    logic valid;

    logic [2:0] measured_pixel;
    real  found_mv[PIXELS];
    int   measured[PIXELS];
    int   order[$];
    bit   slot_bad[PIXELS];

    scan_ctrl controller (
        .clk(clk), .rst_n(rst_n), .scan(scan), .long_read(long_read), .inj_rows(inj_rows),
        .addr(addr), .sel(sel), .amp_rst(amp_rst), .inj(inj), .start(start), .pixel(pixel),
        .measure(measure), .busy(busy)
    );

    readout_model model (
        .iref(iref), .row(row), .sel(sel), .amp_rst(amp_rst), .inj(inj[0]),
        .out(out), .vdd(vdd), .vss(vss)
    );

    lockin reader (
        .signal(out), .inj(inj[0]), .enable(measure),
        .amplitude(amplitude), .valid(valid)
    );

    // TESTER
    // 4 MHz clock from 125 ns, rst_n released at 1 us, scan requested at 33.3 us,
    // right after start falls
    always begin
        #125;
        clk = ~clk;
    end

    initial begin
        long_read = $test$plusargs("long_read");
        #1000;
        rst_n = 1'b1;
        #32300;
        scan = 1'b1;
        #500;
        scan = 1'b0;
    end

    // SLOT CHECKS
    // Over the measure window the addressed pixel's select alone is high and reset is open.
    always @(negedge clk) begin
        if (measure === 1'b1 && (sel !== (8'b1 << pixel) || amp_rst !== 1'b0))
            slot_bad[pixel] = 1'b1;
    end

    // The controller moves to the next pixel on the clock edge that ends the
    // window, so the pixel is taken when the window opens.
    always @(posedge measure)
        measured_pixel = pixel;

    always @(posedge valid) begin
        found_mv[measured_pixel] = amplitude * 1e3;
        measured[measured_pixel]++;
        order.push_back(measured_pixel);
    end

    initial begin
        int passed;
        bit ok;

        foreach (found_mv[k]) begin
            found_mv[k] = $bitstoreal(64'h7ff8_0000_0000_0000);
            measured[k] = 0;
            slot_bad[k] = 1'b0;
        end

        @(posedge busy);
        @(negedge busy);
        #2000;

        passed = 0;
        for (int k = 0; k < PIXELS; k++) begin
            ok = measured[k] == 1 && order.size() > k && order[k] == k && !slot_bad[k]
                 && found_mv[k] >= WINDOW_LOW * 1e3 && found_mv[k] <= WINDOW_HIGH * 1e3;
            passed += ok;
            $display("pixel%0d_mv = %.4f", k, found_mv[k]);
            $display("pixel%0d_ok = %0d", k, ok);
        end
        $display("pixels_ok = %0d", passed);
        if (passed != PIXELS)
            $fatal(1, "scan_sim: %0d of %0d pixels read correctly", passed, PIXELS);
        $finish;
    end

endmodule
