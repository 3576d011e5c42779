// Element-matching state decode of the real-number modulator model.
`timescale 1ns / 1ps
module model_decode_tb #(
    parameter int FAULT = 0     // 1 two sources on qa, 2 state 6 without the swap, 3 a state that moves in phi2
);

    logic       ph = 1'b1, swap = 1'b0, order = 1'b0, bs = 1'b0, int_reset = 1'b0;
    logic [5:0] dir = 6'b000001;
    logic       cmp;
    string      params_path;

    rt_modulator_model modulator (
        .ph(ph), .dir(dir), .swap(swap), .order(order), .bs(bs), .int_reset(int_reset),
        .temperature_index(0), .cmp(cmp)
    );

    task automatic cycle(input logic [5:0] steer, input logic swapped);
        dir = steer;
        swap = swapped;
        #100 ph = 1'b0;
        #100 ph = 1'b1;
        #100;
    endtask

    initial begin
        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "+params=FILE is missing");
        modulator.load(params_path, 1);

        // EVERY STATE AS THE SEQUENCER DRIVES IT
        for (int k = 0; k < 12; k++) begin
            if (k < 6)
                cycle(6'b000001 << k, 1'b0);
            else
                cycle(~(6'b000001 << (k - 6)), 1'b1);
            if (modulator.state != k)
                $fatal(1, "state %0d decoded as %0d", k, modulator.state);
        end

        // FAULTS
        case (FAULT)
            1: cycle(6'b000011, 1'b0);
            2: cycle(6'b111110, 1'b0);
            3: begin
                dir = 6'b000100;
                swap = 1'b0;
                #100 ph = 1'b0;
                #100 dir = 6'b001000;
                #100 ph = 1'b1;
                #100;
            end
            default: ;
        endcase
        $display("decoded 12 states");
        $finish;
    end

endmodule
