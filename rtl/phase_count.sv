// Phase gained over a count

`timescale 1ps/1ps

module phase_count #(
    parameter int CYCLES = 8
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic               step,
    input  logic signed [31:0] phi,
    input  logic               in_window,
    output logic               done,
    output logic signed [31:0] delta
);

    localparam int PAIRS = 4;

    logic               active;
    logic [5:0]         cycle;
    logic signed [31:0] start_phase[PAIRS];
    logic               start_in_window[PAIRS];

    // End on the first of four pairs of samples CYCLES apart in which both samples
    // lie outside the count flip, because a sample inside it may carry a wrong edge
    // count. The fourth pair ends the count wherever its samples lie.
    logic [5:0] pair;
    logic       pair_valid;

    assign pair       = cycle - 6'(CYCLES + 1);
    assign pair_valid = cycle >= 6'(CYCLES + 1) && cycle <= 6'(CYCLES + PAIRS);
    assign done       = active && step && pair_valid
                        && ((!in_window && !start_in_window[pair[1:0]]) || pair == 6'(PAIRS - 1));
    assign delta      = phi - start_phase[pair[1:0]];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active <= 1'b0;
            cycle  <= '0;
            for (int i = 0; i < PAIRS; i++) begin
                start_phase[i]     <= '0;
                start_in_window[i] <= 1'b0;
            end
        end else if (start) begin
            active <= 1'b1;
            cycle  <= '0;
        end else if (active && step) begin
            cycle <= cycle + 6'd1;
            for (int i = 0; i < PAIRS; i++) begin
                if (cycle == 6'(i + 1)) begin
                    start_phase[i]     <= phi;
                    start_in_window[i] <= in_window;
                end
            end
            if (done)
                active <= 1'b0;
        end
    end

endmodule
