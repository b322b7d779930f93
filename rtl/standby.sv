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

    // Scale the integral that the rest would leave into fine LSBs, as the loop filter does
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

    // Hop one band an edge while the rest would leave FINE within an eighth of its range
    // of an end (16 LSB for 7 bits).
    // A hop never turns back, because a band step wider than the window between the
    // margins would otherwise swing BAND between two bands for good.
    logic moved_up;
    logic moved_down;

    assign hop_down = hopping && band_step != '0 && band != 7'd0 && !moved_up
                      && error_rest > 32'sd0 && rest_fine < 20'(MARGIN);
    assign hop_up   = hopping && band_step != '0 && band != 7'd127 && !moved_down
                      && error_rest < 32'sd0 && rest_fine > 20'(FINE_MAX - MARGIN);
    assign hop_done = hopping && !hop_down && !hop_up;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            counting   <= 1'b0;
            hopping    <= 1'b0;
            moved_up   <= 1'b0;
            moved_down <= 1'b0;
            error_rest <= '0;
        end else if (asleep) begin
            counting <= 1'b0;
            hopping  <= 1'b0;
        end else if (count_start) begin
            counting <= 1'b1;
            hopping  <= 1'b0;
        end else if (counted) begin
            counting   <= 1'b0;
            hopping    <= 1'b1;
            moved_up   <= 1'b0;
            moved_down <= 1'b0;
            error_rest <= error_measured;
        end else if (hop_down) begin
            error_rest <= error_rest - {16'd0, band_step};
            moved_down <= 1'b1;
        end else if (hop_up) begin
            error_rest <= error_rest + {16'd0, band_step};
            moved_up   <= 1'b1;
        end else if (hop_done)
            hopping <= 1'b0;
    end

endmodule
