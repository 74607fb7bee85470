// Sequencer reset test

`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD_NS = 23.364;
    localparam real SETTLE_NS = 4.0;
    localparam int CASES = 3;
    localparam int TIMEOUT_CLOCKS = 1000;

    // Cases
    // Case 0 asserts PD at time 0 with the clock running, case 1 also holds the clock low for five
    // periods, and case 2 asserts PD only after three clocks. Every flip-flop starts unknown.
    localparam logic [CASES-1:0] PD_AT_START = 3'b011;
    localparam logic [CASES-1:0] CLOCK_LATE = 3'b010;

    int samples[CASES];
    int unknowns[CASES];
    logic [CASES-1:0] unknown_before_pd = '0;
    logic [CASES-1:0] done = '0;

    for (genvar i = 0; i < CASES; i++) begin : cases
        logic clk = 1'b0;
        logic pd = PD_AT_START[i];
        logic checking = 1'b0;
        wire short;
        wire valid;

        sequencer dut (.clk(clk), .pd(pd), .short(short), .valid(valid));

        // Start the clock
        initial begin
            if (CLOCK_LATE[i]) #(5 * PERIOD_NS);
            forever #(PERIOD_NS / 2) clk = ~clk;
        end

        // Drive PD through two wake-ups
        initial begin
            if (!PD_AT_START[i]) begin
                #(3.25 * PERIOD_NS);
                unknown_before_pd[i] = $isunknown({short, valid});
                pd = 1'b1;
            end
            repeat (3) @(posedge clk);
            @(negedge clk) pd = 1'b0;
            repeat (80) @(posedge clk);
            @(negedge clk) pd = 1'b1;
            @(negedge clk) pd = 1'b0;
            repeat (70) @(posedge clk);
            #(PERIOD_NS / 4);
            done[i] = 1'b1;
        end

        // Start checking just after the first clock edge that follows PD
        initial begin
            wait (pd === 1'b1);
            @(posedge clk);
            #(SETTLE_NS / 2);
            checking = 1'b1;
        end

        // Count unknown outputs
        function automatic void sample();
            if (checking && !done[i]) begin
                samples[i] += 1;
                if ($isunknown(short)) unknowns[i] += 1;
                if ($isunknown(valid)) unknowns[i] += 1;
            end
        endfunction

        always @(posedge clk) begin
            #(SETTLE_NS);
            sample();
        end

        always @(negedge clk) sample();

        always @(short, valid) sample();
    end

    initial begin
        int total;
        int sampled;
        string note;

        // Wait for every case
        wait (&done);

        total = 0;
        sampled = 0;
        for (int i = 0; i < CASES; i++) begin
            note = "";
            if (!PD_AT_START[i]) note = unknown_before_pd[i] ? ", outputs unknown before PD" : ", outputs known before PD";
            $display("case %0d: %0d unknown outputs in %0d samples%s", i, unknowns[i], samples[i], note);
            total += unknowns[i];
            sampled += samples[i];
        end
        $display("samples = %0d", sampled);
        $display("unknown_outputs = %0d", total);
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
