// Parallel test scan of the array model under the scan controller, all four injectors on.
`timescale 1ns/1ps

module array_scan_sim;

    localparam int  ROWS = 4;
    localparam int  PIXELS = 8;
    localparam real WINDOW_LOW = 1.4e-3;   // V, as scripts/scan_check.py
    localparam real WINDOW_HIGH = 4.1e-3;

    real  iref = 10.0e-6;
    real  vdd = 1.2;
    real  vss = 0.0;
    real  rows[ROWS];
    real  outs[ROWS];
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic scan = 1'b0;
    logic long_read = 1'b0;              // +long_read for 64 measured periods a pixel
    logic [3:0] inj_rows = 4'b1111;
    logic [2:0] addr = 3'd0;
    logic [7:0] sel;
    logic [3:0] inj;
    logic amp_rst, start, measure, busy;
    logic [2:0] pixel;
    real  amplitudes[ROWS];
    logic [ROWS-1:0] valid;

    logic [2:0] measured_pixel;
    real  found_mv[ROWS][PIXELS];
    int   measured[PIXELS];
    int   order[$];
    bit   slot_bad[PIXELS];

    scan_ctrl controller (
        .clk(clk), .rst_n(rst_n), .scan(scan), .long_read(long_read), .inj_rows(inj_rows),
        .addr(addr), .sel(sel), .amp_rst(amp_rst), .inj(inj), .start(start), .pixel(pixel),
        .measure(measure), .busy(busy)
    );

    array_model array (
        .iref(iref), .row0(rows[0]), .row1(rows[1]), .row2(rows[2]), .row3(rows[3]),
        .sel(sel), .amp_rst(amp_rst), .inj(inj),
        .out0(outs[0]), .out1(outs[1]), .out2(outs[2]), .out3(outs[3]), .vdd(vdd), .vss(vss)
    );

    for (genvar k = 0; k < ROWS; k++) begin : readers
        lockin reader (
            .signal(outs[k]), .inj(inj[k]), .enable(measure),
            .amplitude(amplitudes[k]), .valid(valid[k])
        );
    end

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
    always @(negedge clk) begin
        if (measure === 1'b1 && (sel !== (8'b1 << pixel) || amp_rst !== 1'b0 || start !== 1'b0))
            slot_bad[pixel] = 1'b1;
    end

    always @(posedge measure)
        measured_pixel = pixel;

    // The four readers close their windows on the same edge, so the first
    // row's valid stands for all of them.
    always @(posedge valid[0]) begin
        #1;
        for (int k = 0; k < ROWS; k++)
            found_mv[k][measured_pixel] = (valid[k] === 1'b1) ? amplitudes[k] * 1e3 : $bitstoreal(64'h7ff8_0000_0000_0000);
        measured[measured_pixel]++;
        order.push_back(measured_pixel);
    end

    initial begin
        int passed;
        bit ok;

        for (int p = 0; p < PIXELS; p++) begin
            for (int k = 0; k < ROWS; k++)
                found_mv[k][p] = $bitstoreal(64'h7ff8_0000_0000_0000);
            measured[p] = 0;
            slot_bad[p] = 1'b0;
        end

        @(posedge busy);
        @(negedge busy);
        #2000;

        passed = 0;
        for (int k = 0; k < ROWS; k++) begin
            for (int p = 0; p < PIXELS; p++) begin
                ok = measured[p] == 1 && order.size() > p && order[p] == p && !slot_bad[p]
                     && found_mv[k][p] >= WINDOW_LOW * 1e3 && found_mv[k][p] <= WINDOW_HIGH * 1e3;
                passed += ok;
                $display("row%0d_pixel%0d_mv = %.4f", k, p, found_mv[k][p]);
            end
        end
        $display("pixels_ok = %0d", passed);
        if (passed != ROWS * PIXELS)
            $fatal(1, "array_scan_sim: %0d of %0d pixels read correctly", passed, ROWS * PIXELS);
        $finish;
    end

endmodule
