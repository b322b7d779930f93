// Standby and wake sequencer

`timescale 1ps/1ps

module standby (
    input  logic clk,
    input  logic rst_n,
    input  logic sleep,
    output logic dco_en,
    output logic rezero,
    output logic loop_step,
    output logic running
);

    typedef enum logic [1:0] {
        PARKED   = 2'd0,
        STARTING = 2'd1,
        REZERO   = 2'd2,
        RUNNING  = 2'd3
    } state_t;

    state_t state;

    // Step through wake one edge at a time
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            state <= PARKED;
        else if (sleep)
            state <= PARKED;
        else begin
            case (state)
                PARKED:   state <= STARTING;
                STARTING: state <= REZERO;
                default:  state <= RUNNING;
            endcase
        end
    end

    // Park the DCO at the first edge that sees sleep
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            dco_en <= 1'b0;
        else
            dco_en <= !sleep;
    end

    // The sample taken in STARTING belongs to a DCO that was still parked, so the
    // first usable sample is the one captured while in REZERO.
    assign rezero    = !sleep && (state == REZERO);
    assign loop_step = !sleep && (state == REZERO || state == RUNNING);
    assign running   = (state == RUNNING);

endmodule
