// Real-number model of the ruddytherm modulator: front end, both integrators and the comparator.
`timescale 1ns / 1ps
module rt_modulator_model #(
    parameter int MAX_TEMPERATURES = 64
) (
    input  logic       ph,
    input  logic [5:0] dir,
    input  logic       swap,
    input  logic       order,
    input  logic       bs,
    input  logic       int_reset,
    input  int         temperature_index,
    output logic       cmp
);

    localparam int STATES = 12;

    // CAPACITOR RATIOS, IN UNITS OF CF = 8 CU
    localparam real DVBE_UNITS = 24.0 / 8.0;   // both halves of integrator 1, differential
    localparam real VBE_UNITS = 2.0 / 8.0;
    localparam real LOAD1 = 13.0 / 8.0;        // sampling units on each summing node of integrator 1
    localparam real INPUT2 = 4.0 / 8.0;
    localparam real FEEDBACK2 = 1.0 / 8.0;     // two half units, one a side
    // Both half units of a side reach the summing node in phi2, whichever way the bitstream moves them.
    localparam real LOAD2 = 5.0 / 8.0;

    // PARAMETERS
    real dvbe_gain, vbe_gain;
    real gain1, offset1, gain2, offset2;
    real comparator_offset;
    real vcm;
    real cycle_noise;
    int  temperatures;
    real vbe_table[MAX_TEMPERATURES][STATES];
    real dvbe_table[MAX_TEMPERATURES][STATES];
    int  noise_seed;
    bit  trace = 1'b0;      // print the integrator outputs at the end of each phi1

    // STATE
    real y1, y2;
    real y1_sampled;
    real noise;
    int  state;             // element-matching state of this cycle's phi2

    initial begin
        y1 = 0.0;
        y2 = 0.0;
        cmp = 1'b0;
        state = 0;
    end

    // PARAMETER FILE
    task automatic expect_word(input int fd, input string path, input string word);
        string found;
        found = "";
        if ($fscanf(fd, "%s", found) != 1 || found != word)
            $fatal(1, "%s: expected '%s', found '%s'", path, word, found);
    endtask

    task automatic read_number(input int fd, input string path, input string name, output real value);
        if ($fscanf(fd, "%g", value) != 1)
            $fatal(1, "%s: '%s' is not followed by a number", path, name);
        if (value != value || value > 1.0e300 || value < -1.0e300)
            $fatal(1, "%s: '%s' is not finite", path, name);
    endtask

    task automatic read_field(input int fd, input string path, input string name, output real value);
        expect_word(fd, path, name);
        read_number(fd, path, name, value);
    endtask

    task automatic read_label(input int fd, input string path, input string name, input int index);
        int found;
        expect_word(fd, path, name);
        if ($fscanf(fd, "%d", found) != 1 || found != index)
            $fatal(1, "%s: %s row %0d is missing or out of order", path, name, index);
    endtask

    task automatic load(input string path, input int seed);
        int fd;
        real value;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "%s: no parameter file", path);
        expect_word(fd, path, "rt_modulator_model");
        read_field(fd, path, "dvbe_gain", dvbe_gain);
        read_field(fd, path, "vbe_gain", vbe_gain);
        read_field(fd, path, "ota1_gain", gain1);
        read_field(fd, path, "ota1_offset", offset1);
        read_field(fd, path, "ota2_gain", gain2);
        read_field(fd, path, "ota2_offset", offset2);
        read_field(fd, path, "comparator_offset", comparator_offset);
        read_field(fd, path, "vcm", vcm);
        read_field(fd, path, "cycle_noise", cycle_noise);
        expect_word(fd, path, "temperatures");
        if ($fscanf(fd, "%d", temperatures) != 1 || temperatures < 1 || temperatures > MAX_TEMPERATURES)
            $fatal(1, "%s: the number of temperatures is missing or outside 1 to %0d", path, MAX_TEMPERATURES);
        if (gain1 <= 1.0 || gain2 <= 1.0 || vcm <= 0.0 || cycle_noise < 0.0)
            $fatal(1, "%s: OTA gains must exceed 1, vcm must be positive and the noise not negative", path);
        // Icarus 13 crashes when a task's output goes straight to an element of a two-dimensional array, so each
        // value passes through a plain variable.
        for (int index = 0; index < temperatures; index++) begin
            read_label(fd, path, "vbe", index);
            for (int k = 0; k < STATES; k++) begin
                read_number(fd, path, "vbe", value);
                vbe_table[index][k] = value;
            end
            read_label(fd, path, "dvbe", index);
            for (int k = 0; k < STATES; k++) begin
                read_number(fd, path, "dvbe", value);
                dvbe_table[index][k] = value;
            end
        end
        expect_word(fd, path, "end");
        $fclose(fd);
        noise_seed = seed;
    endtask

    // STATE DECODE
    // State k below 6 steers source k alone to qa. From state 6 on, every source but k - 6 goes to qa and the
    // transistors swap.
    function automatic int decode(input logic [5:0] steer, input logic swapped);
        logic [5:0] unit;
        unit = swapped ? ~steer : steer;
        for (int k = 0; k < 6; k++)
            if (unit === 6'(1 << k))
                return swapped ? k + 6 : k;
        return -1;
    endfunction

    function automatic real chop(input logic sampling_order);
        return (sampling_order === 1'b1) ? -1.0 : 1.0;
    endfunction

    // COMPARATOR
    // The comparator is strobed as phi1 begins. bs = 1 lowers both y1 and y2, so cmp is 1 while y2 is above the
    // threshold. A tie, which only the first cycle after a reset with no offsets can give, resolves to 1 as the
    // transistors did at tt.
    always @(posedge ph)
        cmp <= (y2 + comparator_offset >= 0.0);

    // RESET
    // The reset switches close each OTA around its own offset, so the outputs settle at the offsets, not at zero.
    always @(posedge int_reset) begin
        y1 = chop(order) * offset1;
        y2 = offset2;
    end

    // CHOPPER
    // The charge on Cf1 holds while the chopper turns the OTA round in phi1, so y1 moves by the change of the
    // offset at the summing nodes, which integrator 2 then samples.
    always @(order)
        if (int_reset === 1'b0)
            y1 = y1 + (chop(order) - chop(!order)) * offset1;

    // PHI2
    always @(negedge ph) begin
        if (trace)
            $display("trace %0d %.9f %.9f %b %b %b %b %b %b", $time, y1, y2, cmp, bs, dir, swap, order, int_reset);
        state = decode(dir, swap);
        if (state < 0)
            $fatal(1, "dir %b with swap %b is no element-matching state", dir, swap);
        if (temperature_index < 0 || temperature_index >= temperatures)
            $fatal(1, "temperature index %0d outside the %0d rows of the tables", temperature_index, temperatures);

        if (int_reset !== 1'b0) begin
            y1 = chop(order) * offset1;
            y2 = offset2;
        end else begin
            y1_sampled = y1;
            noise = cycle_noise * real'($dist_normal(noise_seed, 0, 1000000)) / 1.0e6;

            y1 = y1 * (1.0 - LOAD1 / gain1)
                 + (bs ? -VBE_UNITS * vbe_gain * vbe_table[temperature_index][state]
                       : DVBE_UNITS * dvbe_gain * dvbe_table[temperature_index][state])
                 + chop(order) * LOAD1 * offset1
                 + noise;

            y2 = y2 * (1.0 - LOAD2 / gain2)
                 + (1.0 - (1.0 + LOAD2) / gain2) * (INPUT2 * y1_sampled + (bs ? -FEEDBACK2 : FEEDBACK2) * vcm)
                 + LOAD2 * offset2;
        end
    end

    // The state must hold from the end of phi1 to the end of phi2, where the second sample is taken.
    always @(posedge ph)
        if (int_reset === 1'b0 && decode(dir, swap) != state)
            $fatal(1, "the element-matching state moved from %0d during phi2", state);

endmodule
