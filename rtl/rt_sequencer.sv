// Conversion sequencer of the ruddytherm temperature sensor: phases, element-matching rotation and sinc2 count.
`timescale 1ns / 1ps
module rt_sequencer #(
    parameter int WAKE_CYCLES = 2,       // integrator reset cycles after power-down release
    parameter int RESET_CYCLES = 1,      // integrator reset cycles between conversions
    parameter int CONVERSION_CYCLES = 240
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              pd,
    input  logic              cmp,
    input  logic signed [8:0] trim,
    output logic              ph,        // 1 in slots 0 and 1 (phi1)
    output logic              strobe,    // comparator evaluate, slot 1
    output logic        [5:0] dir,       // 1 steers a source to qa
    output logic              swap,
    output logic              order,
    output logic              bs,
    output logic              int_reset,
    output logic       [14:0] count,
    output logic              valid
);

    localparam int STATES = 12;

    // POWER-DOWN SYNCHRONISER
    // pd or rst_n presets both stages at once, so every power-down, even one that no clock edge saw, ends in a
    // wake-up and a new conversion.
    logic       sleep_request;
    logic [1:0] sleep_sync;
    logic       asleep;

    assign sleep_request = pd | ~rst_n;

    always_ff @(posedge clk or posedge sleep_request)
        if (sleep_request) sleep_sync <= 2'b11;
        else               sleep_sync <= {sleep_sync[0], 1'b0};

    assign asleep = sleep_sync[1];

    // SLOT COUNTER AND PHASES
    logic [1:0] slot;
    logic [1:0] next_slot;
    logic       cycle_end;

    assign next_slot = slot + 2'd1;
    assign cycle_end = (slot == 2'd3);

    always_ff @(posedge clk or posedge asleep)
        if (asleep) begin
            slot   <= 2'd3;
            ph     <= 1'b0;
            strobe <= 1'b0;
        end else begin
            slot   <= next_slot;
            ph     <= (next_slot == 2'd0) || (next_slot == 2'd1);
            strobe <= (next_slot == 2'd1);
        end

    // CYCLE CONTROL
    logic       converting;
    logic [2:0] cycles_left;
    logic [7:0] cycle;
    logic [3:0] state;

    always_ff @(posedge clk or posedge asleep)
        if (asleep) begin
            converting  <= 1'b0;
            cycles_left <= 3'(WAKE_CYCLES);
            cycle       <= '0;
            state       <= '0;
            int_reset   <= 1'b1;
        end else if (cycle_end) begin
            if (!converting) begin
                if (cycles_left == 0) begin
                    converting <= 1'b1;
                    cycle      <= '0;
                    state      <= '0;
                    int_reset  <= 1'b0;
                end else begin
                    cycles_left <= cycles_left - 3'd1;
                end
            end else if (cycle == 8'(CONVERSION_CYCLES - 1)) begin
                converting  <= 1'b0;
                cycles_left <= 3'(RESET_CYCLES - 1);
                int_reset   <= 1'b1;
            end else begin
                cycle <= cycle + 8'd1;
                state <= (state == 4'(STATES - 1)) ? 4'd0 : state + 4'd1;
            end
        end

    // SELECTS AND BITSTREAM
    // Every select moves on the falling edge in the middle of slot 1: the comparator has had half a slot to decide,
    // and the diode nodes have a full slot to settle before phi1 ends.
    logic [3:0] unit_source;
    logic       swapped;

    assign swapped     = (state >= 4'd6);
    assign unit_source = swapped ? state - 4'd6 : state;

    always_ff @(negedge clk or posedge asleep)
        if (asleep) begin
            bs    <= 1'b0;
            dir   <= 6'b000001;
            swap  <= 1'b0;
            order <= 1'b0;
        end else if (slot == 2'd1) begin
            bs    <= converting & cmp;
            dir   <= converting ? ((6'b000001 << unit_source) ^ {6{swapped}}) : 6'b000001;
            swap  <= converting & swapped;
            order <= converting & cycle[0];
        end

    // SINC2 COUNT
    logic [7:0]  weight;
    logic [13:0] sum;
    logic [13:0] next_sum;
    logic signed [15:0] trimmed;

    assign weight   = (cycle < 8'(CONVERSION_CYCLES / 2)) ? cycle + 8'd1 : 8'(CONVERSION_CYCLES) - cycle;
    assign next_sum = ((cycle == 8'd0) ? 14'd0 : sum) + (bs ? 14'(weight) : 14'd0);
    assign trimmed  = $signed({2'b00, next_sum}) + 16'(trim);

    always_ff @(posedge clk or posedge asleep)
        if (asleep) begin
            sum   <= '0;
            valid <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (converting && slot == 2'd1) begin
                sum <= next_sum;
                if (cycle == 8'(CONVERSION_CYCLES - 1))
                    valid <= 1'b1;
            end
        end

    // The count of the last conversion outlives a power-down, so only rst_n clears it.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            count <= '0;
        else if (converting && slot == 2'd1 && cycle == 8'(CONVERSION_CYCLES - 1))
            count <= trimmed < 0 ? 15'd0 : 15'(trimmed);

endmodule
