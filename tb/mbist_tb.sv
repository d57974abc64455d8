`timescale 1ns/1ps

// March C- controller against the behavioural array, clean and with each planted cell fault

module mbist_tb;

    localparam int RUN_CYCLES = 320;
    localparam int RUN_LIMIT = 2 * RUN_CYCLES;
    localparam int RUNS = 34;
    localparam int TOTAL_LIMIT = RUNS * (RUN_LIMIT + 20);

    localparam int STUCK_AT = 1;
    localparam int TRANSITION = 2;
    localparam int COUPLING = 3;
    localparam int ALIAS = 4;
    localparam int NO_WORD = 5;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [3:0]  sram_a;
    logic [15:0] sram_din;
    logic        sram_we;
    logic [15:0] sram_dout;
    logic        busy;
    logic        done;
    logic        fail;
    logic [3:0]  fail_addr;
    logic [15:0] fail_bits;
    logic [2:0]  fail_element;
    logic        fail_background;

    int failures = 0;

    always #10 clk = ~clk;

    mbist dut (
        .clk, .rst_n, .start, .sram_a, .sram_din, .sram_we, .sram_dout,
        .busy, .done, .fail, .fail_addr, .fail_bits, .fail_element, .fail_background
    );

    sram_array array (.clk, .a(sram_a), .din(sram_din), .we(sram_we), .dout(sram_dout));

    task automatic report(input string text);
        failures++;
        $display("failure: %s", text);
    endtask

    // operations seen by the array during a run
    logic [20:0] seen [RUN_LIMIT];
    int operations = 0;

    always @(posedge clk)
        if (busy === 1'b1) begin
            if (operations < RUN_LIMIT)
                seen[operations] = {sram_we, sram_a, sram_din};
            operations++;
        end

    // March C- as written in the specification: we, address and data of every operation
    logic [20:0] march [RUN_CYCLES];

    task automatic build_march();
        int count;
        int order;
        logic [15:0] pattern;
        count = 0;
        for (int background = 0; background < 2; background++)
            for (int element = 1; element <= 6; element++)
                for (int step = 0; step < 16; step++) begin
                    order = (element == 4 || element == 5) ? 15 - step : step;
                    pattern = background ? (order % 2 ? 16'hAAAA : 16'h5555) : 16'h0000;
                    case (element)
                        1: march[count++] = {1'b1, 4'(order), pattern};
                        2: begin march[count++] = {1'b0, 4'(order), pattern}; march[count++] = {1'b1, 4'(order), ~pattern}; end
                        3: begin march[count++] = {1'b0, 4'(order), ~pattern}; march[count++] = {1'b1, 4'(order), pattern}; end
                        4: begin march[count++] = {1'b0, 4'(order), pattern}; march[count++] = {1'b1, 4'(order), ~pattern}; end
                        5: begin march[count++] = {1'b0, 4'(order), ~pattern}; march[count++] = {1'b1, 4'(order), pattern}; end
                        6: march[count++] = {1'b0, 4'(order), pattern};
                    endcase
                end
    endtask

    // results as they stand when done rises
    logic        result_fail;
    logic [3:0]  result_addr;
    logic [15:0] result_bits;
    logic [2:0]  result_element;
    logic        result_background;

    // one run from reset with the array all zero
    task automatic run(input string name, output bit finished);
        @(negedge clk);
        #1 rst_n = 1'b0;
        array.fill(16'h0000);
        repeat (2) @(negedge clk);
        #1 rst_n = 1'b1;
        rerun(name, finished);
    endtask

    // One run started with no reset, from whatever the last run left in the
    // controller and the array. The start pulse is driven between rising
    // edges and sampled at the falling edge in between. The outputs are
    // looked at 1 ns after each falling edge, so the results are taken at the
    // very edge where done rises and must already be complete.
    task automatic rerun(input string name, output bit finished);
        int cycles;
        @(posedge clk);
        operations = 0;
        #1 start = 1'b1;
        @(posedge clk);
        #1 start = 1'b0;
        cycles = 0;
        while (done !== 1'b1 && cycles < RUN_LIMIT) begin
            @(negedge clk);
            #1 cycles++;
        end
        finished = done === 1'b1;
        {result_fail, result_addr, result_bits, result_element, result_background}
            = {fail, fail_addr, fail_bits, fail_element, fail_background};
        if (!finished) begin
            report($sformatf("%s: no done within %0d cycles", name, RUN_LIMIT));
        end else begin
            if (busy !== 1'b0)
                report($sformatf("%s: busy is %b with done", name, busy));
            if (operations != RUN_CYCLES)
                report($sformatf("%s: %0d operations instead of %0d", name, operations, RUN_CYCLES));

            // results must hold after the run
            repeat (3) @(negedge clk);
            #1;
            if (done !== 1'b1 || busy !== 1'b0)
                report($sformatf("%s: done %b and busy %b three cycles after the run", name, done, busy));
            if ({fail, fail_addr, fail_bits, fail_element, fail_background}
                    !== {result_fail, result_addr, result_bits, result_element, result_background})
                report($sformatf("%s: results changed after done, fail %b to %b, address %h to %h, bits %h to %h, element %0d to %0d, background %b to %b",
                                 name, result_fail, fail, result_addr, fail_addr, result_bits, fail_bits,
                                 result_element, fail_element, result_background, fail_background));
        end
    endtask

    // results and operations of a finished run on a fault-free array
    task automatic expect_pass(input string name);
        if (result_fail !== 1'b0 || result_addr !== 4'd0 || result_bits !== 16'h0000
            || result_element !== 3'd0 || result_background !== 1'b0)
            report($sformatf("%s: fail %b, address %h, bits %h, element %0d, background %b",
                             name, result_fail, result_addr, result_bits, result_element, result_background));
        for (int index = 0; index < RUN_CYCLES && index < operations; index++)
            if (seen[index] !== march[index])
                report($sformatf("%s: operation %0d is we %b a %h din %h, March C- has we %b a %h din %h",
                                 name, index, seen[index][20], seen[index][19:16], seen[index][15:0],
                                 march[index][20], march[index][19:16], march[index][15:0]));
    endtask

    task automatic clean_run();
        bit finished;
        array.clear_fault();
        run("clean run", finished);
        if (finished)
            expect_pass("clean run");
    endtask

    // Run with the fault set up, then compare with the element, background,
    // address and bit map that March C- predicts for the first failing read.
    task automatic expect_first(input string name, input int element, input logic background,
                                input logic [3:0] address, input logic [15:0] bits, input string reason);
        bit finished;
        run(name, finished);
        if (finished && result_fail === 1'b0) begin
            report($sformatf("%s: not detected when done rose (expected in element %0d background %b, %s)",
                             name, element, background, reason));
        end else if (finished && result_fail !== 1'b1) begin
            report($sformatf("%s: fail is %b when done rose", name, result_fail));
        end else if (finished) begin
            if (result_element !== 3'(element) || result_background !== background)
                report($sformatf("%s: first seen in element %0d background %b, expected element %0d background %b (%s)",
                                 name, result_element, result_background, element, background, reason));
            if (result_addr !== address || result_bits !== bits)
                report($sformatf("%s: first failing read at %h with bits %h, expected %h with bits %h",
                                 name, result_addr, result_bits, address, bits));
        end
    endtask

    task automatic fault_run(input string name, input int kind,
                             input logic [3:0] aggressor, input int aggressor_bit, input logic up,
                             input logic [3:0] victim, input int victim_bit, input logic value,
                             input int element, input logic [3:0] address, input logic [15:0] bits,
                             input string reason);
        case (kind)
            STUCK_AT: array.inject_stuck_at(victim, victim_bit, value);
            TRANSITION: array.inject_transition(victim, victim_bit, up);
            COUPLING: array.inject_coupling(aggressor, aggressor_bit, up, victim, victim_bit, value);
            ALIAS: array.inject_alias(victim, aggressor);
            NO_WORD: array.inject_no_word(victim);
        endcase
        expect_first(name, element, 1'b0, address, bits, reason);
    endtask

    // A new start must clear the fail of the run before, because only a
    // reset does so in every other case of this bench. The array keeps what
    // the failing run left in it, which element 1 overwrites.
    task automatic second_start();
        bit finished;
        array.inject_stuck_at(4'd2, 9, 1'b1);
        expect_first("stuck-at 1 before a second start", 2, 1'b0, 4'd2, 16'h0200, "r0 of element 2 reads 1");
        array.clear_fault();
        rerun("second start after a failing run", finished);
        if (finished)
            expect_pass("second start after a failing run");
    endtask

    // watchdog
    initial begin
        repeat (TOTAL_LIMIT) @(posedge clk);
        report($sformatf("the bench did not end within %0d cycles", TOTAL_LIMIT));
        $display("failures = %0d", failures + array.violations);
        $finish;
    end

    // Reset is taken low 1 ns in rather than at time 0, so that the
    // asynchronous reset sees an edge before the first rising clock edge.
    initial begin
        #1 rst_n = 1'b0;
        build_march();
        clean_run();

        // First failing read of each fault, all in the solid background. The
        // array starts all zero, so element 1 makes no transition. Coupling
        // faults name the aggressor first, and "below" means its address is
        // lower than the victim's. Alias and no-word faults flip the whole word
        // (the floating word of the array is 0xFFFF).
        //        name                      kind        aggressor   edge victim   value  element address bits      reason
        fault_run("stuck-at 0",             STUCK_AT,   4'd0, 0,    0,   4'd5, 3,   0,     3,      4'd5,   16'h0008,
                  "w1 of element 2 is lost, so r1 of element 3 reads 0");
        fault_run("stuck-at 1",             STUCK_AT,   4'd0, 0,    0,   4'd10, 12, 1,     2,      4'd10,  16'h1000,
                  "r0 of element 2 reads 1");
        fault_run("transition up",          TRANSITION, 4'd0, 0,    1,   4'd9, 6,   0,     3,      4'd9,   16'h0040,
                  "the cell cannot rise in element 2, so r1 of element 3 reads 0");
        fault_run("transition down",        TRANSITION, 4'd0, 0,    0,   4'd6, 9,   0,     4,      4'd6,   16'h0200,
                  "the cell rises in element 2 but cannot fall in element 3, so r0 of element 4 reads 1");
        fault_run("coupling up-0 below",    COUPLING,   4'd3, 2,    1,   4'd12, 7,  0,     5,      4'd12,  16'h0080,
                  "element 4 writes the victim 1 before the aggressor rises, r1 of element 5 reads 0");
        fault_run("coupling up-0 above",    COUPLING,   4'd13, 1,   1,   4'd4, 14,  0,     3,      4'd4,   16'h4000,
                  "element 2 writes the victim 1 before the aggressor rises, r1 of element 3 reads 0");
        fault_run("coupling up-1 below",    COUPLING,   4'd2, 11,   1,   4'd7, 5,   1,     2,      4'd7,   16'h0020,
                  "the aggressor rises in element 2 before the victim's r0");
        fault_run("coupling up-1 above",    COUPLING,   4'd14, 0,   1,   4'd1, 15,  1,     4,      4'd1,   16'h8000,
                  "element 4 raises the aggressor before the victim's r0, after element 3 wrote it 0");
        fault_run("coupling down-0 below",  COUPLING,   4'd0, 4,    0,   4'd11, 10, 0,     3,      4'd11,  16'h0400,
                  "the aggressor falls in element 3 before the victim's r1");
        fault_run("coupling down-0 above",  COUPLING,   4'd15, 13,  0,   4'd8, 2,   0,     5,      4'd8,   16'h0004,
                  "element 5 lowers the aggressor before the victim's r1, after element 4 wrote it 1");
        fault_run("coupling down-1 below",  COUPLING,   4'd6, 8,    0,   4'd10, 9,  1,     6,      4'd10,  16'h0200,
                  "element 5 lowers the aggressor after the victim's w0, so only r0 of element 6 sees it");
        fault_run("coupling down-1 above",  COUPLING,   4'd11, 3,   0,   4'd3, 6,   1,     4,      4'd3,   16'h0040,
                  "the aggressor falls in element 3 after the victim's w0, r0 of element 4 reads 1");
        fault_run("address 13 on word 6",   ALIAS,      4'd13, 0,   0,   4'd6, 0,   0,     2,      4'd13,  16'hFFFF,
                  "w1 at address 6 in element 2 is read back by r0 at address 13");
        fault_run("address 7 on no word",   NO_WORD,    4'd0, 0,    0,   4'd7, 0,   0,     2,      4'd7,   16'hFFFF,
                  "r0 of element 2 reads the floating word");

        // One stuck-at cell on each bit lane, on word 15 for bit 0 down to
        // word 0 for bit 15. Even lanes are stuck at 1, odd lanes at 0.
        for (int lane = 0; lane < 16; lane++)
            if (lane % 2 == 0)
                fault_run($sformatf("stuck-at 1 on bit %0d", lane), STUCK_AT, 4'd0, 0, 0, 4'(15 - lane), lane, 1,
                          2, 4'(15 - lane), 16'h0001 << lane, "r0 of element 2 reads 1");
            else
                fault_run($sformatf("stuck-at 0 on bit %0d", lane), STUCK_AT, 4'd0, 0, 0, 4'(15 - lane), lane, 0,
                          3, 4'(15 - lane), 16'h0001 << lane, "w1 of element 2 is lost, so r1 of element 3 reads 0");

        second_start();

        // A fault that only the run's last read sees, so that the results are
        // known to be complete when done rises. Stuck-at and transition faults,
        // and coupling faults between two words, are all found in the solid
        // pass, and a coupling fault inside word 15 shows by element 4 of the
        // checkerboard pass, so we use a retention fault. Word 15 is the first
        // word element 5 writes and the last word element 6 reads, so it waits
        // 46 cycles from that write to its read, against 31 at most between its
        // other writes and reads. A 1 in bit 1 that leaks away after 40 cycles
        // is lost only there, and only in the checkerboard pass, where element
        // 5 writes 0xAAAA to word 15 rather than 0x0000.
        array.inject_retention(4'd15, 1, 1'b1, 800.0);
        expect_first("retention of a 1 in word 15", 6, 1'b1, 4'd15, 16'h0002,
                     "the 1 written by w0 of element 5 leaks away before r0 of element 6");

        if (array.violations != 0)
            $display("failure: %0d input violations at the array (listed above)", array.violations);
        $display("failures = %0d", failures + array.violations);
        $finish;
    end

endmodule
