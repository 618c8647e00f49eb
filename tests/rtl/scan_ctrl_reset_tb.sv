// Power-up reset test of the scan controller, counting unknown outputs.
`timescale 1ns/1ps

module scan_ctrl_reset_tb;

    localparam int OUTPUTS = 17;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       scan = 1'bx;
    logic [2:0] addr = 3'bxxx;
    logic [7:0] sel;
    logic       amp_rst, inj, measure, busy;
    logic [2:0] pixel;

    logic [OUTPUTS-1:0] outputs;
    logic [OUTPUTS-1:0] ever_unknown = '0;
    int samples = 0;
    bit in_reset = 1'b0;

    scan_ctrl dut (
        .clk(clk), .rst_n(rst_n), .scan(scan), .addr(addr),
        .sel(sel), .amp_rst(amp_rst), .inj(inj), .pixel(pixel),
        .measure(measure), .busy(busy)
    );

    always #125 clk = ~clk;  // 4 MHz

    assign outputs = {sel, amp_rst, inj, pixel, measure, busy};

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

        // RELEASE AND A WHOLE SCAN
        scan = 1'b0;
        addr = 3'd2;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (20) @(negedge clk);
        scan = 1'b1;
        @(negedge clk);
        scan = 1'b0;
        repeat (8 * 28 + 20) @(negedge clk);

        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", $countones(ever_unknown));
        $finish;
    end

endmodule
