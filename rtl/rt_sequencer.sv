// Conversion sequencer of the ruddytherm temperature sensor: phases, element-matching rotation and sinc2 count.
`timescale 1ns / 1ps
module rt_sequencer #(
    parameter int WAKE_CYCLES = 1,       // integrator reset cycles after power-down release
    parameter int RESET_CYCLES = 1,      // integrator reset cycles between conversions
    parameter int CONVERSION_CYCLES = 240,
    parameter int ORDER = 2              // element-matching order: 0 specified, 1 permutation, 2 bitstream-controlled
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              pd,
    input  logic              cmp,
    input  logic signed [8:0] trim,
    output logic              ph,        // 1 in slots 0 and 1 (phi1); the comparator evaluates while it is high
    output logic        [5:0] dir,       // 1 steers a source to qa
    output logic              swap,
    output logic              order,
    output logic              bs,
    output logic              int_reset,
    output logic       [14:0] count,
    output logic              valid
);

    localparam int STATES = 12;
    localparam int ROTATIONS = CONVERSION_CYCLES / STATES;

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
            slot <= 2'd3;
            ph   <= 1'b0;
        end else begin
            slot <= next_slot;
            ph   <= (next_slot == 2'd0) || (next_slot == 2'd1);
        end

    // CYCLE CONTROL
    logic       converting;
    logic [2:0] cycles_left;
    logic [7:0] cycle;
    logic [3:0] step;          // cycle within its rotation
    logic [4:0] rotation;

    always_ff @(posedge clk or posedge asleep)
        if (asleep) begin
            converting  <= 1'b0;
            cycles_left <= 3'(WAKE_CYCLES);
            cycle       <= '0;
            step        <= '0;
            rotation    <= '0;
            int_reset   <= 1'b1;
        end else if (cycle_end) begin
            if (!converting) begin
                if (cycles_left == 0) begin
                    converting <= 1'b1;
                    cycle      <= '0;
                    step       <= '0;
                    rotation   <= '0;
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
                if (step == 4'(STATES - 1)) begin
                    step     <= '0;
                    rotation <= rotation + 5'd1;
                end else begin
                    step <= step + 4'd1;
                end
            end
        end

    // PERMUTATION ORDER
    // Rotations r and ROTATIONS - 1 - r share a permutation, which gives every state exactly W / 12. Each row is
    // one permutation in hexadecimal, first cycle of the rotation in the leftmost digit, and no two rows swap the
    // transistors in the same cycles.
    logic [3:0]  table_row;
    logic [47:0] permutation;
    logic [3:0]  permuted;

    assign table_row = 4'((rotation < 5'(ROTATIONS / 2)) ? rotation : 5'(ROTATIONS - 1) - rotation);

    always_comb
        case (table_row)
            4'd0:    permutation = 48'h6b18543702a9;
            4'd1:    permutation = 48'h4672b80a3159;
            4'd2:    permutation = 48'h85647a230b91;
            4'd3:    permutation = 48'ha589016b2743;
            4'd4:    permutation = 48'h84b3027659a1;
            4'd5:    permutation = 48'h3819ab075624;
            4'd6:    permutation = 48'h90257634ba81;
            4'd7:    permutation = 48'h921ba8305746;
            4'd8:    permutation = 48'h1b943a802567;
            4'd9:    permutation = 48'h20a843b16759;
            default: permutation = 48'h0123456789ab;
        endcase

    assign permuted = permutation[47 - 4 * step -: 4];

    // BITSTREAM-CONTROLLED ORDER
    // A cycle takes its state from the ΔVBE counter or the VBE counter, as the cmp that this edge registers as bs
    // selects, and that counter then advances. dir and swap therefore have the same setup path from the comparator
    // as bs.
    logic [3:0] dvbe_state;
    logic [3:0] vbe_state;

    always_ff @(posedge clk or posedge asleep)
        if (asleep) begin
            dvbe_state <= '0;
            vbe_state  <= '0;
        end else if (slot == 2'd0) begin
            if (!converting) begin
                dvbe_state <= '0;
                vbe_state  <= '0;
            end else if (cmp) begin
                vbe_state <= (vbe_state == 4'(STATES - 1)) ? 4'd0 : vbe_state + 4'd1;
            end else begin
                dvbe_state <= (dvbe_state == 4'(STATES - 1)) ? 4'd0 : dvbe_state + 4'd1;
            end
        end

    // STATE OF THE CYCLE
    logic [3:0] state;

    always_comb
        case (ORDER)
            1:       state = permuted;
            2:       state = cmp ? vbe_state : dvbe_state;
            default: state = step;
        endcase

    // SELECTS AND BITSTREAM
    // Every select moves on the rising edge that starts slot 1, together with bs: the comparator, strobed as phi1
    // began, has had a whole slot to decide, and the diode nodes have a whole slot to settle before phi1 ends.
    // Sharing the edge saves the analog side a burst of switching a cycle.
    logic [3:0] unit_source;
    logic       swapped;

    assign swapped     = (state >= 4'd6);
    assign unit_source = swapped ? state - 4'd6 : state;

    always_ff @(posedge clk or posedge asleep)
        if (asleep) begin
            bs    <= 1'b0;
            dir   <= 6'b000001;
            swap  <= 1'b0;
            order <= 1'b0;
        end else if (slot == 2'd0) begin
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
