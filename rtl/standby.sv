// SLEEP synchroniser and wake count

`timescale 1ps/1ps

module standby (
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

    // Move BAND one step an edge while the error exceeds half a band step
    logic signed [31:0] half_step;
    logic signed [31:0] full_step;

    assign full_step = {16'd0, band_step};
    assign half_step = {17'd0, band_step[15:1]};
    assign hop_down  = hopping && band_step != '0 && error_rest > half_step && band != 7'd0;
    assign hop_up    = hopping && band_step != '0 && error_rest < -half_step && band != 7'd127;
    assign hop_done  = hopping && !hop_down && !hop_up;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            counting   <= 1'b0;
            hopping    <= 1'b0;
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
            error_rest <= error_measured;
        end else if (hop_down)
            error_rest <= error_rest - full_step;
        else if (hop_up)
            error_rest <= error_rest + full_step;
        else if (hop_done)
            hopping <= 1'b0;
    end

endmodule
