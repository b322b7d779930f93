// Controller register block

`timescale 1ps/1ps

module regs #(
    parameter int FINE_BITS = 7
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 toggle,
    input  logic                 write,
    input  logic [4:0]           addr,
    input  logic [15:0]          wdata,
    output logic [15:0]          rdata,

    // Settings
    output logic                 loop_enable,
    output logic                 fine_override,
    output logic                 cal_bypass,
    output logic                 cal_clear,
    output logic [4:0]           fcw,
    output logic                 fcw_changed,
    output logic                 fcw_refused,
    output logic [FINE_BITS-1:0] fine_set,
    output logic [15:0]          phase_offset,
    output logic [7:0]           skew,
    output logic [5:0]           flip,
    output logic [7:0]           gear_acq_len,
    output logic [7:0]           gear_mid_len,
    output logic [7:0]           alpha_acq,
    output logic [7:0]           alpha_mid,
    output logic [7:0]           alpha_trk,
    output logic [11:0]          rho_acq,
    output logic [11:0]          rho_mid,
    output logic [11:0]          rho_trk,
    output logic [7:0]           lock_window,
    output logic [7:0]           loss_window,
    output logic [2:0]           cal_word,
    output logic [2:0]           cal_field,

    // Writes to codes held elsewhere
    output logic                 write_band,
    output logic                 write_i_lo,
    output logic                 write_i_hi,
    output logic                 write_g,
    output logic                 write_alpha_n,
    output logic                 write_band_step,
    output logic [15:0]          write_data,

    // Read-back
    input  logic [6:0]           band_word,
    input  logic [FINE_BITS-1:0] fine_word,
    input  logic [31:0]          integral,
    input  logic [15:0]          g,
    input  logic [11:0]          alpha_n,
    input  logic [15:0]          band_step,
    input  logic [15:0]          status,
    input  logic [15:0]          phi_readback,
    input  logic [15:0]          dt_readback,
    input  logic [15:0]          y_readback,
    input  logic [15:0]          cal_data,
    input  logic [15:0]          replaced
);

    // Addresses
    localparam logic [4:0] ADDR_CTRL      = 5'h00;
    localparam logic [4:0] ADDR_FCW       = 5'h01;
    localparam logic [4:0] ADDR_BAND      = 5'h02;
    localparam logic [4:0] ADDR_FINE_SET  = 5'h03;
    localparam logic [4:0] ADDR_I_LO      = 5'h04;
    localparam logic [4:0] ADDR_I_HI      = 5'h05;
    localparam logic [4:0] ADDR_G         = 5'h06;
    localparam logic [4:0] ADDR_ALPHA_N   = 5'h07;
    localparam logic [4:0] ADDR_PHASE_OFS = 5'h08;
    localparam logic [4:0] ADDR_SKEW      = 5'h09;
    localparam logic [4:0] ADDR_FLIP      = 5'h0A;
    localparam logic [4:0] ADDR_GEAR_ACQ  = 5'h0B;
    localparam logic [4:0] ADDR_GEAR_MID  = 5'h0C;
    localparam logic [4:0] ADDR_ALPHA_AM  = 5'h0D;
    localparam logic [4:0] ADDR_ALPHA_TRK = 5'h0E;
    localparam logic [4:0] ADDR_RHO_ACQ   = 5'h0F;
    localparam logic [4:0] ADDR_RHO_MID   = 5'h10;
    localparam logic [4:0] ADDR_RHO_TRK   = 5'h11;
    localparam logic [4:0] ADDR_LOCK_WIN  = 5'h12;
    localparam logic [4:0] ADDR_STATUS    = 5'h13;
    localparam logic [4:0] ADDR_PHI_E     = 5'h14;
    localparam logic [4:0] ADDR_DT        = 5'h15;
    localparam logic [4:0] ADDR_Y         = 5'h16;
    localparam logic [4:0] ADDR_FINE      = 5'h17;
    localparam logic [4:0] ADDR_CAL_INDEX = 5'h18;
    localparam logic [4:0] ADDR_CAL_DATA  = 5'h19;
    localparam logic [4:0] ADDR_BAND_STEP = 5'h1A;
    localparam logic [4:0] ADDR_REPLACED  = 5'h1B;

    localparam logic [4:0] FCW_RESET = 5'd18;

    // Synchronise the write toggle
    logic toggle_meta;
    logic toggle_sync;
    logic toggle_seen;
    logic capture;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            toggle_meta <= 1'b0;
            toggle_sync <= 1'b0;
            toggle_seen <= 1'b0;
        end else begin
            toggle_meta <= toggle;
            toggle_sync <= toggle_meta;
            toggle_seen <= toggle_sync;
        end
    end

    // The tile holds address, data and direction steady while the toggle passes the
    // synchroniser, so they are sampled straight from the pins on the capture edge.
    assign capture = toggle_sync != toggle_seen;

    logic       write_now;
    logic [4:0] addr_q;
    logic [4:0] addr_next;

    assign write_now  = capture && write;
    assign addr_next  = capture ? addr : addr_q;
    assign write_data = wdata;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            addr_q <= '0;
        else
            addr_q <= addr_next;
    end

    // Decode writes to codes held elsewhere
    assign write_band      = write_now && addr == ADDR_BAND;
    assign write_i_lo      = write_now && addr == ADDR_I_LO;
    assign write_i_hi      = write_now && addr == ADDR_I_HI;
    assign write_g         = write_now && addr == ADDR_G;
    assign write_alpha_n   = write_now && addr == ADDR_ALPHA_N;
    assign write_band_step = write_now && addr == ADDR_BAND_STEP;

    // Check the control word
    logic fcw_in_range;
    logic fcw_write;

    assign fcw_in_range = wdata[4:0] >= 5'd12 && wdata[4:0] <= 5'd18 && wdata[15:5] == '0;
    assign fcw_write    = write_now && addr == ADDR_FCW;
    assign fcw_changed  = fcw_write && fcw_in_range && wdata[4:0] != fcw;

    // Write settings

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            loop_enable   <= 1'b1;
            fine_override <= 1'b0;
            cal_bypass    <= 1'b0;
            cal_clear     <= 1'b0;
            fcw           <= FCW_RESET;
            fcw_refused   <= 1'b0;
            fine_set      <= FINE_BITS'(1 << (FINE_BITS - 1));
            phase_offset  <= '0;
            skew          <= 8'd16;
            flip          <= 6'd8;
            gear_acq_len  <= 8'd24;
            gear_mid_len  <= 8'd12;
            alpha_acq     <= 8'd72;
            alpha_mid     <= 8'd64;
            alpha_trk     <= 8'd54;
            rho_acq       <= 12'd64;
            rho_mid       <= 12'd48;
            rho_trk       <= 12'd24;
            lock_window   <= 8'd2;
            loss_window   <= 8'd8;
            cal_word      <= '0;
            cal_field     <= '0;
        end else begin
            cal_clear <= 1'b0;
            if (fcw_write)
                fcw_refused <= !fcw_in_range;
            if (write_now) begin
                case (addr)
                    ADDR_CTRL:      {cal_clear, cal_bypass, fine_override, loop_enable} <= wdata[3:0];
                    ADDR_FCW:       if (fcw_in_range) fcw <= wdata[4:0];
                    ADDR_FINE_SET:  fine_set <= wdata[FINE_BITS-1:0];
                    ADDR_PHASE_OFS: phase_offset <= wdata;
                    ADDR_SKEW:      skew <= wdata[7:0];
                    ADDR_FLIP:      flip <= wdata[5:0];
                    ADDR_GEAR_ACQ:  gear_acq_len <= wdata[7:0];
                    ADDR_GEAR_MID:  gear_mid_len <= wdata[7:0];
                    ADDR_ALPHA_AM:  {alpha_mid, alpha_acq} <= wdata;
                    ADDR_ALPHA_TRK: alpha_trk <= wdata[7:0];
                    ADDR_RHO_ACQ:   rho_acq <= wdata[11:0];
                    ADDR_RHO_MID:   rho_mid <= wdata[11:0];
                    ADDR_RHO_TRK:   rho_trk <= wdata[11:0];
                    ADDR_LOCK_WIN:  {loss_window, lock_window} <= wdata;
                    ADDR_CAL_INDEX: {cal_field, cal_word} <= {wdata[6:4], wdata[2:0]};
                    default: ;
                endcase
            end
        end
    end

    // Select the read-back
    logic [15:0] read_word;

    always_comb begin
        case (addr_next)
            ADDR_CTRL:      read_word = {12'd0, 1'b0, cal_bypass, fine_override, loop_enable};
            ADDR_FCW:       read_word = {11'd0, fcw};
            ADDR_BAND:      read_word = {9'd0, band_word};
            ADDR_FINE_SET:  read_word = 16'(fine_set);
            ADDR_I_LO:      read_word = integral[15:0];
            ADDR_I_HI:      read_word = integral[31:16];
            ADDR_G:         read_word = g;
            ADDR_ALPHA_N:   read_word = {4'd0, alpha_n};
            ADDR_PHASE_OFS: read_word = phase_offset;
            ADDR_SKEW:      read_word = {8'd0, skew};
            ADDR_FLIP:      read_word = {10'd0, flip};
            ADDR_GEAR_ACQ:  read_word = {8'd0, gear_acq_len};
            ADDR_GEAR_MID:  read_word = {8'd0, gear_mid_len};
            ADDR_ALPHA_AM:  read_word = {alpha_mid, alpha_acq};
            ADDR_ALPHA_TRK: read_word = {8'd0, alpha_trk};
            ADDR_RHO_ACQ:   read_word = {4'd0, rho_acq};
            ADDR_RHO_MID:   read_word = {4'd0, rho_mid};
            ADDR_RHO_TRK:   read_word = {4'd0, rho_trk};
            ADDR_LOCK_WIN:  read_word = {loss_window, lock_window};
            ADDR_STATUS:    read_word = status;
            ADDR_PHI_E:     read_word = phi_readback;
            ADDR_DT:        read_word = dt_readback;
            ADDR_Y:         read_word = y_readback;
            ADDR_FINE:      read_word = 16'(fine_word);
            ADDR_CAL_INDEX: read_word = {9'd0, cal_field, 1'b0, cal_word};
            ADDR_CAL_DATA:  read_word = cal_data;
            ADDR_BAND_STEP: read_word = band_step;
            ADDR_REPLACED:  read_word = replaced;
            default:        read_word = '0;
        endcase
    end

    // Register the read data, so the port never shows a decoder glitch
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            rdata <= '0;
        else
            rdata <= read_word;
    end

endmodule
