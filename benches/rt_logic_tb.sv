// Self-checking testbench of the conversion sequencer around the real-number modulator model.
`timescale 1ns / 1ps
module rt_logic_tb #(
    parameter int ORDER = 2              // element-matching order of the sequencer under test
);

    localparam int HALF_PERIOD_NS = 1250;    // 400 kHz
    localparam int STATES = 12;
    localparam int CYCLES = 240;             // modulator cycles of a conversion
    localparam int WAKE_CYCLES = 1;          // held cycles after a release
    localparam int RESET_CYCLES = 1;         // held cycles between conversions
    localparam int W = 14520;                // sum of the sinc2 weights
    localparam int STATE_WEIGHT = W / STATES;
    localparam int LARGEST_WEIGHT = CYCLES / 2;
    localparam int COUNT_MAX = 2 ** 15 - 1;
    // Rising clock edges from a release to the one that raises valid, and from one valid to the next.
    localparam int FIRST_VALID_EDGES = 2 + 1 + 4 * WAKE_CYCLES + 4 * (CYCLES - 1) + 2;
    localparam int VALID_PERIOD_EDGES = 4 * (CYCLES + RESET_CYCLES);
    localparam int RELEASE_EDGES = 2 + 1 + 4 * WAKE_CYCLES;
    localparam int TIMEOUT_EDGES = 2 * FIRST_VALID_EDGES;
    // Release phases after a rising clock edge, and the plan's wake-up to the end of the first integrating cycle:
    // up to three clocks in the synchroniser, the held cycles, then that cycle.
    localparam int RELEASE_STEPS = 50;
    localparam int RELEASE_STEP_NS = 50;
    localparam int RELEASE_FIRST_NS = 25;
    localparam int WAKEUP_LIMIT_NS = 2 * HALF_PERIOD_NS * (3 + 4 * WAKE_CYCLES + 4);

    // PINS
    // The pins leave their unknown state 1 ns into the run, as the supply comes up, so that the asynchronous
    // preset and clear see an edge.
    logic              clk = 1'b0;
    logic              rst_n = 1'bx;
    logic              pd = 1'bx;
    logic signed [8:0] trim = '0;
    logic              ph, swap, order, bs, int_reset, valid;
    logic        [5:0] dir;
    logic       [14:0] count;

    // COMPARATOR SOURCE
    // The bench either passes the model's decision on or forces a bitstream of its own.
    logic model_cmp;
    logic forced_cmp = 1'b0;
    bit   forcing = 1'b0;
    logic cmp;
    int   temperature_index = 1;

    assign cmp = forcing ? forced_cmp : model_cmp;

    rt_sequencer #(.ORDER(ORDER)) sequencer (
        .clk(clk), .rst_n(rst_n), .pd(pd), .cmp(cmp), .trim(trim),
        .ph(ph), .dir(dir), .swap(swap), .order(order), .bs(bs), .int_reset(int_reset),
        .count(count), .valid(valid)
    );

    rt_modulator_model modulator (
        .ph(ph), .dir(dir), .swap(swap), .order(order), .bs(bs), .int_reset(int_reset),
        .temperature_index(temperature_index), .cmp(model_cmp)
    );

    // CLOCK
    // A stopped clock always rests low.
    bit clock_running = 1'b1;

    initial forever begin
        #(HALF_PERIOD_NS);
        if (clock_running || clk)
            clk = ~clk;
    end

    // FAILURES
    int failures = 0;
    string case_name = "power-up";

    task automatic fail(input string what);
        failures++;
        $display("failure: %s at %0.3f us in case %s", what, $realtime / 1000.0, case_name);
    endtask

    function automatic int weight(input int cycle);
        return (cycle < CYCLES / 2) ? cycle + 1 : CYCLES - cycle;
    endfunction

    // State k below 6 steers source k alone to qa; from 6 on, every source but k - 6 goes to qa with the
    // transistors swapped.
    function automatic int decode(input logic [5:0] steer, input logic swapped);
        for (int k = 0; k < STATES / 2; k++) begin
            if (swapped === 1'b0 && steer === 6'(1 << k))
                return k;
            if (swapped === 1'b1 && steer === ~6'(1 << k))
                return k + STATES / 2;
        end
        return -1;
    endfunction

    // RELEASE AND EDGE COUNTS
    bit     awake;
    int     edges_since_release = 0;
    int     edges_since_valid = 0;
    bit     released = 1'b0;       // a release came after the last valid
    int     release_edges = -1;    // edges from the release to int_reset falling
    real    sleep_time = 0.0;

    assign awake = (pd === 1'b0) && (rst_n === 1'b1);

    always @(posedge awake) begin
        edges_since_release = 0;
        released = 1'b1;
        release_edges = -1;
    end

    always @(negedge awake)
        sleep_time = $realtime;

    always @(posedge clk) begin
        edges_since_release++;
        edges_since_valid++;
    end

    // POWER-DOWN STATE
    // Every output to the analog is static while pd is high, and the integrators are held in reset.
    always @(ph or dir or swap or order or bs or int_reset or valid)
        if (pd === 1'b1 && $realtime > sleep_time + 1.0)
            fail($sformatf("an output moved in power-down (ph %b dir %b swap %b order %b bs %b int_reset %b)",
                           ph, dir, swap, order, bs, int_reset));

    always @(posedge pd) begin
        #1;
        if (int_reset !== 1'b1 || ph !== 1'b0 || bs !== 1'b0 || swap !== 1'b0
            || order !== 1'b0 || dir !== 6'b000001 || valid !== 1'b0)
            fail("power-down did not reach its state at once");
    end

    // CONVERSION MONITOR
    // Each phi2 with int_reset low is one cycle of the conversion; its state, bit and sinc2 weight are taken 1 ns
    // after phi2 begins, because the asynchronous power-down moves ph and int_reset in the same time step.
    bit converting_now = 1'b0;
    bit valid_seen = 1'b0;
    int cycle_index = 0;
    int sum = 0;
    int state_weight[STATES];
    int dvbe_weight[STATES];
    int vbe_weight[STATES];
    int dvbe_cycles = 0, vbe_cycles = 0;
    int rotation_seen = 0;         // states met in the current rotation, one bit each
    int held_cycles = 0;           // phi2s with int_reset high since the release
    int conversions_checked = 0;
    int last_count = -1;

    always @(negedge int_reset) begin
        #0;
        converting_now = 1'b1;
        valid_seen = 1'b0;
        cycle_index = 0;
        sum = 0;
        dvbe_cycles = 0;
        vbe_cycles = 0;
        rotation_seen = 0;
        for (int k = 0; k < STATES; k++) begin
            state_weight[k] = 0;
            dvbe_weight[k] = 0;
            vbe_weight[k] = 0;
        end
        if (released && release_edges < 0) begin
            release_edges = edges_since_release;
            if (release_edges != RELEASE_EDGES)
                fail($sformatf("int_reset fell %0d clocks after the release, not %0d", release_edges, RELEASE_EDGES));
            if (held_cycles != WAKE_CYCLES)
                fail($sformatf("%0d held cycles after the release, not %0d", held_cycles, WAKE_CYCLES));
        end
    end

    always @(posedge int_reset) begin
        if (converting_now && cycle_index == CYCLES && !valid_seen)
            fail("a whole conversion ended without valid");
        converting_now = 1'b0;
    end

    always @(posedge awake)
        held_cycles = 0;

    // A power-down or reset abandons the conversion under way, so a valid from it is stale.
    always @(negedge awake)
        converting_now = 1'b0;

    always @(negedge ph) begin : phi2
        int state;
        #1;
        if (int_reset === 1'b1) begin
            held_cycles++;
        end else if (int_reset === 1'b0 && converting_now) begin
            state = decode(dir, swap);
            if (state < 0)
                fail($sformatf("dir %b with swap %b is no element-matching state", dir, swap));
            if (bs !== 1'b0 && bs !== 1'b1)
                fail("bs is unknown in phi2");
            if (cycle_index >= CYCLES)
                fail("more than 240 cycles without int_reset");
            if (state >= 0 && cycle_index < CYCLES) begin
                if (bs === 1'b1)
                    sum += weight(cycle_index);
                state_weight[state] += weight(cycle_index);

                // ORDER OF THE STATES
                case (ORDER)
                    0: if (state != cycle_index % STATES)
                           fail($sformatf("cycle %0d in state %0d, not %0d", cycle_index, state, cycle_index % STATES));
                    1: begin
                        if (cycle_index % STATES == 0)
                            rotation_seen = 0;
                        if (rotation_seen & (1 << state))
                            fail($sformatf("state %0d twice in the rotation of cycle %0d", state, cycle_index));
                        rotation_seen |= 1 << state;
                    end
                    default: begin
                        // ΔVBE and VBE cycles each step through a rotation of their own.
                        if (bs === 1'b1) begin
                            if (state != vbe_cycles % STATES)
                                fail($sformatf("VBE cycle %0d in state %0d, not %0d", vbe_cycles, state,
                                               vbe_cycles % STATES));
                            vbe_weight[state] += weight(cycle_index);
                            vbe_cycles++;
                        end else begin
                            if (state != dvbe_cycles % STATES)
                                fail($sformatf("ΔVBE cycle %0d in state %0d, not %0d", dvbe_cycles, state,
                                               dvbe_cycles % STATES));
                            dvbe_weight[state] += weight(cycle_index);
                            dvbe_cycles++;
                        end
                    end
                endcase
            end
            cycle_index++;
        end
    end

    // STATE WEIGHTS OF A CONVERSION
    // The specified and the mirrored permutation order give every state exactly W / 12. In the bitstream-controlled
    // order the weights of the ΔVBE cycles, and of the VBE cycles, are alternating sums of a rising then falling
    // weight sequence, so no two states differ by more than the largest sinc2 weight.
    task automatic check_weights();
        int low_dvbe, high_dvbe, low_vbe, high_vbe;
        if (ORDER == 0 || ORDER == 1) begin
            for (int k = 0; k < STATES; k++)
                if (state_weight[k] != STATE_WEIGHT)
                    fail($sformatf("state %0d carries a weight of %0d, not %0d", k, state_weight[k], STATE_WEIGHT));
        end else begin
            low_dvbe = W;
            high_dvbe = 0;
            low_vbe = W;
            high_vbe = 0;
            for (int k = 0; k < STATES; k++) begin
                low_dvbe = (dvbe_weight[k] < low_dvbe) ? dvbe_weight[k] : low_dvbe;
                high_dvbe = (dvbe_weight[k] > high_dvbe) ? dvbe_weight[k] : high_dvbe;
                low_vbe = (vbe_weight[k] < low_vbe) ? vbe_weight[k] : low_vbe;
                high_vbe = (vbe_weight[k] > high_vbe) ? vbe_weight[k] : high_vbe;
            end
            if (high_dvbe - low_dvbe > LARGEST_WEIGHT)
                fail($sformatf("ΔVBE state weights span %0d to %0d", low_dvbe, high_dvbe));
            if (high_vbe - low_vbe > LARGEST_WEIGHT)
                fail($sformatf("VBE state weights span %0d to %0d", low_vbe, high_vbe));
            if (dvbe_cycles + vbe_cycles != CYCLES)
                fail("the ΔVBE and VBE cycles do not add up to a conversion");
        end
    endtask

    // VALID AND COUNT
    // Both are read at the falling edge, half a clock after they move.
    bit valid_before = 1'b0;

    function automatic int trimmed(input int total);
        int value;
        value = total + int'(trim);
        return value < 0 ? 0 : (value > COUNT_MAX ? COUNT_MAX : value);
    endfunction

    always @(negedge clk) begin
        if ($isunknown(valid) && rst_n === 1'b1 && pd === 1'b0)
            fail("valid is unknown");
        if (rst_n === 1'b0 && count !== 15'd0)
            fail("count is not cleared while rst_n is low");
        if (valid === 1'b1) begin
            if (valid_before)
                fail("valid is high for more than one clock");
            else if (!converting_now || cycle_index != CYCLES || valid_seen)
                fail($sformatf("valid without a whole conversion behind it (%0d cycles)", cycle_index));
            else begin
                valid_seen = 1'b1;
                conversions_checked++;
                if (count !== 15'(trimmed(sum)))
                    fail($sformatf("count %0d, where the bitstream and trim %0d give %0d", count, trim,
                                   trimmed(sum)));
                check_weights();
                if (released && edges_since_release != FIRST_VALID_EDGES)
                    fail($sformatf("first valid %0d clocks after the release, not %0d", edges_since_release,
                                   FIRST_VALID_EDGES));
                if (!released && edges_since_valid != VALID_PERIOD_EDGES)
                    fail($sformatf("valid %0d clocks after the one before, not %0d", edges_since_valid,
                                   VALID_PERIOD_EDGES));
            end
            released = 1'b0;
            edges_since_valid = 0;
        end else if (rst_n === 1'b1 && last_count >= 0 && int'(count) != last_count) begin
            fail($sformatf("count moved from %0d to %0d without valid", last_count, count));
        end
        valid_before = (valid === 1'b1);
        last_count = $isunknown(count) ? -1 : int'(count);
    end

    always @(negedge rst_n)
        last_count = 0;

    // RISING PH EDGES
    int  ph_rises = 0;
    real last_ph_rise = 0.0;

    always @(posedge ph) begin
        ph_rises++;
        last_ph_rise = $realtime;
    end

    // STIMULUS HELPERS
    task automatic next_valid(output int value);
        int edges;
        edges = 0;
        do begin
            @(negedge clk);
            edges++;
        end while (valid !== 1'b1 && edges < TIMEOUT_EDGES);
        if (valid !== 1'b1)
            fail($sformatf("no valid within %0d clocks", TIMEOUT_EDGES));
        value = int'(count);
        // Pins move a little after the edge, so the monitor reads the count with the trim that made it.
        #10;
    endtask

    // Waits until a conversion that has not yet reported has run the given number of cycles. The one whose valid
    // has just been read still counts as converting until int_reset rises, so valid_seen tells the two apart.
    task automatic run_into_conversion(input int cycles);
        int edges;
        edges = 0;
        while (!(converting_now && !valid_seen && cycle_index >= cycles) && edges < TIMEOUT_EDGES) begin
            @(negedge clk);
            edges++;
        end
        if (edges >= TIMEOUT_EDGES)
            fail($sformatf("no conversion reached cycle %0d", cycles));
        $display("  in cycle %0d of the conversion", cycle_index);
    endtask

    task automatic expect_count(input string what, input int value, input int wanted);
        if (value != wanted)
            fail($sformatf("%s counts %0d, not %0d", what, value, wanted));
    endtask

    // Time from a release to the rising ph edge that ends the first cycle with int_reset low, which is the end of
    // phi2 of the first integrating cycle; -1 when int_reset does not fall or that edge does not come.
    task automatic time_wakeup(input real released_at, output real wakeup_ns);
        int edges, rises;
        edges = 0;
        wakeup_ns = -1.0;
        while (int_reset !== 1'b0 && edges < RELEASE_EDGES + 2) begin
            @(posedge clk);
            #1;
            edges++;
        end
        if (int_reset !== 1'b0)
            return;
        // the edge that lowered int_reset raised ph for the integrating cycle, and the next rise ends it
        rises = ph_rises;
        while (ph_rises == rises && edges < RELEASE_EDGES + 6) begin
            @(posedge clk);
            #1;
            edges++;
        end
        if (ph_rises == rises + 1 && int_reset === 1'b0)
            wakeup_ns = last_ph_rise - released_at;
    endtask

    // CASES
    string params_path;
    int    value, reference;
    int    cases = 0;
    int    phase_ns, worst_phase_ns;
    real   released_at, wakeup_ns, worst_wakeup_ns;

    task automatic start_case(input string name);
        case_name = name;
        cases++;
        $display("case %s", name);
    endtask

    initial begin
        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "+params=FILE is missing");
        modulator.load(params_path, 1);

        // POWER-UP
        // rst_n and pd are released between clock edges, as a bench or a host would.
        #1;
        rst_n = 1'b0;
        pd = 1'b1;
        #2099 rst_n = 1'b1;
        #3000 pd = 1'b0;

        // ALL ONES AND ALL ZEROS
        start_case("all_ones");
        forcing = 1'b1;
        forced_cmp = 1'b1;
        next_valid(value);
        expect_count("an all-ones bitstream", value, W);
        start_case("all_zeros");
        forced_cmp = 1'b0;
        next_valid(value);
        expect_count("an all-zeros bitstream", value, 0);

        // TRIM ADDS AND CLAMPS
        start_case("trim_clamps");
        forced_cmp = 1'b1;
        trim = 255;
        next_valid(value);
        expect_count("all ones with trim 255", value, W + 255);
        trim = -256;
        next_valid(value);
        expect_count("all ones with trim -256", value, W - 256);
        forced_cmp = 1'b0;
        trim = -1;
        next_valid(value);
        expect_count("all zeros with trim -1", value, 0);
        trim = 7;
        next_valid(value);
        expect_count("all zeros with trim 7", value, 7);

        // MODEL CONVERSIONS
        // Without noise, conversions from reset at one temperature give one bitstream, so a trim code moves the
        // count by exactly itself.
        start_case("model_trim");
        trim = '0;
        forcing = 1'b0;
        next_valid(value);
        for (int index = 0; index < 3; index++) begin
            temperature_index = index;
            next_valid(value);
            next_valid(reference);
            trim = 100;
            next_valid(value);
            expect_count($sformatf("trim 100 at temperature %0d over the untrimmed", index), value - reference, 100);
            trim = -100;
            next_valid(value);
            expect_count($sformatf("trim -100 at temperature %0d over the untrimmed", index), reference - value, 100);
            trim = '0;
        end
        temperature_index = 1;
        next_valid(value);
        next_valid(reference);

        // POWER-DOWN WITH THE CLOCK RUNNING
        start_case("power_down_clock_running");
        run_into_conversion(60);
        #300 pd = 1'b1;
        repeat (40) @(posedge clk);
        #300 pd = 1'b0;
        next_valid(value);
        expect_count("the conversion after a power-down", value, reference);

        // CLOCK STOPPED WHILE PD IS HIGH
        start_case("clock_stopped_in_power_down");
        run_into_conversion(100);
        @(negedge clk);
        clock_running = 1'b0;
        #3000 pd = 1'b1;
        #20000 pd = 1'b0;
        #5000 clock_running = 1'b1;
        next_valid(value);
        expect_count("the conversion after a power-down with the clock stopped", value, reference);

        // PD PULSE BETWEEN TWO EDGES
        start_case("pd_pulse_between_edges");
        run_into_conversion(150);
        @(posedge clk);
        #400 pd = 1'b1;
        #300 pd = 1'b0;
        next_valid(value);
        expect_count("the conversion after a pd pulse between edges", value, reference);

        // PD PULSE JUST BEFORE VALID
        // A power-down 1.5 clocks before valid must not let the interrupted conversion report.
        start_case("pd_pulse_before_valid");
        run_into_conversion(CYCLES - 1);
        @(negedge clk);
        #300 pd = 1'b1;
        #300 pd = 1'b0;
        next_valid(value);
        expect_count("the conversion after a pd pulse just before valid", value, reference);

        // RST_N LOW IN MID-CONVERSION
        start_case("reset_mid_conversion");
        run_into_conversion(200);
        @(posedge clk);
        #500 rst_n = 1'b0;
        #1;
        if (count !== 15'd0)
            fail("rst_n did not clear count at once");
        #300 rst_n = 1'b1;
        next_valid(value);
        expect_count("the conversion after rst_n in mid-conversion", value, reference);

        start_case("reset_for_several_clocks");
        run_into_conversion(30);
        #200 rst_n = 1'b0;
        repeat (9) @(posedge clk);
        #200 rst_n = 1'b1;
        next_valid(value);
        expect_count("the conversion after a long reset", value, reference);

        // BACK-TO-BACK CONVERSIONS
        start_case("back_to_back");
        repeat (2) begin
            next_valid(value);
            expect_count("a conversion that follows another", value, reference);
        end

        // WAKE-UP AT EVERY RELEASE PHASE
        // pd is released at steps across one clock period after a rising edge. A release just after an edge waits
        // almost a whole clock more for the synchroniser, so the worst phase is the first step.
        start_case("release_phase");
        worst_wakeup_ns = -1.0;
        worst_phase_ns = -1;
        for (int step = 0; step < RELEASE_STEPS; step++) begin
            phase_ns = RELEASE_FIRST_NS + step * RELEASE_STEP_NS;
            @(posedge clk);
            #300 pd = 1'b1;
            repeat (3) @(posedge clk);
            #(phase_ns) pd = 1'b0;
            released_at = $realtime;
            time_wakeup(released_at, wakeup_ns);
            if (wakeup_ns < 0.0)
                fail($sformatf("no integrating cycle ended after the release %0d ns after an edge", phase_ns));
            else if (wakeup_ns > WAKEUP_LIMIT_NS)
                fail($sformatf("the first integrating cycle ends %0.3f us after a release %0d ns after an edge, %s",
                               wakeup_ns / 1000.0, phase_ns, $sformatf("past %0.1f us", WAKEUP_LIMIT_NS / 1000.0)));
            if (wakeup_ns > worst_wakeup_ns) begin
                worst_wakeup_ns = wakeup_ns;
                worst_phase_ns = phase_ns;
            end
        end
        next_valid(value);
        expect_count("the conversion after the release steps", value, reference);

        $display("wakeup_worst_us = %0.3f", worst_wakeup_ns / 1000.0);
        $display("wakeup_worst_phase_ns = %0d", worst_phase_ns);
        $display("conversions_checked = %0d", conversions_checked);
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
