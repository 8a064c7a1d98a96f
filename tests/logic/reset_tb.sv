// Reset test

`timescale 1ns / 1ps

module reset_tb;

    localparam int RUN_CYCLES = 200;

    logic       clk_ref   = 1'b0;
    logic       rst_n     = 1'b1;
    logic       clk_div   = 1'b0;
    logic       reg_we    = 1'b0;
    logic [3:0] reg_addr  = 4'h0;
    logic [7:0] reg_wdata = 8'h00;

    logic [3:0] band;
    logic [3:0] pump;
    logic       hold;
    logic       pdb;
    logic       div_rstb;
    logic [7:0] reg_rdata;
    logic       locked;
    logic       lol;

    logic [7:0] unknown;
    int         cycles;

    sicring_ctrl dut (.*);

    // Clocks: 50 MHz reference, divided clock a little slower
    always #10 clk_ref = ~clk_ref;
    always #10.3 clk_div = ~clk_div;

    // Note every output that is ever X or Z, from the reset on
    task automatic check();
        if (^band === 1'bx)      unknown[0] = 1'b1;
        if (^pump === 1'bx)      unknown[1] = 1'b1;
        if (^hold === 1'bx)      unknown[2] = 1'b1;
        if (^pdb === 1'bx)       unknown[3] = 1'b1;
        if (^div_rstb === 1'bx)  unknown[4] = 1'b1;
        if (^reg_rdata === 1'bx) unknown[5] = 1'b1;
        if (^locked === 1'bx)    unknown[6] = 1'b1;
        if (^lol === 1'bx)       unknown[7] = 1'b1;
    endtask

    initial begin
        unknown = '0;
        #2 rst_n = 1'b0;
        $display("reset test: reset asserted");
        #1 check();
        repeat (5) @(negedge clk_ref) check();
        rst_n = 1'b1;
        $display("reset test: reset released");

        // Run, reading every register address in turn
        for (cycles = 0; cycles < RUN_CYCLES; cycles++) begin
            @(negedge clk_ref);
            reg_addr = 4'(cycles);
            check();
            @(posedge clk_ref);
            #1 check();
        end

        if (unknown[0]) $display("unknown output: band");
        if (unknown[1]) $display("unknown output: pump");
        if (unknown[2]) $display("unknown output: hold");
        if (unknown[3]) $display("unknown output: pdb");
        if (unknown[4]) $display("unknown output: div_rstb");
        if (unknown[5]) $display("unknown output: reg_rdata");
        if (unknown[6]) $display("unknown output: locked");
        if (unknown[7]) $display("unknown output: lol");
        $display("reset test: %0d cycles checked after release", RUN_CYCLES);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
