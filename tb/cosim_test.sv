// Cosimulation wrapper test

`timescale 1ps/1fs

module cosim_test;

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

    logic [78:0] din;
    logic [134:0] dout;

    localparam int EDGES = 64;

    int failures = 0;
    int cases = 0;

    assign din = {cnt_q, tdc_q, reg_wdata, reg_addr, reg_write, reg_toggle, sleep, rst_n, clk_ref};
    assign {dco_en, band_pins, fine_pins} = dout;
    assign reg_rdata = dut.u_ctrl.reg_rdata;

    pll_cosim dut (
        .din_hi   (din[78:62]),
        .din_mid  (din[61:31]),
        .din_lo   (din[30:0]),
        .dout_hi    (dout[134:124]),
        .dout_upper (dout[123:93]),
        .dout_mid   (dout[92:62]),
        .dout_lower (dout[61:31]),
        .dout_lo    (dout[30:0])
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

    // Log the trace signals at every rising edge, and the stored state just after it
    int  sampled_log[EDGES][13];
    int  stored_log[EDGES][6];
    int  edge_index = 0;

    always @(posedge clk_ref) begin
        if (edge_index < EDGES) begin
            sampled_log[edge_index] = '{int'(dut.u_ctrl.trace_state), int'(dut.u_ctrl.trace_gear),
                                        dut.u_ctrl.trace_phi_e, int'(dut.u_ctrl.trace_dt_r),
                                        int'(dut.u_ctrl.trace_dt_f), int'(dut.u_ctrl.trace_edges_off),
                                        int'(dut.u_ctrl.trace_r_v), int'(dut.u_ctrl.trace_fine),
                                        int'(dut.u_ctrl.trace_band), dut.u_ctrl.trace_integral,
                                        int'(dut.u_ctrl.trace_enable), int'(dut.u_ctrl.trace_replaced),
                                        int'(dut.u_ctrl.trace_locked)};
        end
        #1;
        if (edge_index < EDGES) begin
            stored_log[edge_index] = '{int'(dut.u_ctrl.u_phase.r_v), int'(dut.u_ctrl.fine_word),
                                       int'(dut.u_ctrl.band_word), dut.u_ctrl.integral,
                                       int'(dco_en), int'(dut.u_ctrl.locked)};
        end
        edge_index++;
    end

    initial begin
        int file;
        int fields;
        int lines;
        int column[14];
        bit same;

        apply_reset();
        write_reg(5'h00, 16'h0005);
        write_reg(5'h0b, 16'd8);
        write_reg(5'h0c, 16'd4);
        write_reg(5'h02, 16'd65);
        @(negedge clk_ref);
        sleep = 1'b0;
        repeat (30) @(posedge clk_ref);
        #1000;
        sleep = 1'b1;
        repeat (6) @(posedge clk_ref);
        #1000;
        sleep = 1'b0;
        wait (edge_index >= EDGES + 1);

        check("pins reach the plant", plant.band_code == 65 && plant.fine_code == int'(dut.u_ctrl.fine_word));

        // Compare the trace with the logged signals, edge by edge
        file = $fopen(`TRACE_FILE, "r");
        check("trace file opens", file != 0);
        lines = 0;
        while (file != 0 && !$feof(file) && lines < EDGES) begin
            fields = $fscanf(file, "%d %d %d %d %d %d %d %d %d %d %d %d %d %d\n",
                             column[0], column[1], column[2], column[3], column[4], column[5], column[6],
                             column[7], column[8], column[9], column[10], column[11], column[12],
                             column[13]);
            if (fields != 14) begin
                check($sformatf("trace line %0d has 14 fields", lines), 1'b0);
                break;
            end
            check($sformatf("cycle number at line %0d", lines), column[0] == lines);
            same = 1'b1;
            for (int c = 0; c < 13; c++)
                if (column[c + 1] != sampled_log[lines][c]) same = 1'b0;
            check($sformatf("trace signals at edge %0d", lines), same);
            check($sformatf("stored state at edge %0d", lines),
                  column[7] == stored_log[lines][0] && column[8] == stored_log[lines][1]
                  && column[9] == stored_log[lines][2] && column[10] == stored_log[lines][3]
                  && column[11] == stored_log[lines][4] && column[13] == stored_log[lines][5]);
            if (lines < 3 || (lines >= 10 && lines < 14) || (lines >= 38 && lines < 52))
                $display("trace %2d: %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", lines,
                         column[0], column[1], column[2], column[3], column[4], column[5], column[6],
                         column[7], column[8], column[9], column[10], column[11], column[12],
                         column[13]);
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
