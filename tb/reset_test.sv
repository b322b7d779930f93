// Reset test for unknown outputs

`timescale 1ps/1ps

module reset_test;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b1;
    logic        sleep = 1'b0;
    logic        reg_toggle = 1'b0;
    logic        reg_write = 1'b0;
    logic [4:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic [47:0] tdc_q = {{39{1'b1}}, {6{1'b0}}, 3'b111};
    logic [4:0]  cnt_q = '0;
    logic        dco_en;
    logic [6:0]  band_pins;
    logic [126:0] fine_pins;

    int unknown_outputs = 0;

    pll_ctrl dut (.*);

    always #2000 clk_ref = !clk_ref;

    // Step the count by FCW so that the loop runs on a steady phase
    always @(posedge clk_ref) begin
        #100;
        cnt_q <= cnt_q + 5'd18;
    end

    // Count unknown bits on every output, over every read address
    task automatic scan(input string when);
        int found;
        found = 0;
        for (int bit_index = 0; bit_index < 127; bit_index++)
            if ($isunknown(fine_pins[bit_index])) found++;
        for (int bit_index = 0; bit_index < 7; bit_index++)
            if ($isunknown(band_pins[bit_index])) found++;
        if ($isunknown(dco_en)) found++;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            if ($isunknown(reg_rdata[bit_index])) found++;
        if (rst_n) begin
            for (int addr = 0; addr < 32; addr++) begin
                @(negedge clk_ref);
                reg_addr   = 5'(addr);
                reg_toggle = !reg_toggle;
                repeat (3) @(posedge clk_ref);
                #1;
                for (int bit_index = 0; bit_index < 16; bit_index++)
                    if ($isunknown(reg_rdata[bit_index])) found++;
            end
        end
        $display("%s: %0d unknown output bits", when, found);
        unknown_outputs += found;
    endtask

    initial begin
        #100;
        rst_n = 1'b0;
        #5000;
        scan("in reset");
        @(negedge clk_ref);
        rst_n = 1'b1;
        scan("after reset");
        repeat (8) @(negedge clk_ref);
        scan("running");
        repeat (200) @(negedge clk_ref);
        scan("running longer");
        sleep = 1'b1;
        repeat (2) @(negedge clk_ref);
        scan("asleep");
        $display("unknown_outputs = %0d", unknown_outputs);
        if (unknown_outputs != 0)
            $fatal(1, "reset_test failed");
        $finish;
    end

endmodule
