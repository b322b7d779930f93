// SLEEP synchroniser

`timescale 1ps/1ps

module standby (
    input  logic clk,
    input  logic rst_n,
    input  logic sleep,
    output logic asleep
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

endmodule
