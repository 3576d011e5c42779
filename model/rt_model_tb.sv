// Conversions of the real-number modulator model around the conversion sequencer.
`timescale 1ns / 1ps
module rt_model_tb #(
    parameter int ORDER = 2              // 0 specified, 1 permutation, 2 bitstream-controlled
);

    localparam int HALF_PERIOD_NS = 1250;    // 400 kHz
    localparam int VALID_TIMEOUT = 4 * 250;  // clocks from one count to the next, wake-up included

    // PINS
    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              pd = 1'b1;
    logic signed [8:0] trim = '0;
    logic [14:0]       count;
    logic              valid;

    // SEQUENCER TO ANALOG
    logic       ph, swap, order, bs, int_reset, cmp;
    logic [5:0] dir;
    int         temperature_index = 0;

    rt_sequencer #(.ORDER(ORDER)) sequencer (
        .clk(clk), .rst_n(rst_n), .pd(pd), .cmp(cmp), .trim(trim),
        .ph(ph), .dir(dir), .swap(swap), .order(order), .bs(bs), .int_reset(int_reset),
        .count(count), .valid(valid)
    );

    rt_modulator_model modulator (
        .ph(ph), .dir(dir), .swap(swap), .order(order), .bs(bs), .int_reset(int_reset),
        .temperature_index(temperature_index), .cmp(cmp)
    );

    always #(HALF_PERIOD_NS) clk = ~clk;

    // Each call returns at the first falling edge after valid rises, where count has settled.
    task automatic next_count(output logic [14:0] value);
        int clocks;
        clocks = 0;
        do begin
            @(negedge clk);
            clocks++;
            if (clocks > VALID_TIMEOUT)
                $fatal(1, "no valid pulse within %0d clocks", VALID_TIMEOUT);
        end while (valid !== 1'b1);
        value = count;
    endtask

    // SCHEDULE
    string       params_path, schedule_path;
    int          seed;
    int          fd, fields, line;
    int          index, code, conversions;
    logic [14:0] value;

    task automatic next_line(output int found);
        found = $fscanf(fd, "%d %d %d", index, code, conversions);
        line++;
        if (found == 3 && $isunknown({index, code, conversions}))
            $fatal(1, "%s:%0d: a number that is not a decimal integer", schedule_path, line);
        if (found == 3 && (code < -256 || code > 255 || conversions < 1))
            $fatal(1, "%s:%0d: trim %0d or %0d conversions out of range", schedule_path, line, code, conversions);
        // Icarus returns 0 rather than -1 when only the last newline is left.
        if (found != 3 && !(found <= 0 && $feof(fd)))
            $fatal(1, "%s:%0d: a line that is not 'temperature_index trim conversions'", schedule_path, line);
    endtask

    initial begin
        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "+params=FILE is missing");
        if (!$value$plusargs("schedule=%s", schedule_path))
            $fatal(1, "+schedule=FILE is missing");
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "+seed=N is missing");
        modulator.load(params_path, seed);
        modulator.trace = $test$plusargs("trace");

        fd = $fopen(schedule_path, "r");
        if (fd == 0)
            $fatal(1, "%s: no schedule", schedule_path);
        line = 0;
        next_line(fields);
        if (fields != 3)
            $fatal(1, "%s: the schedule is empty", schedule_path);

        // POWER-UP
        // rst_n and pd are released 2 us and 5 us into the run, as in the whole-circuit benches.
        temperature_index = index;
        trim = 9'(code);
        #2000 rst_n = 1'b1;
        #3000 pd = 1'b0;

        // CONVERSIONS
        // A new line takes effect after the last count of the previous one, within its last cycle, so its trim is
        // on the pins before the next conversion ends and its temperature before the next one starts.
        while (fields == 3) begin
            repeat (conversions) begin
                next_count(value);
                $display("count %0d %0d %0d", temperature_index, trim, value);
            end
            next_line(fields);
            if (fields == 3) begin
                temperature_index = index;
                trim = 9'(code);
            end
        end
        $fclose(fd);
        $finish;
    end

endmodule
