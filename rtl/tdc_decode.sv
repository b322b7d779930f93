// TDC edge decoder

`timescale 1ps/1ps

module tdc_decode (
    input  logic [47:0] q,
    output logic [5:0]  dt_r,
    output logic [5:0]  dt_f,
    output logic        rise_missing,
    output logic        fall_missing
);

    logic [47:0] level;
    logic [5:0]  first_edge;
    logic [5:0]  second_edge;
    logic        first_found;
    logic        second_found;

    // Suppress single-tap bubbles by a majority of three
    always_comb begin
        level[0]  = q[0];
        level[47] = q[47];
        for (int i = 1; i < 47; i++)
            level[i] = (q[i - 1] & q[i]) | (q[i] & q[i + 1]) | (q[i - 1] & q[i + 1]);
    end

    // Find the first two transitions from tap 0 back
    always_comb begin
        first_edge   = '0;
        second_edge  = '0;
        first_found  = 1'b0;
        second_found = 1'b0;
        for (int i = 1; i < 48; i++) begin
            if (level[i] != level[i - 1]) begin
                if (!first_found) begin
                    first_found = 1'b1;
                    first_edge  = 6'(i);
                end else if (!second_found) begin
                    second_found = 1'b1;
                    second_edge  = 6'(i);
                end
            end
        end
    end

    // Name the edges by the level at tap 0
    always_comb begin
        if (level[0]) begin
            dt_r         = first_edge;
            dt_f         = second_edge;
            rise_missing = !first_found;
            fall_missing = !second_found;
        end else begin
            dt_f         = first_edge;
            dt_r         = second_edge;
            fall_missing = !first_found;
            rise_missing = !second_found;
        end
    end

endmodule
