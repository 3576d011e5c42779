// ngspice d_cosim wrapper of the sequencer, with one input and one output vector because vlnggen reorders ports.
`timescale 1ns / 1ps
module rt_sequencer_cosim (
    input  logic [12:0] inputs,   // {trim[8:0], cmp, pd, rst_n, clk}
    output logic [37:0] outputs   // {valid, count[14:0], then each line to the level shifters with its complement}
);

    logic       ph, swap, order, bs, int_reset;
    logic [5:0] dir;

    rt_sequencer sequencer (
        .clk       (inputs[0]),
        .rst_n     (inputs[1]),
        .pd        (inputs[2]),
        .cmp       (inputs[3]),
        .trim      (inputs[12:4]),
        .ph        (ph),
        .dir       (dir),
        .swap      (swap),
        .order     (order),
        .bs        (bs),
        .int_reset (int_reset),
        .count     (outputs[36:22]),
        .valid     (outputs[37])
    );

    // BOTH POLARITIES
    // Each level shifter takes a line and its complement, as a flip-flop's Q and QN give them.
    assign outputs[1:0]   = {~ph, ph};
    assign outputs[7:2]   = dir;
    assign outputs[13:8]  = ~dir;
    assign outputs[15:14] = {~swap, swap};
    assign outputs[17:16] = {~order, order};
    assign outputs[19:18] = {~bs, bs};
    assign outputs[21:20] = {~int_reset, int_reset};

endmodule
