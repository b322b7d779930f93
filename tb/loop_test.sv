// Closed loop on the behavioural plant

`timescale 1ps/1fs

module loop_test;

    logic        clk_ref;
    logic        rst_n = 1'b1;
    logic        sleep = 1'b1;
    logic        reg_we = 1'b0;
    logic [4:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic [47:0] tdc_q;
    logic [4:0]  cnt_q;
    logic        dco_en;
    logic [6:0]  band_pins;
    logic [62:0] fine_pins;

    localparam int ALPHA_N    = 1180;
    localparam int LOCK_LIMIT = 4 * ALPHA_N;
    localparam int STEPS      = 40;

    int failures = 0;
    int cases = 0;

    int phi_log[STEPS];
    int fine_log[STEPS];
    int gear_log[STEPS];

    pll_ctrl dut (.clk_ref, .rst_n, .sleep, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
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
    task automatic run_scenario(input string name, input real f0_hz, input real step_ui);
        int  settled;
        int  taken;
        int  fine_sum;
        real fine_mean;
        bit  step_pending;

        $display("== %s: f0 %.4f GHz, reference step %.2f UI", name, f0_hz * 1.0e-9, step_ui);
        @(negedge clk_ref);
        sleep = 1'b1;
        repeat (2) @(posedge clk_ref);
        plant.f0_hz = f0_hz;
        write_reg(5'h00, 16'h0001);
        write_reg(5'h01, 16'd18);
        write_reg(5'h02, 16'd64);
        write_reg(5'h06, 16'd8000);
        write_reg(5'h07, 16'(ALPHA_N));
        write_reg(5'h08, 16'd0);
        write_reg(5'h09, 16'd6);
        write_reg(5'h0a, 16'd4);
        write_reg(5'h0b, 16'd4);
        write_reg(5'h0e, 16'd0);
        write_reg(5'h04, 16'd16777);
        write_reg(5'h05, 16'd0);

        // Wake, and delay every reference edge from the second after re-zero on
        @(negedge clk_ref);
        sleep = 1'b0;
        @(posedge dco_en);
        #10;
        plant.step_ui   = step_ui;
        plant.step_edge = plant.edge_count + 2;

        taken = 0;
        while (taken < STEPS) begin
            @(negedge clk_ref);
            step_pending = dut.loop_step;
            @(posedge clk_ref);
            #1;
            if (step_pending) begin
                phi_log[taken]  = dut.u_phase.phi_last;
                fine_log[taken] = int'(dut.fine_word);
                gear_log[taken] = int'(dut.gear);
                $display("cycle %2d gear %0d phi_E %8.4f UI %6.2f taps FINE %2d I %8.5f UI",
                         taken, gear_log[taken], phi_log[taken] / 65536.0,
                         phi_log[taken] / (2.0 * ALPHA_N), fine_log[taken],
                         dut.integral / 65536.0);
                taken++;
            end
        end

        // Find the first cycle from which eight in a row stay within 2 taps
        settled = -1;
        for (int j = 1; j + 8 <= STEPS && settled < 0; j++) begin
            bit all_inside;
            all_inside = 1'b1;
            for (int k = j; k < j + 8; k++)
                if (phi_log[k] >= LOCK_LIMIT || phi_log[k] <= -LOCK_LIMIT) all_inside = 1'b0;
            if (all_inside) settled = j;
        end

        fine_sum = 0;
        for (int j = STEPS - 16; j < STEPS; j++)
            fine_sum += fine_log[j];
        fine_mean = fine_sum / 16.0;

        $display("%s: first phi_E after the step %.4f UI, settled %0d cycles after the step, FINE mean %.2f",
                 name, phi_log[1] / 65536.0, settled - 1, fine_mean);
        check({name, " step seen"}, phi_log[1] - phi_log[0] < -30000 && phi_log[1] - phi_log[0] > -55000);
        check({name, " settled within 16 cycles"}, settled >= 1 && settled - 1 <= 16);
        for (int j = 17; j < STEPS; j++)
            check($sformatf("%s within 2 taps at cycle %0d", name, j),
                  phi_log[j] < LOCK_LIMIT && phi_log[j] > -LOCK_LIMIT);
        check({name, " tracking gear"}, gear_log[STEPS - 1] == 2);
        check({name, " FINE at the lock word"},
              fine_mean > (4.5e9 - f0_hz) / 2.0e6 - 1.0 && fine_mean < (4.5e9 - f0_hz) / 2.0e6 + 1.0);
        check({name, " thermometer pins"}, plant.bad_codes == 0);
    endtask

    initial begin
        apply_reset();

        run_scenario("lock word 32", 4.436e9, -0.65);
        run_scenario("preset 1 MHz high", 4.437e9, -0.65);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "loop_test failed");
        $finish;
    end

endmodule
