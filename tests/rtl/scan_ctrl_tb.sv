// Self-checking testbench for the scan controller driving the slice model.
`timescale 1ns/1ps

module scan_ctrl_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       scan = 1'b0;
    logic [2:0] addr = 3'd0;
    logic [7:0] sel;
    logic       amp_rst, inj, measure, busy;
    logic [2:0] pixel;

    int passed = 0;
    int failed = 0;

    // Pixel amplitude window of the test scan, V
    localparam real AMPLITUDE_MIN = 1.4e-3;
    localparam real AMPLITUDE_MAX = 4.1e-3;

    scan_ctrl dut (
        .clk(clk), .rst_n(rst_n), .scan(scan), .addr(addr),
        .sel(sel), .amp_rst(amp_rst), .inj(inj), .pixel(pixel),
        .measure(measure), .busy(busy)
    );

    // SLICE MODEL AND AMPLITUDE READER
    real iref = 10e-6;
    real vdd = 1.2;
    real vss = 0.0;
    real row, out, amplitude;
    logic amplitude_valid;
    logic reading = 1'b0;  // windows of the scans that judge amplitudes

    readout_model slice (
        .iref(iref), .row(row), .sel(sel), .amp_rst(amp_rst), .inj(inj),
        .out(out), .vdd(vdd), .vss(vss)
    );

    lockin meter (
        .signal(out), .inj(inj), .enable(measure && reading),
        .amplitude(amplitude), .valid(amplitude_valid)
    );

    always #125 clk = ~clk;  // 4 MHz

    // CHECK HELPERS
    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t ns: %s (sel=%b amp_rst=%b inj=%b pixel=%0d measure=%b busy=%b)",
                     $time, what, sel, amp_rst, inj, pixel, measure, busy);
        end
    endtask

    task automatic expect_outputs(input logic [7:0] exp_sel, input logic exp_amp_rst,
                                  input logic exp_inj, input logic [2:0] exp_pixel,
                                  input logic exp_measure, input logic exp_busy,
                                  input string what);
        check(sel === exp_sel && amp_rst === exp_amp_rst && inj === exp_inj &&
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
            check((^{sel, amp_rst, inj, pixel, measure, busy}) !== 1'bx, "output X or Z");
            check($onehot(sel), "sel not one-hot");
            check(sel === (8'b1 << pixel), "sel does not match pixel");
        end
    end

    // IMAGING SELECT CHANGE
    task automatic check_select_change(input logic [2:0] new_addr, input string what);
        addr = new_addr;
        next_cycle();
        for (int clock = 0; clock < 8; clock++) begin
            expect_outputs(8'b1 << new_addr, 1'b1, 1'b0, new_addr, 1'b0, 1'b0,
                           $sformatf("%s, reset clock %0d", what, clock));
            next_cycle();
        end
        expect_outputs(8'b1 << new_addr, 1'b0, 1'b0, new_addr, 1'b0, 1'b0,
                       $sformatf("%s, reset released", what));
    endtask

    // RESET
    // rst_n falls 30 ns after a falling clock edge, away from both edges, and
    // rises on a falling edge.
    task automatic check_reset(input string what);
        #30 rst_n = 1'b0;
        #1;
        expect_outputs(8'b0000_0001, 1'b1, 1'b0, 3'd0, 1'b0, 1'b0, {what, ", asserted"});
        next_cycle();
        rst_n = 1'b1;
        for (int clock = 0; clock < 8; clock++) begin
            next_cycle();
            expect_outputs(8'b0000_0001, 1'b1, 1'b0, 3'd0, 1'b0, 1'b0,
                           $sformatf("%s, clock %0d after release", what, clock));
        end
        next_cycle();
        expect_outputs(8'b0000_0001, 1'b0, 1'b0, 3'd0, 1'b0, 1'b0, {what, ", amplifier released"});
    endtask

    // PIXEL AMPLITUDE
    // Called early in the slot after the window, while valid still holds the last reading.
    task automatic check_amplitude(input int p);
        check(amplitude_valid === 1'b1, $sformatf("pixel %0d amplitude not read", p));
        check(amplitude >= AMPLITUDE_MIN && amplitude <= AMPLITUDE_MAX,
              $sformatf("pixel %0d amplitude %.3f mV outside %.1f to %.1f mV",
                        p, amplitude * 1e3, AMPLITUDE_MIN * 1e3, AMPLITUDE_MAX * 1e3));
        $display("pixel %0d amplitude %.4f mV", p, amplitude * 1e3);
    endtask

    // WHOLE SCAN
    task automatic check_scan(input logic [2:0] imaging_addr);
        logic exp_inj;

        reading = 1'b1;
        scan = 1'b1;
        next_cycle();
        scan = 1'b0;

        for (int p = 0; p < 8; p++) begin
            for (int clock = 0; clock < 28; clock++) begin
                exp_inj = clock >= 12 && (clock - 12) % 4 < 2;
                expect_outputs(8'b1 << p, clock < 8, exp_inj, 3'(p), clock >= 16, 1'b1,
                               $sformatf("scan pixel %0d clock %0d", p, clock));
                if (p > 0 && clock == 1)
                    check_amplitude(p - 1);

                // request again in the middle of the scan
                if (p == 3 && clock == 5)
                    scan = 1'b1;
                if (p == 3 && clock == 9)
                    scan = 1'b0;

                next_cycle();
            end
        end

        for (int clock = 0; clock < 8; clock++) begin
            expect_outputs(8'b1 << imaging_addr, 1'b1, 1'b0, imaging_addr, 1'b0, 1'b0,
                           $sformatf("back to imaging, reset clock %0d", clock));
            if (clock == 1)
                check_amplitude(7);
            next_cycle();
        end
        reading = 1'b0;
        expect_outputs(8'b1 << imaging_addr, 1'b0, 1'b0, imaging_addr, 1'b0, 1'b0,
                       "back to imaging, reset released");
    endtask

    initial begin
        // RESET STATE
        $timeformat(-9, 1, "", 12);
        rst_n = 1'b0;
        #10;
        expect_outputs(8'b0000_0001, 1'b1, 1'b0, 3'd0, 1'b0, 1'b0, "in reset");
        repeat (3) next_cycle();
        expect_outputs(8'b0000_0001, 1'b1, 1'b0, 3'd0, 1'b0, 1'b0, "in reset, clocked");

        rst_n = 1'b1;
        for (int clock = 0; clock < 8; clock++) begin
            next_cycle();
            expect_outputs(8'b0000_0001, 1'b1, 1'b0, 3'd0, 1'b0, 1'b0,
                           $sformatf("after reset, clock %0d", clock));
        end
        next_cycle();
        expect_outputs(8'b0000_0001, 1'b0, 1'b0, 3'd0, 1'b0, 1'b0, "after reset, released");

        // IMAGING
        check_select_change(3'd5, "imaging 0 to 5");
        check_select_change(3'd2, "imaging 5 to 2");
        check_select_change(3'd7, "imaging 2 to 7");

        // Two changes three clocks apart restart the reset.
        addr = 3'd4;
        repeat (3) next_cycle();
        check_select_change(3'd1, "imaging 4 to 1 during reset");

        // TEST SCAN
        addr = 3'd6;
        repeat (10) next_cycle();
        check_scan(3'd6);

        addr = 3'd0;
        repeat (10) next_cycle();
        check_scan(3'd0);

        // RESET AT ANY STATE
        // Every clock of the first slot, the first two clocks of every later slot,
        // every clock of the return to imaging, then every clock of an imaging
        // reset. Together they reach every value of step, pixel, hold and busy.
        addr = 3'd0;
        repeat (10) next_cycle();
        for (int clocks = 0; clocks < 8 * 28 + 10; clocks++) begin
            if (clocks >= 28 && clocks % 28 > 1 && clocks < 8 * 28 - 1)
                continue;
            scan = 1'b1;
            next_cycle();
            scan = 1'b0;
            repeat (clocks) next_cycle();
            check_reset($sformatf("reset %0d clocks into a scan", clocks));
        end

        for (int clocks = 0; clocks < 10; clocks++) begin
            addr = 3'd4;
            repeat (clocks + 1) next_cycle();
            addr = 3'd0;
            check_reset($sformatf("reset %0d clocks after an address change", clocks));
        end

        $display("checks = %0d", passed + failed);
        $display("failures = %0d", failed);
        $finish;
    end

endmodule
