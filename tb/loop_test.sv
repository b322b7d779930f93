// Closed loop on the behavioural plant

`timescale 1ps/1fs

module loop_test;

    logic        clk_ref;
    logic        rst_n = 1'b1;
    logic        sleep = 1'b1;
    logic        reg_toggle = 1'b0;
    logic        reg_write = 1'b0;
    logic [4:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic [47:0] tdc_q;
    logic [4:0]  cnt_q;
    logic        dco_en;
    logic [6:0]  band_pins;
    logic [126:0] fine_pins;

    localparam int ALPHA_N    = 1180;
    localparam int STEPS      = 40;

    int failures = 0;
    int cases = 0;

    int phi_log[STEPS];
    int fine_log[STEPS];
    int gear_log[STEPS];

    pll_ctrl dut (.clk_ref, .rst_n, .sleep, .reg_toggle, .reg_write, .reg_addr, .reg_wdata, .reg_rdata,
                  .tdc_q, .cnt_q, .dco_en, .band_pins, .fine_pins);

    dco_plant plant (.fref(clk_ref), .dco_en, .fine_pins, .band_pins, .tdc_q, .cnt_q);

    `include "bus_tasks.svh"

    task automatic check(input string name, input bit ok);
        cases++;
        if (!ok) begin
            failures++;
            $display("FAIL %s", name);
        end
    endtask

    // Preset the codes while parked, then wake with a reference step after re-zero
    task automatic run_scenario(input string name, input real f0_hz, input real step_ui,
                                input bit into_window, input int limit_taps);
        int  settled;
        int  limit;
        int  taken;
        int  fine_sum;
        real fine_mean;
        bit  step_pending;
        bit  replaced_now;

        $display("== %s: f0 %.4f GHz, reference step %.2f UI", name, f0_hz * 1.0e-9, step_ui);
        @(negedge clk_ref);
        sleep = 1'b1;
        repeat (2) @(posedge clk_ref);
        plant.f0_hz = f0_hz;
        write_reg(5'h00, 16'h0005);
        write_reg(5'h01, 16'd18);
        write_reg(5'h02, 16'd64);
        write_reg(5'h06, 16'd16000);
        write_reg(5'h07, 16'(ALPHA_N));
        write_reg(5'h08, 16'd0);
        write_reg(5'h09, 16'd25);
        write_reg(5'h0b, 16'd8);
        write_reg(5'h0c, 16'd4);
        write_reg(5'h0f, 16'd0);
        write_reg(5'h04, 16'd16777);
        write_reg(5'h05, 16'd0);

        // Wake, and step the reference from the first sample after re-zero on
        @(negedge clk_ref);
        sleep = 1'b0;
        while (dut.state != 4'd7) begin
            @(posedge clk_ref);
            #10;
        end
        plant.step_ui   = step_ui;
        plant.step_edge = plant.edge_count + 1;
        phi_log[0]  = dut.u_phase.phi_last;
        fine_log[0] = int'(dut.fine_word);
        gear_log[0] = int'(dut.gear);
        $display("re-zero   phi_E %8.4f UI", phi_log[0] / 65536.0);

        taken = 1;
        while (taken < STEPS) begin
            @(negedge clk_ref);
            #1;
            step_pending = dut.pd_step;
            replaced_now = dut.trace_replaced;
            @(posedge clk_ref);
            #1;
            if (step_pending) begin
                phi_log[taken]  = dut.u_phase.phi_last;
                fine_log[taken] = int'(dut.fine_word);
                gear_log[taken] = int'(dut.gear);
                $display("cycle %2d gear %0d phi_E %8.4f UI %6.2f taps FINE %2d I %8.5f UI%s",
                         taken, gear_log[taken], phi_log[taken] / 65536.0,
                         phi_log[taken] / (2.0 * ALPHA_N), fine_log[taken],
                         dut.integral / 65536.0, replaced_now ? " replaced" : "");
                taken++;
            end
        end

        // Find the first cycle from which eight in a row stay within the limit
        limit = 2 * ALPHA_N * limit_taps;
        settled = -1;
        for (int j = 2; j + 8 <= STEPS && settled < 0; j++) begin
            bit all_inside;
            all_inside = 1'b1;
            for (int k = j; k < j + 8; k++)
                if (phi_log[k] >= limit || phi_log[k] <= -limit) all_inside = 1'b0;
            if (all_inside) settled = j;
        end

        fine_sum = 0;
        for (int j = STEPS - 16; j < STEPS; j++)
            fine_sum += fine_log[j];
        fine_mean = fine_sum / 16.0;

        $display("%s: first phi_E after the step %.4f UI, settled %0d cycles after the step, FINE mean %.2f",
                 name, phi_log[2] / 65536.0, settled - 2, fine_mean);
        if (into_window)
            check({name, " replaced at least one sample"}, dut.replaced >= 1);
        else
            check({name, " step seen"}, phi_log[2] - phi_log[1] < -30000 && phi_log[2] - phi_log[1] > -55000);
        check({name, " settled within 16 cycles"}, settled >= 2 && settled - 2 <= 16);
        for (int j = 17; j < STEPS; j++)
            check($sformatf("%s within %0d taps at cycle %0d", name, limit_taps, j),
                  phi_log[j] < limit && phi_log[j] > -limit);
        check({name, " tracking gear"}, gear_log[STEPS - 1] == 2);
        check({name, " FINE at the lock word"},
              fine_mean > (4.5e9 - f0_hz) / 1.0e6 - 1.0 && fine_mean < (4.5e9 - f0_hz) / 1.0e6 + 1.0);
        check({name, " thermometer pins"}, plant.bad_codes == 0);
    endtask

    initial begin
        apply_reset();

        run_scenario("lock word 64", 4.436e9, -0.5, 1'b0, 2);
        run_scenario("preset 1 MHz high", 4.437e9, -0.5, 1'b0, 2);

        // The long middle gear of this step leaves the integral 3 taps off for a while
        run_scenario("advance through the count flip", 4.436e9, 0.65, 1'b1, 4);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "loop_test failed");
        $finish;
    end

endmodule
