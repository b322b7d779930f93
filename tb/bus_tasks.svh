// Register port tasks

// Write one register at the next rising edge
task automatic write_reg(input logic [4:0] addr, input logic [15:0] data);
    @(negedge clk_ref);
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(posedge clk_ref);
    #1;
    reg_we    = 1'b0;
endtask

// Read one register between edges
task automatic read_reg(input logic [4:0] addr, output logic [15:0] data);
    reg_addr = addr;
    #1;
    data = reg_rdata;
endtask

// Pulse reset across two rising edges, because a two-state simulator sees no
// falling edge on a reset that starts low
task automatic apply_reset();
    rst_n = 1'b1;
    #100;
    rst_n = 1'b0;
    repeat (2) @(posedge clk_ref);
    #100;
    rst_n = 1'b1;
endtask
