// Band search and coverage check

`timescale 1ps/1ps

module band_search (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic               step,
    input  logic signed [31:0] phi,
    input  logic               in_window,
    output logic [6:0]         band_next,
    output logic [1:0]         fine_next,
    output logic               covering,
    output logic               done,
    output logic               fail
);

    // Fine selections
    localparam logic [1:0] FINE_MID = 2'd0;
    localparam logic [1:0] FINE_MIN = 2'd1;
    localparam logic [1:0] FINE_MAX = 2'd2;

    logic               active;
    logic [2:0]         bit_index;
    logic [6:0]         band;
    logic [1:0]         fine;
    logic               low_ok;
    logic               neighbour;
    logic               failed;

    logic               active_next;
    logic               covering_next;
    logic [2:0]         bit_next;
    logic               low_ok_next;
    logic               neighbour_next;

    // Count each code for eight cycles, and restart the count whenever a code leaves
    logic               count_start;
    logic               count_done;
    logic signed [31:0] delta;

    assign count_start = start || (active && count_done && active_next);

    phase_count #(.CYCLES(8)) u_count (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (count_start),
        .step      (step),
        .phi       (phi),
        .in_window (in_window),
        .done      (count_done),
        .delta     (delta)
    );

    // Compare the phase gained with 8 FCW, which is a fall of phi_E for a fast DCO
    logic               too_fast;
    logic               too_slow;
    logic [6:0]         kept;

    assign too_fast = delta < 0;
    assign too_slow = delta > 0;
    assign kept     = too_fast ? band & ~(7'd1 << bit_index) : band;

    always_comb begin
        active_next    = active;
        covering_next  = covering;
        bit_next       = bit_index;
        band_next      = band;
        fine_next      = fine;
        low_ok_next    = low_ok;
        neighbour_next = neighbour;
        fail           = failed;
        done           = 1'b0;

        if (start) begin
            active_next   = 1'b1;
            covering_next = 1'b0;
            bit_next      = 3'd6;
            band_next     = 7'd64;
            fine_next     = FINE_MID;
            fail          = 1'b0;
        end else if (active && count_done) begin
            if (!covering) begin
                // Step the binary search from bit 6 down
                if (bit_index == 3'd0) begin
                    covering_next  = 1'b1;
                    neighbour_next = 1'b0;
                    band_next      = kept;
                    fine_next      = FINE_MIN;
                end else begin
                    bit_next  = bit_index - 3'd1;
                    band_next = kept | (7'd1 << (bit_index - 3'd1));
                end
            end else if (fine == FINE_MIN) begin
                // Count at the slow limit, then at the fast one
                low_ok_next = !too_fast;
                fine_next   = FINE_MAX;
            end else if (low_ok && !too_slow) begin
                active_next = 1'b0;
                done        = 1'b1;
            end else if (neighbour || (!low_ok && too_slow) || (!low_ok && band == 7'd0)
                         || (low_ok && band == 7'd127)) begin
                // Give up and hold the last code
                active_next = 1'b0;
                fail        = 1'b1;
                done        = 1'b1;
            end else begin
                // Try the neighbour toward the target
                neighbour_next = 1'b1;
                band_next      = low_ok ? band + 7'd1 : band - 7'd1;
                fine_next      = FINE_MIN;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active    <= 1'b0;
            covering  <= 1'b0;
            bit_index <= '0;
            band      <= 7'd64;
            fine      <= FINE_MID;
            low_ok    <= 1'b0;
            neighbour <= 1'b0;
            failed    <= 1'b0;
        end else begin
            active    <= active_next;
            covering  <= covering_next;
            bit_index <= bit_next;
            band      <= band_next;
            fine      <= fine_next;
            low_ok    <= low_ok_next;
            neighbour <= neighbour_next;
            failed    <= fail;
        end
    end

endmodule
