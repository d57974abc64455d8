`timescale 1ns/1ps

// Outputs of mbist after reset, with dout unknown throughout

module mbist_reset_tb;

    logic        clk = 1'b0;
    logic        clock_on = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [15:0] sram_dout = 16'hxxxx;
    logic [3:0]  sram_a;
    logic [15:0] sram_din;
    logic        sram_we;
    logic        busy;
    logic        done;
    logic        fail;
    logic [3:0]  fail_addr;
    logic [15:0] fail_bits;
    logic [2:0]  fail_element;
    logic        fail_background;

    always #10 if (clock_on) clk = ~clk;

    mbist dut (
        .clk, .rst_n, .start, .sram_a, .sram_din, .sram_we, .sram_dout,
        .busy, .done, .fail, .fail_addr, .fail_bits, .fail_element, .fail_background
    );

    // one flag per output bit, set at the first check that finds it unknown
    logic [47:0] unknown = '0;

    task automatic look(input string moment, input string name, input int offset, input int width,
                        input logic [15:0] value);
        for (int index = 0; index < width; index++)
            if (value[index] !== 1'b0 && value[index] !== 1'b1) begin
                $display("unknown: %s[%0d] is %b %s", name, index, value[index], moment);
                unknown[offset + index] = 1'b1;
            end
    endtask

    task automatic check(input string moment);
        look(moment, "sram_a", 0, 4, sram_a);
        look(moment, "sram_din", 4, 16, sram_din);
        look(moment, "sram_we", 20, 1, sram_we);
        look(moment, "busy", 21, 1, busy);
        look(moment, "done", 22, 1, done);
        look(moment, "fail", 23, 1, fail);
        look(moment, "fail_addr", 24, 4, fail_addr);
        look(moment, "fail_bits", 28, 16, fail_bits);
        look(moment, "fail_element", 44, 3, fail_element);
        look(moment, "fail_background", 47, 1, fail_background);
    endtask

    initial begin
        // asynchronous reset alone
        #5 rst_n = 1'b0;
        #3 check("after reset with the clock stopped");

        // reset held over clock edges with start high
        start = 1'b1;
        clock_on = 1'b1;
        repeat (3) @(negedge clk);
        #1 check("after 3 clock cycles in reset with start high");

        // released with start low
        start = 1'b0;
        #4 rst_n = 1'b1;
        repeat (4) @(negedge clk);
        #1 check("4 cycles after reset was released with start low");

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
