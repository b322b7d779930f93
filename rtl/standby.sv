// SLEEP synchroniser and wake count

`timescale 1ps/1ps

module standby #(
    parameter int FINE_BITS = 7
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               sleep,
    output logic               asleep,

    input  logic               count_start,
    input  logic               recount,
    input  logic               step,
    input  logic signed [31:0] phi,
    input  logic               in_window,
    input  logic [6:0]         band,
    input  logic [15:0]        band_step,
    input  logic [15:0]        g,
    input  logic signed [31:0] integral,
    output logic               counted,
    output logic               hop_down,
    output logic               hop_up,
    output logic               hop_again,
    output logic               hop_done,
    output logic signed [31:0] error_rest
);

    logic sleep_meta;

    // Pass SLEEP through two flops, reset asleep so the DCO starts parked
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sleep_meta <= 1'b1;
            asleep     <= 1'b1;
        end else begin
            sleep_meta <= sleep;
            asleep     <= sleep_meta;
        end
    end

    // Count eight cycles at the frozen codes
    logic               counting;
    logic               hopping;
    logic               count_done;
    logic signed [31:0] delta;
    logic signed [31:0] error_measured;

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

    assign counted        = counting && count_done;
    assign error_measured = (-delta + 32'sd4) >>> 3;

    // Scale the integral that a rest would leave into fine LSBs, as the loop filter does
    localparam int FINE_MAX = (1 << FINE_BITS) - 1;
    localparam int MARGIN   = 1 << (FINE_BITS - 3);

    logic signed [32:0] rest_integral;
    logic signed [24:0] rest_limited;
    logic signed [41:0] rest_y;
    logic signed [19:0] rest_fine;

    assign rest_integral = 33'(integral) - 33'(error_rest);

    always_comb begin
        if (rest_integral > 33'sd16777215)
            rest_limited = 25'sd16777215;
        else if (rest_integral < -33'sd16777216)
            rest_limited = -25'sd16777216;
        else
            rest_limited = rest_integral[24:0];
    end

    assign rest_y    = $signed({1'b0, g}) * 42'(rest_limited);
    assign rest_fine = 20'((rest_y + 42'sd2097152) >>> 22);

    // Scale BAND_STEP the same way, and find whether the rest, and the rest one band
    // further, leave FINE within an eighth of its range of the end that a hop would cure
    // (16 LSB for 7 bits). The level one band further is taken as the rest's level moved
    // by the step's, which can differ by an LSB from scaling the new rest, to avoid a
    // second wide multiplier.
    logic [32:0]        step_y;
    logic signed [19:0] step_fine;
    logic signed [31:0] rest_down;
    logic signed [31:0] rest_up;
    logic               low;
    logic               high;
    logic               low_after;
    logic               high_after;

    assign step_y     = 33'(g) * 33'(band_step);
    assign step_fine  = 20'((step_y + 33'd2097152) >> 22);
    assign rest_down  = error_rest - {16'd0, band_step};
    assign rest_up    = error_rest + {16'd0, band_step};
    assign low        = error_rest > 32'sd0 && rest_fine < 20'(MARGIN);
    assign high       = error_rest < 32'sd0 && rest_fine > 20'(FINE_MAX - MARGIN);
    assign low_after  = rest_down > 32'sd0 && rest_fine + step_fine < 20'(MARGIN);
    assign high_after = rest_up < 32'sd0 && rest_fine - step_fine > 20'(FINE_MAX - MARGIN);

    // Hop one band an edge. After the first count, take only the steps that leave a further
    // step to go, and count again at the new band before the last one, because a step that
    // carries into a high band bit can be much wider than BAND_STEP (1.44 steps from band 31
    // to 32 in the measured ff bank) and the estimate would then hop past the band needed.
    // A hop never turns back, not even after the second count, because a band step wider
    // than the window between the margins would otherwise swing BAND between two bands.
    logic first_hop;
    logic second_count;
    logic moved_up;
    logic moved_down;
    logic moved;
    logic last_step_allowed;

    assign moved             = moved_up || moved_down;
    assign last_step_allowed = !first_hop || !moved;
    assign hop_down          = hopping && band_step != '0 && band != 7'd0 && !moved_up
                               && low && (low_after || last_step_allowed);
    assign hop_up            = hopping && band_step != '0 && band != 7'd127 && !moved_down
                               && high && (high_after || last_step_allowed);
    assign hop_again         = hopping && first_hop && moved && !hop_down && !hop_up;
    assign hop_done          = hopping && !hop_down && !hop_up && !hop_again;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            counting     <= 1'b0;
            hopping      <= 1'b0;
            first_hop    <= 1'b0;
            second_count <= 1'b0;
            moved_up     <= 1'b0;
            moved_down   <= 1'b0;
            error_rest   <= '0;
        end else if (asleep) begin
            counting <= 1'b0;
            hopping  <= 1'b0;
        end else if (count_start) begin
            counting     <= 1'b1;
            hopping      <= 1'b0;
            second_count <= recount;
        end else if (counted) begin
            counting   <= 1'b0;
            hopping    <= 1'b1;
            first_hop  <= !second_count;
            error_rest <= error_measured;
            if (!second_count) begin
                moved_up   <= 1'b0;
                moved_down <= 1'b0;
            end
        end else if (hop_down) begin
            error_rest <= rest_down;
            moved_down <= 1'b1;
            first_hop  <= first_hop && low_after;
        end else if (hop_up) begin
            error_rest <= rest_up;
            moved_up   <= 1'b1;
            first_hop  <= first_hop && high_after;
        end else if (hop_done)
            hopping <= 1'b0;
    end

endmodule
