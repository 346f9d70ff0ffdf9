// ==============================================================================
// reset_test.sv  unknown-output check after reset and mid-run reset
// ==============================================================================

`timescale 1ns/1ps

module reset_test;

    localparam int CHECK_CYCLES = 64;
    localparam int RUN_CYCLES   = 150;

    logic        clk100 = 1'b0;
    logic        rst_n  = 1'b1;
    logic [10:0] count  = 11'd0;
    logic        wide   = 1'b0;
    logic [5:0]  addr;
    logic [5:0]  sweep  = 6'd0;
    logic [5:0]  where  = 6'd0;
    logic [7:0]  wdata  = 8'd0;
    logic        write  = 1'b0;

    logic        count_enable;
    logic        count_clear;
    logic [7:0]  rdata;
    logic [3:0]  band;
    logic [3:0]  p;
    logic [2:0]  trim;
    logic        hold;
    logic        align;
    logic        locked;
    logic        cal_fail;

    int unknown_outputs = 0;
    int checked_edges   = 0;
    bit checking        = 1'b0;

    coeur_lock_controller dut (.*);

    always #5 clk100 = ~clk100;

    // every register is read in turn, apart from write cycles
    assign addr = write ? where : sweep;

    // ------------------------------------------------------------------ plant stand-in
    // A count that falls with the band code gives the search a real path to follow.
    always @(posedge clk100) begin
        count <= 11'd500 - 11'(band) * 11'd6;
        wide  <= band[0];
        sweep <= sweep + 6'd1;
    end

    // ------------------------------------------------------------------ output check
    task automatic check_port(input string name, input logic unknown);
        if (unknown) begin
            unknown_outputs++;
            if (unknown_outputs <= 20)
                $display("unknown output %s at %0t ns", name, $time);
        end
    endtask

    always @(posedge clk100) begin
        if (checking) begin
            checked_edges++;
            check_port("count_enable", $isunknown(count_enable));
            check_port("count_clear",  $isunknown(count_clear));
            check_port("rdata",        $isunknown(rdata));
            check_port("band",         $isunknown(band));
            check_port("p",            $isunknown(p));
            check_port("trim",         $isunknown(trim));
            check_port("hold",         $isunknown(hold));
            check_port("align",        $isunknown(align));
            check_port("locked",       $isunknown(locked));
            check_port("cal_fail",     $isunknown(cal_fail));
        end
    end

    // ------------------------------------------------------------------ register write
    task automatic write_register(input logic [5:0] register, input logic [7:0] value);
        @(negedge clk100);
        where = register;
        wdata = value;
        write = 1'b1;
        @(negedge clk100);
        write = 1'b0;
    endtask

    // ------------------------------------------------------------------ sequence
    initial begin
        // power-up reset
        #2 rst_n = 1'b0;
        #1 checking = 1'b1;
        repeat (3) @(posedge clk100);
        #3 rst_n = 1'b1;
        repeat (CHECK_CYCLES) @(posedge clk100);

        // run a cold start, then reset in the middle of the search
        write_register(6'h00, 8'h01);
        repeat (RUN_CYCLES) @(posedge clk100);
        #2.5 rst_n = 1'b0;
        repeat (2) @(posedge clk100);
        #3 rst_n = 1'b1;
        repeat (CHECK_CYCLES) @(posedge clk100);

        // the same from the preset path, reset inside lock wait
        write_register(6'h00, 8'h0b);
        repeat (40) @(posedge clk100);
        #7 rst_n = 1'b0;
        @(posedge clk100);
        #1 rst_n = 1'b1;
        repeat (CHECK_CYCLES) @(posedge clk100);

        $display("checked_edges = %0d", checked_edges);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
