// Test-scan controller for the readout, from the slice to the four-row array.
`timescale 1ns/1ps

module scan_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       scan,
    input  logic       long_read,
    input  logic [3:0] inj_rows,
    input  logic [2:0] addr,
    output logic [7:0] sel,
    output logic       amp_rst,
    output logic [3:0] inj,
    output logic       start,
    output logic [2:0] pixel,
    output logic       measure,
    output logic       busy
);

    // SLOT TIMING IN CLOCKS
    localparam int RESET_CLOCKS       = 8;
    localparam int WAIT_CLOCKS        = 4;
    localparam int INJ_CLOCKS         = 16;
    localparam int LONG_INJ_CLOCKS    = 4 + 64 * 4;  // 64 measured periods
    localparam int INJ_START          = RESET_CLOCKS + WAIT_CLOCKS;
    localparam int MEASURE_START      = INJ_START + 4;  // after one injector period
    localparam int SLOT_CLOCKS        = INJ_START + INJ_CLOCKS;
    localparam int LONG_SLOT_CLOCKS   = INJ_START + LONG_INJ_CLOCKS;

    // BIAS FAST START
    localparam int START_CLOCKS       = 128;  // 32 us at 4 MHz

    logic [3:0] hold;        // reset clocks left after this one
    logic [8:0] step;        // clock within the scan slot
    logic [6:0] start_left;  // start clocks left after this one
    logic [3:0] mask;        // inj_rows taken at the scan request
    logic       long_slot;   // long_read taken at the scan request

    // NEXT SLOT STATE
    logic       slot_end;
    logic [8:0] step_next;

    assign slot_end  = long_slot ? (step == LONG_SLOT_CLOCKS - 1) : (step == SLOT_CLOCKS - 1);
    assign step_next = slot_end ? 9'd0 : step + 9'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start      <= 1'b1;
            start_left <= 7'(START_CLOCKS - 1);
            sel        <= 8'b0000_0001;
            pixel      <= 3'd0;
            amp_rst    <= 1'b1;
            // The edge on which start falls counts like a select change.
            hold       <= 4'(RESET_CLOCKS - 1);
            inj        <= 4'b0000;
            measure    <= 1'b0;
            busy       <= 1'b0;
            step       <= 9'd0;
            mask       <= 4'b0000;
            long_slot  <= 1'b0;
        end else if (start) begin
            // Pixel 0 stays selected and a scan request is dropped while the
            // bias lines charge.
            if (start_left == 7'd0)
                start <= 1'b0;
            else
                start_left <= start_left - 7'd1;
        end else if (!busy && scan) begin
            // start of scan
            busy      <= 1'b1;
            pixel     <= 3'd0;
            sel       <= 8'b0000_0001;
            amp_rst   <= 1'b1;
            step      <= 9'd0;
            mask      <= inj_rows;
            long_slot <= long_read;
        end else if (busy) begin
            step    <= step_next;
            amp_rst <= step_next < RESET_CLOCKS;
            // INJ_START is a multiple of four, so bit 1 gives the clk/4 phase.
            inj     <= (step_next >= INJ_START && !step_next[1]) ? mask : 4'b0000;
            measure <= step_next >= MEASURE_START;

            if (slot_end && pixel == 3'd7) begin
                // Return to imaging with a full reset, also when addr is 7,
                // because the injector has just left a signal on the amplifier.
                busy    <= 1'b0;
                pixel   <= addr;
                sel     <= 8'b1 << addr;
                amp_rst <= 1'b1;
                hold    <= 4'(RESET_CLOCKS - 1);
            end else if (slot_end) begin
                pixel   <= pixel + 3'd1;
                sel     <= sel << 1;
            end
        end else if (addr != pixel) begin
            // imaging, new address
            pixel   <= addr;
            sel     <= 8'b1 << addr;
            amp_rst <= 1'b1;
            hold    <= 4'(RESET_CLOCKS - 1);
        end else if (hold != 4'd0) begin
            hold    <= hold - 4'd1;
        end else begin
            amp_rst <= 1'b0;
        end
    end

endmodule
