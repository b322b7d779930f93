// Register port tasks

// Set up an access, invert the toggle in mid-cycle and wait for the capture edge,
// which is the third rising edge after the toggle
task automatic access_reg(input logic write, input logic [4:0] addr, input logic [15:0] data);
    @(negedge clk_ref);
    reg_write  = write;
    reg_addr   = addr;
    reg_wdata  = data;
    #100;
    reg_toggle = !reg_toggle;
    repeat (3) @(posedge clk_ref);
    #1;
endtask

// Write one register
task automatic write_reg(input logic [4:0] addr, input logic [15:0] data);
    access_reg(1'b1, addr, data);
endtask

// Select a register and read it once the capture edge has refreshed REG_RDATA
task automatic read_reg(input logic [4:0] addr, output logic [15:0] data);
    access_reg(1'b0, addr, 16'h0000);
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
