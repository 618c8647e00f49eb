// Real-number model of the 4 by 8 array: four slice models on one bias and one set of column lines.
`timescale 1ns/1ps

module array_model (
    input  real        iref,     // bench reference current, A
    output real        row0,     // row buses, V
    output real        row1,
    output real        row2,
    output real        row3,
    input  logic [7:0] sel,
    input  logic       amp_rst,
    input  logic [3:0] inj,
    output real        out0,     // V
    output real        out1,
    output real        out2,
    output real        out3,
    input  real        vdd,
    input  real        vss
);

    // Seeds 1000 apart keep the rows' noise apart for every +seed below 1000.
    readout_model #(.SEED_OFFSET(0)) channel0 (
        .iref(iref), .row(row0), .sel(sel), .amp_rst(amp_rst), .inj(inj[0]),
        .out(out0), .vdd(vdd), .vss(vss)
    );

    readout_model #(.SEED_OFFSET(1000)) channel1 (
        .iref(iref), .row(row1), .sel(sel), .amp_rst(amp_rst), .inj(inj[1]),
        .out(out1), .vdd(vdd), .vss(vss)
    );

    readout_model #(.SEED_OFFSET(2000)) channel2 (
        .iref(iref), .row(row2), .sel(sel), .amp_rst(amp_rst), .inj(inj[2]),
        .out(out2), .vdd(vdd), .vss(vss)
    );

    readout_model #(.SEED_OFFSET(3000)) channel3 (
        .iref(iref), .row(row3), .sel(sel), .amp_rst(amp_rst), .inj(inj[3]),
        .out(out3), .vdd(vdd), .vss(vss)
    );

endmodule
