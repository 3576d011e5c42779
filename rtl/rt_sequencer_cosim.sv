// ngspice d_cosim wrapper of the sequencer, with one input and one output vector because vlnggen reorders ports.
`timescale 1ns / 1ps
module rt_sequencer_cosim (
    input  logic [12:0] inputs,   // {trim[8:0], cmp, pd, rst_n, clk}
    output logic [27:0] outputs   // {valid, count[14:0], int_reset, bs, order, swap, dir[5:0], strobe, ph}
);

    rt_sequencer sequencer (
        .clk       (inputs[0]),
        .rst_n     (inputs[1]),
        .pd        (inputs[2]),
        .cmp       (inputs[3]),
        .trim      (inputs[12:4]),
        .ph        (outputs[0]),
        .strobe    (outputs[1]),
        .dir       (outputs[7:2]),
        .swap      (outputs[8]),
        .order     (outputs[9]),
        .bs        (outputs[10]),
        .int_reset (outputs[11]),
        .count     (outputs[26:12]),
        .valid     (outputs[27])
    );

endmodule
