// Reset test of the conversion sequencer: no output unknown from the first clock after rst_n and pd release.
`timescale 1ns / 1ps
module rt_reset_tb #(
    parameter int ORDER = 2
);

    localparam int HALF_PERIOD_NS = 1250;
    localparam int OUTPUTS = 27;             // output bits
    localparam int CHECKED_CLOCKS = 2100;    // two conversions and the wake-up

    // The pins leave their unknown state 1 ns into the run, as the supply comes up, so that the asynchronous
    // preset and clear see an edge.
    logic              clk = 1'b0;
    logic              rst_n = 1'bx;
    logic              pd = 1'bx;
    logic              cmp = 1'b0;
    logic signed [8:0] trim = -9'sd3;
    logic              ph, swap, order, bs, int_reset, valid;
    logic        [5:0] dir;
    logic       [14:0] count;
    logic [OUTPUTS-1:0] outputs;

    // The synthesised netlist has no parameters; it holds the default order.
`ifdef GATE_LEVEL
    rt_sequencer sequencer (
`else
    rt_sequencer #(.ORDER(ORDER)) sequencer (
`endif
        .clk(clk), .rst_n(rst_n), .pd(pd), .cmp(cmp), .trim(trim),
        .ph(ph), .dir(dir), .swap(swap), .order(order), .bs(bs), .int_reset(int_reset),
        .count(count), .valid(valid)
    );

    assign outputs = {valid, count, int_reset, bs, order, swap, dir, ph};

    function automatic string bit_name(input int index);
        string name;
        case (index)
            0:       name = "ph";
            7:       name = "swap";
            8:       name = "order";
            9:       name = "bs";
            10:      name = "int_reset";
            26:      name = "valid";
            default: if (index < 7) name = $sformatf("dir[%0d]", index - 1);
                     else name = $sformatf("count[%0d]", index - 11);
        endcase
        return name;
    endfunction

    // CLOCK
    bit clock_running = 1'b1;

    initial forever begin
        #(HALF_PERIOD_NS);
        if (clock_running || clk)
            clk = ~clk;
    end

    // COMPARATOR
    // A known pseudo-random decision at each strobe, as phi1 begins, so that both bitstream values occur.
    logic [15:0] lfsr = 16'hace1;

    always @(posedge ph) begin
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        #200 cmp = lfsr[0];
    end

    // CHECK
    // Every output bit is read just after each clock edge and just before the next one.
    int unknown_outputs = 0;
    logic [OUTPUTS-1:0] seen_unknown = '0;
    bit checking = 1'b0;
    string scenario_name;

    task automatic check(input string when);
        for (int index = 0; index < OUTPUTS; index++)
            if ($isunknown(outputs[index]) && !seen_unknown[index]) begin
                seen_unknown[index] = 1'b1;
                unknown_outputs++;
                $display("unknown: %s is %b at %0.3f us (%s) in scenario %s", bit_name(index), outputs[index],
                         $realtime / 1000.0, when, scenario_name);
            end
    endtask

    always @(clk) begin
        if (checking) begin
            #1 check("after a clock edge");
            #(HALF_PERIOD_NS - 2) check("before a clock edge");
        end
    end

    // Checking is armed before the first clock edge after the release, so that edge is checked too.
    task automatic release_and_check();
        checking = 1'b1;
        repeat (CHECKED_CLOCKS) @(posedge clk);
        checking = 1'b0;
    endtask

    // SCENARIOS
    // Each run starts from power-up, where every register is unknown.
    int scenario;

    initial begin
        if (!$value$plusargs("scenario=%d", scenario))
            $fatal(1, "+scenario=N is missing");
        #1;
        rst_n = 1'b0;
        pd = 1'b1;
        case (scenario)
            0: begin
                scenario_name = "rst_n then pd";
                #2100 rst_n = 1'b1;
                #3000 pd = 1'b0;
            end
            1: begin
                scenario_name = "pd then rst_n";
                #2100 pd = 1'b0;
                #3000 rst_n = 1'b1;
            end
            2: begin
                scenario_name = "both together";
                #5100 rst_n = 1'b1;
                pd = 1'b0;
            end
            3: begin
                scenario_name = "pd low from power-up";
                pd = 1'b0;
                #5100 rst_n = 1'b1;
            end
            4: begin
                scenario_name = "clock stopped through reset";
                clock_running = 1'b0;
                #2100 rst_n = 1'b1;
                #3000 pd = 1'b0;
                #1000 clock_running = 1'b1;
            end
            default: $fatal(1, "no scenario %0d", scenario);
        endcase
        release_and_check();
        $display("scenario %0d: %s", scenario, scenario_name);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
