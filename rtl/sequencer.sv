// Wake-up sequencer

module sequencer (
    input  logic clk,
    input  logic pd,
    output logic short,
    output logic valid
);

    logic [6:0] count;

    // Count clocks until clock 64, then hold
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            count <= 7'd0;
        end else if (!count[6]) begin
            count <= count + 7'd1;
        end
    end

    // Release the capacitors on clock 56
    // SHORT has its own flip-flop so that the counter's carry into bit 6 cannot glitch it.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            short <= 1'b1;
        end else if (count == 7'd55) begin
            short <= 1'b0;
        end
    end

    assign valid = count[6];

endmodule
