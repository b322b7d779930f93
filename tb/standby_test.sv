// Standby test on the behavioural plant

`timescale 1ps/1fs

module standby_test;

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

    localparam int LOCK_LIMIT = 4 * 1180;

    int failures = 0;
    int cases = 0;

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

    // Run loop steps and count those outside 2 taps among the last eight
    task automatic run_steps(input string name, input int steps, output int outside);
        int  taken;
        bit  step_pending;
        taken   = 0;
        outside = 0;
        while (taken < steps) begin
            @(negedge clk_ref);
            step_pending = dut.pd_step;
            @(posedge clk_ref);
            #1;
            if (step_pending) begin
                if (taken >= steps - 8 && (dut.u_phase.phi_last >= LOCK_LIMIT || dut.u_phase.phi_last <= -LOCK_LIMIT))
                    outside++;
                taken++;
            end
        end
        $display("%s: %0d steps, phi_E %.4f UI, FINE %0d, %0d of the last 8 outside 2 taps",
                 name, steps, dut.u_phase.phi_last / 65536.0, dut.fine_word, outside);
    endtask

    initial begin
        logic [126:0] fine_held;
        logic [6:0]  band_held;
        logic [31:0] integral_held;
        logic [15:0] g_held;
        logic [15:0] alpha_n_held;
        logic [15:0] status;
        logic [1:0]  gear_held;
        int          outside;
        int          edges;

        apply_reset();
        write_reg(5'h00, 16'h0005);
        write_reg(5'h09, 16'd25);
        write_reg(5'h0b, 16'd4);
        write_reg(5'h0c, 16'd4);

        $display("== Lock before standby");
        @(negedge clk_ref);
        sleep = 1'b0;
        run_steps("first lock", 24, outside);
        check("locked before standby", outside == 0);

        // Assert sleep in mid-cycle; the loop runs two more edges and parks on the third
        $display("== Standby");
        @(posedge clk_ref);
        #1000;
        sleep = 1'b1;
        repeat (2) @(posedge clk_ref);
        #1;
        check("DCO_EN high for two edges after sleep", dco_en == 1'b1);
        fine_held     = fine_pins;
        band_held     = band_pins;
        integral_held = dut.integral;
        g_held        = dut.g;
        alpha_n_held  = 16'(dut.alpha_n);
        gear_held     = dut.gear;
        @(posedge clk_ref);
        #1;
        check("DCO_EN low on the third edge after sleep", dco_en == 1'b0);

        edges = 0;
        repeat (10) begin
            @(posedge clk_ref);
            #1;
            edges++;
            check($sformatf("DCO_EN low while asleep, edge %0d", edges), dco_en == 1'b0);
            check($sformatf("codes held while asleep, edge %0d", edges),
                  fine_pins == fine_held && band_pins == band_held && dut.integral == integral_held
                  && dut.g == g_held && 16'(dut.alpha_n) == alpha_n_held && dut.gear == gear_held);
        end
        read_reg(5'h13, status);
        check("not running while asleep", status[0] == 1'b0);
        check("gear held while asleep", status[5:4] == gear_held);
        check("parked state code", status[15:12] == 4'd0);

        // Wake and check DCO_EN, then the held codes until the re-zero edge
        $display("== Wake");
        #1000;
        sleep = 1'b0;
        repeat (2) @(posedge clk_ref);
        #1;
        check("DCO_EN low for two edges after wake", dco_en == 1'b0);
        @(posedge clk_ref);
        #1;
        check("DCO_EN high on the third edge after wake", dco_en == 1'b1);
        check("start state", dut.state == 4'd1);
        check("codes held at the wake edge", fine_pins == fine_held && dut.integral == integral_held);
        @(posedge clk_ref);
        #1;
        check("codes held until re-zero", fine_pins == fine_held && dut.integral == integral_held);
        check("re-zero state", dut.state == 4'd2);
        @(posedge clk_ref);
        #1;
        check("tracking after re-zero", dut.state == 4'd7);
        check("acquisition gear after re-zero", dut.gear == 2'd0);
        run_steps("relock", 24, outside);
        check("relocked after wake", outside == 0);

        // Reset with sleep low, which must start the loop by itself and calibrate
        // from an empty table
        $display("== Reset with sleep low");
        apply_reset();
        check("DCO parked after reset", dco_en == 1'b0);
        edges = 0;
        while (!dut.locked && edges < 600) begin
            @(posedge clk_ref);
            #1;
            edges++;
        end
        $display("cold lock from reset after %0d cycles", edges);
        check("cold lock from reset", dut.locked);
        run_steps("lock from reset", 24, outside);
        check("locked from reset", outside == 0);

        check("thermometer pins", plant.bad_codes == 0);
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "standby_test failed");
        $finish;
    end

endmodule
