// Controller register block

`timescale 1ps/1ps

module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        we,
    input  logic [4:0]  addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,

    output logic        loop_enable,
    output logic        fine_override,
    output logic [4:0]  fcw,
    output logic [5:0]  fine_ovr,
    output logic [15:0] g,
    output logic [11:0] alpha_n,
    output logic [15:0] phase_offset,
    output logic [5:0]  skew,
    output logic [7:0]  gear_acq_len,
    output logic [7:0]  gear_mid_len,
    output logic [7:0]  alpha_acq,
    output logic [7:0]  alpha_mid,
    output logic [7:0]  alpha_trk,
    output logic [11:0] rho_acq,
    output logic [11:0] rho_mid,
    output logic [11:0] rho_trk,

    output logic        write_band,
    output logic        write_i_lo,
    output logic        write_i_hi,
    output logic        write_g,

    input  logic [6:0]  band_word,
    input  logic [5:0]  fine_word,
    input  logic [31:0] integral,
    input  logic        running,
    input  logic [1:0]  gear,
    input  logic        dco_en,
    input  logic        rise_missing,
    input  logic        fall_missing,
    input  logic [15:0] phi_readback,
    input  logic [15:0] dt_readback,
    input  logic [15:0] y_readback
);

    // Addresses
    localparam logic [4:0] ADDR_CTRL      = 5'h00;
    localparam logic [4:0] ADDR_FCW       = 5'h01;
    localparam logic [4:0] ADDR_BAND      = 5'h02;
    localparam logic [4:0] ADDR_FINE_OVR  = 5'h03;
    localparam logic [4:0] ADDR_I_LO      = 5'h04;
    localparam logic [4:0] ADDR_I_HI      = 5'h05;
    localparam logic [4:0] ADDR_G         = 5'h06;
    localparam logic [4:0] ADDR_ALPHA_N   = 5'h07;
    localparam logic [4:0] ADDR_PHASE_OFS = 5'h08;
    localparam logic [4:0] ADDR_SKEW      = 5'h09;
    localparam logic [4:0] ADDR_GEAR_ACQ  = 5'h0A;
    localparam logic [4:0] ADDR_GEAR_MID  = 5'h0B;
    localparam logic [4:0] ADDR_ALPHA_AM  = 5'h0C;
    localparam logic [4:0] ADDR_ALPHA_TRK = 5'h0D;
    localparam logic [4:0] ADDR_RHO_ACQ   = 5'h0E;
    localparam logic [4:0] ADDR_RHO_MID   = 5'h0F;
    localparam logic [4:0] ADDR_RHO_TRK   = 5'h10;
    localparam logic [4:0] ADDR_STATUS    = 5'h11;
    localparam logic [4:0] ADDR_PHI_E     = 5'h12;
    localparam logic [4:0] ADDR_DT        = 5'h13;
    localparam logic [4:0] ADDR_Y         = 5'h14;

    // Reset values
    localparam logic [4:0]  FCW_RESET     = 5'd18;
    localparam logic [5:0]  FINE_RESET    = 6'd32;
    localparam logic [15:0] G_RESET       = 16'd8000;
    localparam logic [11:0] ALPHA_N_RESET = 12'd1180;
    localparam logic [5:0]  SKEW_RESET    = 6'd6;

    logic fcw_in_range;

    assign fcw_in_range = (wdata[4:0] >= 5'd12) && (wdata[4:0] <= 5'd18) && (wdata[15:5] == '0);

    // Decode write strobes for codes held elsewhere
    assign write_band = we && (addr == ADDR_BAND);
    assign write_i_lo = we && (addr == ADDR_I_LO);
    assign write_i_hi = we && (addr == ADDR_I_HI);
    assign write_g    = we && (addr == ADDR_G);

    // Write settings
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            loop_enable   <= 1'b1;
            fine_override <= 1'b0;
            fcw           <= FCW_RESET;
            fine_ovr      <= FINE_RESET;
            g             <= G_RESET;
            alpha_n       <= ALPHA_N_RESET;
            phase_offset  <= '0;
            skew          <= SKEW_RESET;
            gear_acq_len  <= 8'd24;
            gear_mid_len  <= 8'd12;
            alpha_acq     <= 8'd72;
            alpha_mid     <= 8'd64;
            alpha_trk     <= 8'd54;
            rho_acq       <= 12'd64;
            rho_mid       <= 12'd48;
            rho_trk       <= 12'd24;
        end else if (we) begin
            case (addr)
                ADDR_CTRL:      {fine_override, loop_enable} <= wdata[1:0];
                ADDR_FCW:       if (fcw_in_range) fcw <= wdata[4:0];
                ADDR_FINE_OVR:  fine_ovr <= wdata[5:0];
                ADDR_G:         g <= wdata;
                ADDR_ALPHA_N:   alpha_n <= wdata[11:0];
                ADDR_PHASE_OFS: phase_offset <= wdata;
                ADDR_SKEW:      skew <= wdata[5:0];
                ADDR_GEAR_ACQ:  gear_acq_len <= wdata[7:0];
                ADDR_GEAR_MID:  gear_mid_len <= wdata[7:0];
                ADDR_ALPHA_AM:  {alpha_mid, alpha_acq} <= wdata;
                ADDR_ALPHA_TRK: alpha_trk <= wdata[7:0];
                ADDR_RHO_ACQ:   rho_acq <= wdata[11:0];
                ADDR_RHO_MID:   rho_mid <= wdata[11:0];
                ADDR_RHO_TRK:   rho_trk <= wdata[11:0];
                default: ;
            endcase
        end
    end

    // Flag a refused word until the next accepted one
    logic fcw_refused_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            fcw_refused_q <= 1'b0;
        else if (we && addr == ADDR_FCW)
            fcw_refused_q <= !fcw_in_range;
    end

    // Read back
    always_comb begin
        case (addr)
            ADDR_CTRL:      rdata = {14'd0, fine_override, loop_enable};
            ADDR_FCW:       rdata = {11'd0, fcw};
            ADDR_BAND:      rdata = {9'd0, band_word};
            ADDR_FINE_OVR:  rdata = {10'd0, fine_word};
            ADDR_I_LO:      rdata = integral[15:0];
            ADDR_I_HI:      rdata = integral[31:16];
            ADDR_G:         rdata = g;
            ADDR_ALPHA_N:   rdata = {4'd0, alpha_n};
            ADDR_PHASE_OFS: rdata = phase_offset;
            ADDR_SKEW:      rdata = {10'd0, skew};
            ADDR_GEAR_ACQ:  rdata = {8'd0, gear_acq_len};
            ADDR_GEAR_MID:  rdata = {8'd0, gear_mid_len};
            ADDR_ALPHA_AM:  rdata = {alpha_mid, alpha_acq};
            ADDR_ALPHA_TRK: rdata = {8'd0, alpha_trk};
            ADDR_RHO_ACQ:   rdata = {4'd0, rho_acq};
            ADDR_RHO_MID:   rdata = {4'd0, rho_mid};
            ADDR_RHO_TRK:   rdata = {4'd0, rho_trk};
            ADDR_STATUS:    rdata = {9'd0, fall_missing, rise_missing, dco_en, gear, fcw_refused_q, running};
            ADDR_PHI_E:     rdata = phi_readback;
            ADDR_DT:        rdata = dt_readback;
            ADDR_Y:         rdata = y_readback;
            default:        rdata = '0;
        endcase
    end

endmodule
