// Sequencer testbench

`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD_NS = 23.364;
    localparam real SETTLE_NS = 4.0;
    localparam int RELEASE_CLOCK = 56;
    localparam int VALID_CLOCK = 64;
    localparam int SHOWN = 20;
    localparam int TIMEOUT_CLOCKS = 20000;

    logic clk = 1'b0;
    logic pd = 1'b1;
    wire short;
    wire valid;

    int checks = 0;
    int failures = 0;

    sequencer dut (.clk(clk), .pd(pd), .short(short), .valid(valid));

    always #(PERIOD_NS / 2) clk = ~clk;

    // Reference model
    // It counts the rising CLK edges since PD fell and derives both outputs from that count alone.
    int clocks = 0;
    int releases = 0;

    always @(posedge clk) begin
        if (pd === 1'b0) clocks += 1;
    end

    function automatic logic model_short();
        return pd !== 1'b0 || clocks < RELEASE_CLOCK;
    endfunction

    function automatic logic model_valid();
        return pd === 1'b0 && clocks >= VALID_CLOCK;
    endfunction

    // Compare the outputs with the model
    task automatic compare(input string moment);
        logic want_short;
        logic want_valid;

        want_short = model_short();
        want_valid = model_valid();
        checks += 1;
        if (short !== want_short || valid !== want_valid) begin
            failures += 1;
            if (failures <= SHOWN)
                $display("mismatch %s at %0.3f ns, clock %0d after release %0d, PD %b: SHORT %b VALID %b, expected %b %b",
                         moment, $realtime, clocks, releases, pd, short, valid, want_short, want_valid);
        end
    endtask

    // Sample once a clock, a quarter period before the next rising edge
    always @(posedge clk) begin
        #(0.75 * PERIOD_NS);
        compare("in clock");
    end

    // Output edges while PD is low
    // Every edge is recorded, so that a glitch between two samples counts as an extra edge.
    int short_edges = 0;
    int valid_edges = 0;
    int short_fall_clock = -1;
    int valid_rise_clock = -1;

    always @(short) begin
        if (pd === 1'b0) begin
            short_edges += 1;
            short_fall_clock = short === 1'b0 ? clocks : -1;
        end
    end

    always @(valid) begin
        if (pd === 1'b0) begin
            valid_edges += 1;
            valid_rise_clock = valid === 1'b1 ? clocks : -1;
        end
    end

    // Judge one output of a finished wake-up
    task automatic judge_edge(input string name, input string edge_name, input int edges, input int edge_clock, input int wanted_clock);
        bit wanted;
        string seen;
        string expected;

        wanted = clocks >= wanted_clock;
        checks += 1;
        if (edges != int'(wanted) || wanted && edge_clock != wanted_clock) begin
            failures += 1;
            seen = $sformatf("%0d edges", edges);
            if (edge_clock >= 0) seen = {seen, $sformatf(", the last at clock %0d", edge_clock)};
            expected = "none";
            if (wanted) expected = $sformatf("one %s at clock %0d", edge_name, wanted_clock);
            if (failures <= SHOWN)
                $display("wake-up %0d ended after %0d clocks: %s had %s, expected %s", releases, clocks, name, seen, expected);
        end
    endtask

    // End a wake-up when PD rises, then check the asynchronous reset before any clock edge
    // PD is high from time 0, where the order of events is not defined, so that assertion is judged from the first clock.
    always @(posedge pd) begin
        if (releases > 0) begin
            judge_edge("SHORT", "fall", short_edges, short_fall_clock, RELEASE_CLOCK);
            judge_edge("VALID", "rise", valid_edges, valid_rise_clock, VALID_CLOCK);
            clocks = 0;
            #(SETTLE_NS);
            compare("after PD rise");
        end
    end

    always @(negedge pd) begin
        releases += 1;
        short_edges = 0;
        valid_edges = 0;
        short_fall_clock = -1;
        valid_rise_clock = -1;
    end

    // Release PD at a falling edge, assert it again after count clocks, then let hold rising edges pass
    // PD is asserted either a quarter period after the last counted edge or at the falling edge after it.
    task automatic wake_up(input int count, input bit at_falling_edge, input int hold);
        @(negedge clk);
        pd = 1'b0;
        if (count == 0) begin
            #(PERIOD_NS / 4);
        end else begin
            repeat (count) @(posedge clk);
            if (at_falling_edge) @(negedge clk);
            else #(PERIOD_NS / 4);
        end
        pd = 1'b1;
        repeat (hold) @(posedge clk);
    endtask

    int counts[] = '{0, 1, 2, 30, 54, 55, 56, 57, 62, 63, 64, 65, 100, 127, 128, 129};

    initial begin
        // Hold PD from the start
        repeat (4) @(posedge clk);

        // Run complete wake-ups, one past the counter's range
        wake_up(70, 1'b0, 3);
        wake_up(300, 1'b1, 2);

        // Cut wake-ups short around each event
        // The falling-edge cases hold PD for exactly one clock, the others for a quarter period.
        foreach (counts[i]) begin
            wake_up(counts[i], 1'b0, 0);
            wake_up(counts[i], 1'b1, 1);
        end

        // Run consecutive wake-ups with one-clock PD pulses
        repeat (4) wake_up(72, 1'b1, 1);

        // End with a complete wake-up
        wake_up(90, 1'b0, 2);

        $display("releases = %0d", releases);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a run that hangs
    // No result line is printed, so that the run counts as failed.
    initial begin
        #(TIMEOUT_CLOCKS * PERIOD_NS);
        $display("timed out after %0d clocks", TIMEOUT_CLOCKS);
        $finish;
    end

endmodule
