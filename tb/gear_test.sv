// Gear shift test at a constant phase error

`timescale 1ps/1fs

module gear_test;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b1;
    logic        sleep = 1'b1;
    logic        reg_toggle = 1'b0;
    logic        reg_write = 1'b0;
    logic [4:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic [47:0] tdc_q = '0;
    logic [4:0]  cnt_q = '0;
    logic        dco_en;
    logic [6:0]  band_pins;
    logic [126:0] fine_pins;

    localparam int STEPS = 44;

    int failures = 0;
    int cases = 0;

    pll_ctrl dut (.*);

    always #2000 clk_ref = !clk_ref;

    `include "bus_tasks.svh"

    task automatic check(input string name, input bit ok);
        cases++;
        if (!ok) begin
            failures++;
            $display("FAIL %s", name);
        end
    endtask

    // Step the count by FCW each cycle and hold the TDC at dT_R 1
    always @(posedge clk_ref) begin
        #100;
        tdc_q = {{41{1'b1}}, 6'b000000, 1'b1};
        cnt_q = cnt_q + 5'd18;
    end

    initial begin
        real y_log[STEPS];
        real phi_log[STEPS];
        int  gear_log[STEPS];
        real rho_log[STEPS];
        real alpha_log[STEPS];
        real g;
        real excess;
        real unscaled;
        int  taken;
        int  shifts;

        apply_reset();

        // Offset the lock phase by 0.4 UI, so that phi_E stays near 0.96 UI
        // Bypass calibration, and keep the band still with a zero band step
        write_reg(5'h00, 16'h0005);
        write_reg(5'h1a, 16'd0);
        write_reg(5'h08, 16'd26214);
        g = real'(dut.g) / 64.0;

        @(negedge clk_ref);
        sleep = 1'b0;

        taken = 0;
        while (taken < STEPS) begin
            @(negedge clk_ref);
            #1;
            if (dut.pd_step) begin
                y_log[taken]     = dut.y / 4194304.0;
                phi_log[taken]   = dut.phi_e / 65536.0;
                gear_log[taken]  = int'(dut.gear_now);
                rho_log[taken]   = dut.u_filter.rho_now / 4096.0;
                alpha_log[taken] = dut.u_filter.alpha_now / 256.0;
                taken++;
            end
        end

        // Take off the integral ramp and look for a step in what is left
        shifts = 0;
        for (int j = 1; j < STEPS; j++) begin
            excess = y_log[j] - y_log[j - 1] - g * rho_log[j] * phi_log[j];
            $display("cycle %2d gear %0d phi_E %.4f UI y %8.3f LSB step %6.3f LSB",
                     j, gear_log[j], phi_log[j], y_log[j], excess);
            check($sformatf("no jump at cycle %0d", j), excess < 1.0 && excess > -1.0);
            if (gear_log[j] != gear_log[j - 1]) begin
                shifts++;
                unscaled = g * (alpha_log[j] - alpha_log[j - 1]) * phi_log[j];
                $display("shift %0d -> %0d at cycle %0d: y moved %.3f LSB beyond the ramp, %.3f LSB without rescale",
                         gear_log[j - 1], gear_log[j], j, excess, unscaled);
                check("shift would show without rescale", unscaled > 1.0 || unscaled < -1.0);
            end
        end
        check("two shifts", shifts == 2);
        check("shift cycles", gear_log[23] == 0 && gear_log[24] == 1 && gear_log[35] == 1 && gear_log[36] == 2);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "gear_test failed");
        $finish;
    end

endmodule
