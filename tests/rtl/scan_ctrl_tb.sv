// Self-checking testbench for the scan controller driving the array model.
`timescale 1ns/1ps

module scan_ctrl_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       scan = 1'b0;
    logic       long_read = 1'b0;
    logic [3:0] inj_rows = 4'b0001;
    logic [2:0] addr = 3'd0;
    logic [7:0] sel;
    logic       amp_rst, start, measure, busy;
    logic [3:0] inj;
    logic [2:0] pixel;

    int passed = 0;
    int failed = 0;

    // Pixel amplitude window of the test scan, V
    localparam real AMPLITUDE_MIN = 1.4e-3;
    localparam real AMPLITUDE_MAX = 4.1e-3;

    // A row without its injector reads only noise, about 0.1 mV rms over a
    // short read, so five times that is far below the window.
    localparam real ISOLATION_MAX = 0.5e-3;

    localparam int START_CLOCKS     = 128;
    localparam int SLOT_CLOCKS      = 28;
    localparam int LONG_SLOT_CLOCKS = 272;

    scan_ctrl dut (
        .clk(clk), .rst_n(rst_n), .scan(scan), .long_read(long_read), .inj_rows(inj_rows),
        .addr(addr), .sel(sel), .amp_rst(amp_rst), .inj(inj), .start(start), .pixel(pixel),
        .measure(measure), .busy(busy)
    );

    // ARRAY MODEL AND AMPLITUDE READERS
    // The model steps at 5 ns when run with +step_ps=5000, and the readers
    // sample at the same pitch, which keeps the long read affordable.
    real  iref = 10e-6;
    real  vdd = 1.2;
    real  vss = 0.0;
    real  rows[4];
    real  outs[4];
    real  amplitudes[4];
    logic [3:0] amplitude_valid;
    logic reading = 1'b0;  // windows of the scans that judge amplitudes
    logic phase;           // injector phase of whichever rows are injected

    assign phase = |inj;

    array_model array (
        .iref(iref), .row0(rows[0]), .row1(rows[1]), .row2(rows[2]), .row3(rows[3]),
        .sel(sel), .amp_rst(amp_rst), .inj(inj),
        .out0(outs[0]), .out1(outs[1]), .out2(outs[2]), .out3(outs[3]), .vdd(vdd), .vss(vss)
    );

    for (genvar k = 0; k < 4; k++) begin : readers
        lockin #(.SAMPLE_NS(5.0), .POINTS_PER_PERIOD(200)) meter (
            .signal(outs[k]), .inj(phase), .enable(measure && reading),
            .amplitude(amplitudes[k]), .valid(amplitude_valid[k])
        );
    end

    always #125 clk = ~clk;  // 4 MHz

    // CHECK HELPERS
    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t ns: %s (sel=%b amp_rst=%b inj=%b start=%b pixel=%0d measure=%b busy=%b)",
                     $time, what, sel, amp_rst, inj, start, pixel, measure, busy);
        end
    endtask

    task automatic expect_outputs(input logic [7:0] exp_sel, input logic exp_amp_rst,
                                  input logic [3:0] exp_inj, input logic exp_start,
                                  input logic [2:0] exp_pixel, input logic exp_measure,
                                  input logic exp_busy, input string what);
        check(sel === exp_sel && amp_rst === exp_amp_rst && inj === exp_inj && start === exp_start &&
              pixel === exp_pixel && measure === exp_measure && busy === exp_busy, what);
    endtask

    // Outputs are sampled on the falling edge, half a clock after they change.
    task automatic next_cycle();
        @(negedge clk);
    endtask

    // EVERY CLOCK
    always @(negedge clk) begin
        if (rst_n) begin
            // Icarus 13 returns 1 from $isunknown on this concatenation, so
            // the reduction XOR is used instead.
            check((^{sel, amp_rst, inj, start, pixel, measure, busy}) !== 1'bx, "output X or Z");
            check($onehot(sel), "sel not one-hot");
            check(sel === (8'b1 << pixel), "sel does not match pixel");
            if (start === 1'b1)
                check(sel === 8'b0000_0001 && amp_rst === 1'b1 && inj === 4'b0000 && busy === 1'b0,
                      "row, reset or injector free during start");
        end
    end

    // IMAGING SELECT CHANGE
    task automatic check_select_change(input logic [2:0] new_addr, input string what);
        addr = new_addr;
        next_cycle();
        for (int clock = 0; clock < 8; clock++) begin
            expect_outputs(8'b1 << new_addr, 1'b1, 4'b0000, 1'b0, new_addr, 1'b0, 1'b0,
                           $sformatf("%s, reset clock %0d", what, clock));
            next_cycle();
        end
        expect_outputs(8'b1 << new_addr, 1'b0, 4'b0000, 1'b0, new_addr, 1'b0, 1'b0,
                       $sformatf("%s, reset released", what));
    endtask

    // RESET AND BIAS START
    // rst_n falls 30 ns after a falling clock edge, away from both edges, and
    // rises on a falling edge. A scan pulse inside start must be lost. With
    // scan_after, scan rises on start's last clock and stays high, so that the
    // first clock after start falls takes it; the task returns on the falling
    // edge after start falls.
    task automatic check_start(input bit scan_after, input string what);
        #30 rst_n = 1'b0;
        #1;
        expect_outputs(8'b0000_0001, 1'b1, 4'b0000, 1'b1, 3'd0, 1'b0, 1'b0, {what, ", asserted"});
        next_cycle();
        rst_n = 1'b1;
        for (int clock = 0; clock < START_CLOCKS; clock++) begin
            expect_outputs(8'b0000_0001, 1'b1, 4'b0000, 1'b1, 3'd0, 1'b0, 1'b0,
                           $sformatf("%s, start clock %0d", what, clock));
            scan = (clock == 60 || clock == 61 || (scan_after && clock == START_CLOCKS - 1));
            next_cycle();
        end
        expect_outputs(8'b0000_0001, 1'b1, 4'b0000, 1'b0, 3'd0, 1'b0, 1'b0, {what, ", start fallen"});
        if (scan_after)
            return;

        for (int clock = 1; clock < 8; clock++) begin
            next_cycle();
            expect_outputs(8'b0000_0001, 1'b1, 4'b0000, 1'b0, 3'd0, 1'b0, 1'b0,
                           $sformatf("%s, reset clock %0d after start", what, clock));
        end
        next_cycle();
        expect_outputs(8'b0000_0001, 1'b0, 4'b0000, 1'b0, 3'd0, 1'b0, 1'b0, {what, ", amplifier released"});
    endtask

    // PIXEL AMPLITUDES
    // Called early in the slot after the window, while valid still holds the
    // last reading. A row with its injector must read in the window, the
    // others far below it.
    task automatic check_amplitudes(input int p, input logic [3:0] mask);
        for (int k = 0; k < 4; k++) begin
            check(amplitude_valid[k] === 1'b1, $sformatf("row %0d pixel %0d amplitude not read", k, p));
            if (mask[k])
                check(amplitudes[k] >= AMPLITUDE_MIN && amplitudes[k] <= AMPLITUDE_MAX,
                      $sformatf("row %0d pixel %0d amplitude %.3f mV outside %.1f to %.1f mV",
                                k, p, amplitudes[k] * 1e3, AMPLITUDE_MIN * 1e3, AMPLITUDE_MAX * 1e3));
            else
                check(amplitudes[k] >= -ISOLATION_MAX && amplitudes[k] <= ISOLATION_MAX,
                      $sformatf("row %0d pixel %0d without injector reads %.3f mV", k, p, amplitudes[k] * 1e3));
            $display("row %0d pixel %0d amplitude %.4f mV", k, p, amplitudes[k] * 1e3);
        end
    endtask

    // WHOLE SCAN
    // The mask and read length are set before the request and changed while
    // the scan runs, which must not reach it.
    task automatic check_scan(input logic [2:0] imaging_addr, input logic [3:0] mask, input bit long);
        logic [3:0] exp_inj;
        int slot_clocks;

        slot_clocks = long ? LONG_SLOT_CLOCKS : SLOT_CLOCKS;
        inj_rows  = mask;
        long_read = long;
        reading   = 1'b1;
        scan      = 1'b1;
        next_cycle();
        scan      = 1'b0;
        inj_rows  = ~mask;
        long_read = !long;

        for (int p = 0; p < 8; p++) begin
            for (int clock = 0; clock < slot_clocks; clock++) begin
                exp_inj = (clock >= 12 && (clock - 12) % 4 < 2) ? mask : 4'b0000;
                expect_outputs(8'b1 << p, clock < 8, exp_inj, 1'b0, 3'(p), clock >= 16, 1'b1,
                               $sformatf("scan %b%s pixel %0d clock %0d", mask, long ? " long" : "", p, clock));
                if (p > 0 && clock == 1)
                    check_amplitudes(p - 1, mask);

                // request again in the middle of the scan
                if (p == 3 && clock == 5)
                    scan = 1'b1;
                if (p == 3 && clock == 9)
                    scan = 1'b0;

                next_cycle();
            end
        end

        for (int clock = 0; clock < 8; clock++) begin
            expect_outputs(8'b1 << imaging_addr, 1'b1, 4'b0000, 1'b0, imaging_addr, 1'b0, 1'b0,
                           $sformatf("back to imaging, reset clock %0d", clock));
            if (clock == 1)
                check_amplitudes(7, mask);
            next_cycle();
        end
        reading = 1'b0;
        expect_outputs(8'b1 << imaging_addr, 1'b0, 4'b0000, 1'b0, imaging_addr, 1'b0, 1'b0,
                       "back to imaging, reset released");
    endtask

    initial begin
        // RESET STATE
        $timeformat(-9, 1, "", 12);
        rst_n = 1'b0;
        #10;
        expect_outputs(8'b0000_0001, 1'b1, 4'b0000, 1'b1, 3'd0, 1'b0, 1'b0, "in reset");
        repeat (3) next_cycle();
        expect_outputs(8'b0000_0001, 1'b1, 4'b0000, 1'b1, 3'd0, 1'b0, 1'b0, "in reset, clocked");
        check_start(1'b0, "power-up");

        // IMAGING
        check_select_change(3'd5, "imaging 0 to 5");
        check_select_change(3'd2, "imaging 5 to 2");
        check_select_change(3'd7, "imaging 2 to 7");

        // Two changes three clocks apart restart the reset.
        addr = 3'd4;
        repeat (3) next_cycle();
        check_select_change(3'd1, "imaging 4 to 1 during reset");

        // PARALLEL TEST SCAN AND ISOLATION
        addr = 3'd6;
        repeat (10) next_cycle();
        check_scan(3'd6, 4'b1111, 1'b0);

        addr = 3'd0;
        repeat (10) next_cycle();
        check_scan(3'd0, 4'b0001, 1'b0);

        repeat (10) next_cycle();
        check_scan(3'd0, 4'b0100, 1'b0);

        // LONG READ RIGHT AFTER START
        // An address set during start waits for start to fall, then for the
        // scan that the first clock after start takes.
        addr = 3'd3;
        check_start(1'b1, "restart");
        check_scan(3'd3, 4'b1111, 1'b1);

        $display("checks = %0d", passed + failed);
        $display("failures = %0d", failed);
        $finish;
    end

endmodule
