// Calibration table

`timescale 1ps/1ps

module cal_table (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               clear,
    input  logic               write,
    input  logic [2:0]         write_word,
    input  logic [6:0]         band,
    input  logic signed [31:0] integral,
    input  logic [15:0]        g,
    input  logic [11:0]        alpha_n,
    input  logic [15:0]        band_step,

    input  logic [2:0]         load_word,
    output logic               load_valid,
    output logic [6:0]         load_band,
    output logic signed [31:0] load_integral,
    output logic [15:0]        load_g,
    output logic [11:0]        load_alpha_n,
    output logic [15:0]        load_band_step,

    input  logic [2:0]         read_word,
    input  logic [2:0]         read_field,
    output logic [15:0]        read_data
);

    logic               valid[7];
    logic [6:0]         band_entry[7];
    logic signed [31:0] integral_entry[7];
    logic [15:0]        g_entry[7];
    logic [11:0]        alpha_entry[7];
    logic [15:0]        step_entry[7];

    // Store one entry for each control word from 12 to 18
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < 7; i++) begin
                valid[i]          <= 1'b0;
                band_entry[i]     <= '0;
                integral_entry[i] <= '0;
                g_entry[i]        <= '0;
                alpha_entry[i]    <= '0;
                step_entry[i]     <= '0;
            end
        end else if (clear) begin
            for (int i = 0; i < 7; i++)
                valid[i] <= 1'b0;
        end else if (write && write_word < 3'd7) begin
            valid[write_word]          <= 1'b1;
            band_entry[write_word]     <= band;
            integral_entry[write_word] <= integral;
            g_entry[write_word]        <= g;
            alpha_entry[write_word]    <= alpha_n;
            step_entry[write_word]     <= band_step;
        end
    end

    // Read the entry of a new control word
    logic [2:0] load_index;

    assign load_index     = (load_word < 3'd7) ? load_word : 3'd0;
    assign load_valid     = load_word < 3'd7 && valid[load_index];
    assign load_band      = band_entry[load_index];
    assign load_integral  = integral_entry[load_index];
    assign load_g         = g_entry[load_index];
    assign load_alpha_n   = alpha_entry[load_index];
    assign load_band_step = step_entry[load_index];

    // Read one field for the register port
    logic [2:0] read_index;

    assign read_index = (read_word < 3'd7) ? read_word : 3'd0;

    always_comb begin
        if (read_word >= 3'd7)
            read_data = '0;
        else begin
            case (read_field)
                3'd0:    read_data = {valid[read_index], 8'd0, band_entry[read_index]};
                3'd1:    read_data = integral_entry[read_index][15:0];
                3'd2:    read_data = integral_entry[read_index][31:16];
                3'd3:    read_data = g_entry[read_index];
                3'd4:    read_data = {4'd0, alpha_entry[read_index]};
                3'd5:    read_data = step_entry[read_index];
                default: read_data = '0;
            endcase
        end
    end

endmodule
