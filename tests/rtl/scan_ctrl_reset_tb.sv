// Reset and sequence test of the scan controller alone, counting unknown outputs.
`timescale 1ns/1ps

module scan_ctrl_reset_tb;

    localparam int OUTPUTS          = 19;
    localparam int START_CLOCKS     = 128;
    localparam int SLOT_CLOCKS      = 28;
    localparam int LONG_SLOT_CLOCKS = 272;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       scan = 1'bx;
    logic       long_read = 1'bx;
    logic [3:0] inj_rows = 4'bxxxx;
    logic [2:0] addr = 3'bxxx;
    logic [7:0] sel;
    logic       amp_rst, start, measure, busy;
    logic [3:0] inj;
    logic [2:0] pixel;

    logic [OUTPUTS-1:0] outputs;
    logic [OUTPUTS-1:0] ever_unknown = '0;
    int samples = 0;
    bit in_reset = 1'b0;

    int passed = 0;
    int failed = 0;

    scan_ctrl dut (
        .clk(clk), .rst_n(rst_n), .scan(scan), .long_read(long_read), .inj_rows(inj_rows),
        .addr(addr), .sel(sel), .amp_rst(amp_rst), .inj(inj), .start(start), .pixel(pixel),
        .measure(measure), .busy(busy)
    );

    always #125 clk = ~clk;  // 4 MHz

    assign outputs = {sel, amp_rst, inj, start, pixel, measure, busy};

    // UNKNOWN OUTPUT BITS
    task automatic sample(input string where);
        samples++;
        for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) begin
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
                if (!ever_unknown[bit_index])
                    $display("unknown output bit %0d (%b) at %0t, %s", bit_index, outputs, $time, where);
                ever_unknown[bit_index] = 1'b1;
            end
        end
    endtask

    // Sampled on every falling clock edge once reset has been asserted.
    always @(negedge clk)
        if (in_reset)
            sample("clock");

    // CHECK HELPERS
    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t: %s (sel=%b amp_rst=%b inj=%b start=%b pixel=%0d measure=%b busy=%b)",
                     $time, what, sel, amp_rst, inj, start, pixel, measure, busy);
        end
    endtask

    task automatic expect_outputs(input logic [7:0] exp_sel, input logic exp_amp_rst,
                                  input logic [3:0] exp_inj, input logic exp_start,
                                  input logic [2:0] exp_pixel, input logic exp_measure,
                                  input logic exp_busy, input string what);
        check(outputs === {exp_sel, exp_amp_rst, exp_inj, exp_start, exp_pixel, exp_measure, exp_busy}, what);
    endtask

    task automatic next_cycle();
        @(negedge clk);
    endtask

    task automatic request_scan(input logic [3:0] mask, input bit long);
        inj_rows  = mask;
        long_read = long;
        scan      = 1'b1;
        next_cycle();
        scan      = 1'b0;
    endtask

    // RESET
    // rst_n falls 30 ns after a falling clock edge and rises on a falling edge.
    // Outputs must hold the row on pixel 0 with the amplifier in reset over
    // the whole start, then keep the reset for eight clocks more.
    task automatic pulse_reset();
        #30 rst_n = 1'b0;
        next_cycle();
        rst_n = 1'b1;
    endtask

    task automatic check_reset(input string what);
        #30 rst_n = 1'b0;
        #1;
        expect_outputs(8'b0000_0001, 1'b1, 4'b0000, 1'b1, 3'd0, 1'b0, 1'b0, {what, ", asserted"});
        next_cycle();
        rst_n = 1'b1;
        for (int clock = 0; clock < START_CLOCKS; clock++) begin
            expect_outputs(8'b0000_0001, 1'b1, 4'b0000, 1'b1, 3'd0, 1'b0, 1'b0,
                           $sformatf("%s, start clock %0d", what, clock));
            next_cycle();
        end
        for (int clock = 0; clock < 8; clock++) begin
            expect_outputs(8'b0000_0001, 1'b1, 4'b0000, 1'b0, 3'd0, 1'b0, 1'b0,
                           $sformatf("%s, reset clock %0d after start", what, clock));
            next_cycle();
        end
        expect_outputs(8'b0000_0001, 1'b0, 4'b0000, 1'b0, 3'd0, 1'b0, 1'b0, {what, ", amplifier released"});
    endtask

    // WHOLE SCAN, OUTPUTS ONLY
    task automatic check_scan(input logic [3:0] mask, input bit long);
        logic [3:0] exp_inj;
        int slot_clocks;

        slot_clocks = long ? LONG_SLOT_CLOCKS : SLOT_CLOCKS;
        request_scan(mask, long);
        inj_rows  = ~mask;
        long_read = !long;
        for (int p = 0; p < 8; p++) begin
            for (int clock = 0; clock < slot_clocks; clock++) begin
                exp_inj = (clock >= 12 && (clock - 12) % 4 < 2) ? mask : 4'b0000;
                expect_outputs(8'b1 << p, clock < 8, exp_inj, 1'b0, 3'(p), clock >= 16, 1'b1,
                               $sformatf("scan %b%s pixel %0d clock %0d", mask, long ? " long" : "", p, clock));
                next_cycle();
            end
        end
        for (int clock = 0; clock < 8; clock++) begin
            expect_outputs(8'b1 << addr, 1'b1, 4'b0000, 1'b0, addr, 1'b0, 1'b0,
                           $sformatf("scan %b, back to imaging, reset clock %0d", mask, clock));
            next_cycle();
        end
        expect_outputs(8'b1 << addr, 1'b0, 4'b0000, 1'b0, addr, 1'b0, 1'b0,
                       $sformatf("scan %b, back to imaging, reset released", mask));
    endtask

    // RESET IN A SCAN
    // Every clock of the first slot, the first two clocks of every later slot
    // and every clock of the return to imaging reach every value of the slot
    // counter, pixel, hold and busy.
    task automatic reset_through_scan(input bit long);
        int slot_clocks;

        slot_clocks = long ? LONG_SLOT_CLOCKS : SLOT_CLOCKS;
        for (int clocks = 0; clocks < 8 * slot_clocks + 10; clocks++) begin
            if (clocks >= slot_clocks && clocks % slot_clocks > 1 && clocks < 8 * slot_clocks - 1)
                continue;
            request_scan(4'b1111, long);
            repeat (clocks) next_cycle();
            check_reset($sformatf("reset %0d clocks into a %s scan", clocks, long ? "long" : "short"));
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 12);

        // POWER-UP
        // The registers start unknown and the tester drives nothing but the clock.
        repeat (3) @(negedge clk);

        // RESET WITH INPUTS UNKNOWN
        #40 rst_n = 1'b0;
        in_reset = 1'b1;
        #1 sample("reset asserted");
        repeat (4) @(negedge clk);

        // RELEASE, START AND A WHOLE SCAN
        scan = 1'b0;
        addr = 3'd2;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (START_CLOCKS + 20) @(negedge clk);
        inj_rows = 4'b1111;
        long_read = 1'b0;
        scan = 1'b1;
        @(negedge clk);
        scan = 1'b0;
        repeat (8 * SLOT_CLOCKS + 20) @(negedge clk);

        // EVERY INJECTOR MASK
        addr = 3'd0;
        repeat (10) next_cycle();
        for (int mask = 0; mask < 16; mask++) begin
            check_scan(4'(mask), 1'b0);
            repeat (3) next_cycle();
        end
        check_scan(4'b1010, 1'b1);

        // RESET AT ANY STATE
        // Every clock of the start counter, then every state of a short and of
        // a long scan, then every clock of an imaging reset.
        check_reset("reset in imaging");
        for (int clocks = 0; clocks <= START_CLOCKS; clocks++) begin
            pulse_reset();
            repeat (clocks) next_cycle();
            check_reset($sformatf("reset %0d clocks into start", clocks));
        end

        reset_through_scan(1'b0);
        reset_through_scan(1'b1);

        for (int clocks = 0; clocks < 10; clocks++) begin
            addr = 3'd4;
            repeat (clocks + 1) next_cycle();
            addr = 3'd0;
            check_reset($sformatf("reset %0d clocks after an address change", clocks));
        end

        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", $countones(ever_unknown));
        $display("checks = %0d", passed + failed);
        $display("failures = %0d", failed);
        $finish;
    end

endmodule
