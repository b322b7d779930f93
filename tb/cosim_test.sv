// Cosimulation wrapper test

`timescale 1ps/1fs

module cosim_test;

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

    logic [77:0] din;
    logic [70:0] dout;

    localparam int EDGES = 64;

    int failures = 0;
    int cases = 0;

    assign din = {cnt_q, tdc_q, reg_wdata, reg_addr, reg_we, sleep, rst_n, clk_ref};
    assign {dco_en, band_pins, fine_pins} = dout;
    assign reg_rdata = dut.u_ctrl.reg_rdata;

    pll_cosim dut (
        .din_hi   (din[77:62]),
        .din_mid  (din[61:31]),
        .din_lo   (din[30:0]),
        .dout_hi  (dout[70:62]),
        .dout_mid (dout[61:31]),
        .dout_lo  (dout[30:0])
    );

    dco_plant plant (.fref(clk_ref), .dco_en, .fine_pins, .band_pins, .tdc_q, .cnt_q);

    `include "bus_tasks.svh"

    task automatic check(input string name, input bit ok);
        cases++;
        if (!ok) begin
            failures++;
            $display("FAIL %s", name);
        end
    endtask

    // Log the stored state just after every rising edge
    int  gear_log[EDGES];
    int  r_v_log[EDGES];
    int  fine_log[EDGES];
    int  band_log[EDGES];
    int  integral_log[EDGES];
    int  dco_en_log[EDGES];
    int  phi_log[EDGES];
    bit  step_log[EDGES];
    int  edge_index = 0;
    bit  step_pending;

    always @(negedge clk_ref)
        step_pending = dut.u_ctrl.loop_step;

    always @(posedge clk_ref) begin
        #1;
        if (edge_index < EDGES) begin
            gear_log[edge_index]     = int'(dut.u_ctrl.gear);
            r_v_log[edge_index]      = int'(dut.u_ctrl.u_phase.r_v);
            fine_log[edge_index]     = int'(dut.u_ctrl.fine_word);
            band_log[edge_index]     = int'(dut.u_ctrl.band_word);
            integral_log[edge_index] = dut.u_ctrl.integral;
            dco_en_log[edge_index]   = int'(dco_en);
            phi_log[edge_index]      = dut.u_ctrl.phi_last;
            step_log[edge_index]     = step_pending;
        end
        edge_index++;
    end

    initial begin
        int file;
        int fields;
        int lines;
        int cycle, gear, phi, dt_r, dt_f, off, r_v, fine, band, integral, enable;

        apply_reset();
        write_reg(5'h0a, 16'd4);
        write_reg(5'h0b, 16'd4);
        write_reg(5'h02, 16'd65);
        @(negedge clk_ref);
        sleep = 1'b0;
        repeat (30) @(posedge clk_ref);
        #1000;
        sleep = 1'b1;
        repeat (4) @(posedge clk_ref);
        #1000;
        sleep = 1'b0;
        wait (edge_index >= EDGES + 1);

        check("pins reach the plant", plant.band_code == 65 && plant.fine_code == int'(dut.u_ctrl.fine_word));

        // Compare the trace with the logged state, edge by edge
        file = $fopen(`TRACE_FILE, "r");
        check("trace file opens", file != 0);
        lines = 0;
        while (file != 0 && !$feof(file) && lines < EDGES) begin
            fields = $fscanf(file, "%d %d %d %d %d %d %d %d %d %d %d\n",
                             cycle, gear, phi, dt_r, dt_f, off, r_v, fine, band, integral, enable);
            if (fields != 11) begin
                check($sformatf("trace line %0d has 11 fields", lines), 1'b0);
                break;
            end
            check($sformatf("cycle number at line %0d", lines), cycle == lines);
            check($sformatf("state at edge %0d", lines),
                  gear == gear_log[lines] && r_v == r_v_log[lines] && fine == fine_log[lines]
                  && band == band_log[lines] && integral == integral_log[lines]
                  && enable == dco_en_log[lines]);
            if (step_log[lines])
                check($sformatf("phi_E at edge %0d", lines), phi == phi_log[lines]);
            if (lines < 3 || (lines >= 10 && lines < 14) || (lines >= 38 && lines < 48))
                $display("trace %2d: %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d (step %0d)", lines,
                         cycle, gear, phi, dt_r, dt_f, off, r_v, fine, band, integral, enable,
                         step_log[lines]);
            lines++;
        end
        check("a trace line for every edge", lines == EDGES);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "cosim_test failed");
        $finish;
    end

endmodule
