`timescale 1ns/1ps

// Reset and start control of mbist, with dout unknown until the array is connected

module mbist_reset_tb;

    localparam int BUSY_CYCLES = 320;
    localparam int DONE_EDGE = 321;
    localparam int EDGE_LIMIT = 400;

    logic        clk = 1'b0;
    logic        clock_on = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic        connected = 1'b0;
    logic [15:0] array_dout;
    logic [15:0] sram_dout;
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

    sram_array array (.clk, .a(sram_a), .din(sram_din), .we(sram_we), .dout(array_dout));

    assign sram_dout = connected ? array_dout : 16'hxxxx;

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

    // control checks that went wrong
    int misses = 0;

    task automatic miss(input string text);
        misses++;
        $display("miss: %s", text);
    endtask

    // reset sets every output to 0, which leaves the macro reading word 0
    task automatic expect_reset(input string moment);
        if ({sram_a, sram_din, sram_we} !== '0)
            miss($sformatf("sram_a %h, sram_din %h, sram_we %b %s", sram_a, sram_din, sram_we, moment));
        if ({busy, done, fail} !== '0)
            miss($sformatf("busy %b, done %b, fail %b %s", busy, done, fail, moment));
        if ({fail_addr, fail_bits, fail_element, fail_background} !== '0)
            miss($sformatf("fail_addr %h, fail_bits %h, fail_element %0d, fail_background %b %s",
                           fail_addr, fail_bits, fail_element, fail_background, moment));
    endtask

    // operations of the run, taken at the rising edges while busy
    int          operations = 0;
    logic [20:0] first_operations [16];

    always @(posedge clk)
        if (busy === 1'b1) begin
            if (operations < 16)
                first_operations[operations] = {sram_we, sram_a, sram_din};
            operations++;
        end

    // One run against the array, looked at 1 ns after each falling edge.
    // Edge 0 takes the start pulse, and each edge set in extra takes
    // another one. Whatever the extra pulses, busy must be high for exactly
    // 320 edges, done must rise at edge 321 with the expected result
    // ({fail, fail_addr, fail_bits, fail_element, fail_background}), and the
    // run must begin with element 1 writing 0x0000 upward from address 0.
    // Once fail is set, it and its fields must hold up to done.
    task automatic timed_run(input string name, input logic [EDGE_LIMIT:0] extra, input logic [24:0] expected);
        int busy_fall;
        int done_rise;
        int fail_rise;
        logic [24:0] latched;
        bit moved;
        busy_fall = -1;
        done_rise = -1;
        fail_rise = -1;
        moved = 0;
        @(negedge clk);
        #1 start = 1'b1;
        operations = 0;
        for (int index = 0; index <= EDGE_LIMIT && done_rise < 0; index++) begin
            @(negedge clk);
            #1 start = index < EDGE_LIMIT && extra[index + 1];
            if (busy !== 1'b1 && busy_fall < 0)
                busy_fall = index;
            if (fail_rise < 0 && fail === 1'b1) begin
                fail_rise = index;
                latched = {fail, fail_addr, fail_bits, fail_element, fail_background};
            end else if (fail_rise >= 0 && !moved
                         && {fail, fail_addr, fail_bits, fail_element, fail_background} !== latched) begin
                miss($sformatf("%s: fail and its fields changed at edge %0d, fail %b to %b, address %h to %h, bits %h to %h, element %0d to %0d, background %b to %b",
                               name, index, latched[24], fail, latched[23:20], fail_addr, latched[19:4], fail_bits,
                               latched[3:1], fail_element, latched[0], fail_background));
                moved = 1;
            end
            if (done === 1'b1)
                done_rise = index;
            else if (done !== 1'b0)
                miss($sformatf("%s: done is %b at edge %0d", name, done, index));
        end
        start = 1'b0;

        if (busy_fall != BUSY_CYCLES)
            miss($sformatf("%s: busy fell at edge %0d, expected %0d", name, busy_fall, BUSY_CYCLES));
        if (done_rise != DONE_EDGE)
            miss($sformatf("%s: done rose at edge %0d, expected %0d", name, done_rise, DONE_EDGE));
        if (operations != BUSY_CYCLES)
            miss($sformatf("%s: %0d operations instead of %0d", name, operations, BUSY_CYCLES));
        if ({fail, fail_addr, fail_bits, fail_element, fail_background} !== expected)
            miss($sformatf("%s: fail %b, address %h, bits %h, element %0d, background %b when done rose, expected %b, %h, %h, %0d, %b",
                           name, fail, fail_addr, fail_bits, fail_element, fail_background,
                           expected[24], expected[23:20], expected[19:4], expected[3:1], expected[0]));
        for (int index = 0; index < 16 && index < operations; index++)
            if (first_operations[index] !== {1'b1, 4'(index), 16'h0000})
                miss($sformatf("%s: operation %0d is we %b a %h din %h, element 1 has we 1 a %h din 0000",
                               name, index, first_operations[index][20], first_operations[index][19:16],
                               first_operations[index][15:0], 4'(index)));
    endtask

    logic [EDGE_LIMIT:0] extra_starts;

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

        // Reset in the checkerboard pass of a run, while fail is unknown from
        // the unknown dout. It is asserted just after a falling edge, so the
        // macro's inputs settle long before the next rising edge.
        start = 1'b1;
        @(negedge clk);
        #1 start = 1'b0;
        repeat (200) @(negedge clk);
        #1 if (busy !== 1'b1)
            miss($sformatf("busy is %b 200 cycles into the run that is to be reset", busy));
        rst_n = 1'b0;
        #1 check("1 ns after reset was asserted in a run");
        expect_reset("1 ns after reset was asserted in a run");
        repeat (2) @(negedge clk);
        #1 check("after 2 clock cycles in that reset");
        expect_reset("after 2 clock cycles in that reset");
        #4 rst_n = 1'b1;
        repeat (2) @(negedge clk);
        #1 check("2 cycles after that reset was released");
        expect_reset("2 cycles after that reset was released");

        // fresh run after that reset
        connected = 1'b1;
        timed_run("run after a reset in a run", '0, '0);

        // Start taken again at the second edge of the run, in its middle, and
        // at edge 320 where busy falls. None of them may restart the run.
        extra_starts = '0;
        extra_starts[1] = 1'b1;
        extra_starts[100] = 1'b1;
        extra_starts[BUSY_CYCLES] = 1'b1;
        timed_run("run with start pulses while busy", extra_starts, '0);

        // The same pulses once a fail has latched. A cell of word 10 stuck at
        // 1 in bit 12 fails r0 of element 2, and fail is set at edge 38.
        array.inject_stuck_at(4'd10, 12, 1'b1);
        extra_starts = '0;
        extra_starts[39] = 1'b1;
        extra_starts[100] = 1'b1;
        extra_starts[BUSY_CYCLES] = 1'b1;
        timed_run("run with a fail and start pulses while busy", extra_starts,
                  {1'b1, 4'd10, 16'h1000, 3'd2, 1'b0});
        array.clear_fault();

        if (array.violations != 0)
            miss($sformatf("%0d input violations at the array (listed above)", array.violations));
        $display("unknown_outputs = %0d", $countones(unknown));
        $display("control_failures = %0d", misses);
        $finish;
    end

endmodule
