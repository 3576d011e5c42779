// ngspice d_cosim wrapper of the sequencer, with one input vector and two output vectors of at most 32 bits.
`timescale 1ns / 1ps
module rt_sequencer_cosim (
    input  logic [12:0] inputs,   // {trim[8:0], cmp, pd, rst_n, clk}
    output logic [21:0] lines,    // each line to the level shifters with its complement
    output logic [15:0] result    // {valid, count[14:0]}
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
        .count     (result[14:0]),
        .valid     (result[15])
    );

    // BOTH POLARITIES
    // Each level shifter takes a line and its complement, as a flip-flop's Q and QN give them.
    assign lines[1:0]   = {~ph, ph};
    assign lines[7:2]   = dir;
    assign lines[13:8]  = ~dir;
    assign lines[15:14] = {~swap, swap};
    assign lines[17:16] = {~order, order};
    assign lines[19:18] = {~bs, bs};
    assign lines[21:20] = {~int_reset, int_reset};

endmodule
