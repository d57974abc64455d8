`timescale 1ns/1ps

// March C- controller against the macro's Verilog view, clean in each read mode and with an address moved in a read

module mbist_view_tb;

    localparam int RUN_CYCLES = 320;
    localparam int RUN_LIMIT = 2 * RUN_CYCLES;
    localparam int TOTAL_LIMIT = 3 * (RUN_LIMIT + 20);
    localparam real ACCESS_NS = 6.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic        mode = 1'b0;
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

    // macro pins
    logic [3:0]  address_flip = 4'b0000;
    wire  [3:0]  macro_a = sram_a ^ address_flip;
    wire         pch_b;
    wire         wl_en;
    wire         we;
    wire         sae;
    wire         self_timed;

    int failures = 0;
    int clean_violations = 0;
    int planted_violations = 0;
    bit clean_done = 0;

    always #10 clk = ~clk;

    mbist dut (
        .clk, .rst_n, .start, .sram_a, .sram_din, .sram_we, .sram_dout,
        .busy, .done, .fail, .fail_addr, .fail_bits, .fail_element, .fail_background
    );

    phase_generator phases (.clk, .write(sram_we), .mode, .pch_b, .wl_en, .we, .sae, .self_timed);

    sram16x16 macro (
        .a0(macro_a[0]), .a1(macro_a[1]), .a2(macro_a[2]), .a3(macro_a[3]),
        .din0(sram_din[0]), .din1(sram_din[1]), .din2(sram_din[2]), .din3(sram_din[3]),
        .din4(sram_din[4]), .din5(sram_din[5]), .din6(sram_din[6]), .din7(sram_din[7]),
        .din8(sram_din[8]), .din9(sram_din[9]), .din10(sram_din[10]), .din11(sram_din[11]),
        .din12(sram_din[12]), .din13(sram_din[13]), .din14(sram_din[14]), .din15(sram_din[15]),
        .dout0(sram_dout[0]), .dout1(sram_dout[1]), .dout2(sram_dout[2]), .dout3(sram_dout[3]),
        .dout4(sram_dout[4]), .dout5(sram_dout[5]), .dout6(sram_dout[6]), .dout7(sram_dout[7]),
        .dout8(sram_dout[8]), .dout9(sram_dout[9]), .dout10(sram_dout[10]), .dout11(sram_dout[11]),
        .dout12(sram_dout[12]), .dout13(sram_dout[13]), .dout14(sram_dout[14]), .dout15(sram_dout[15]),
        .pch_b, .wl_en, .we, .sae, .self_timed
    );

    task automatic report(input string text);
        failures++;
        $display("failure: %s", text);
    endtask

    task automatic summarise();
        if (!clean_done)
            clean_violations = macro.input_violations;
        $display("view_failures = %0d", failures + clean_violations);
        $display("view_input_violations = %0d", clean_violations);
        $display("view_violations_detected = %0d", planted_violations);
    endtask

    // dout at the view's pins while a clean run is checked
    bit   checking = 0;
    logic read_half = 1'b0;
    int   reads_checked = 0;

    always @(posedge clk)
        read_half = sram_we === 1'b0;

    always @(negedge clk)
        read_half = 1'b0;

    // held outside the reads
    always @(sram_dout)
        if (checking && !read_half)
            report($sformatf("dout changed to %h outside a read's access half at %0.3f ns", sram_dout, $realtime));

    // unknown up to the access time of each read, known after it
    always @(posedge clk)
        if (checking && busy === 1'b1 && sram_we === 1'b0) begin
            #(ACCESS_NS - 0.1);
            if (sram_dout !== 16'hxxxx)
                report($sformatf("dout is %h 0.1 ns before the access time at %0.3f ns", sram_dout, $realtime));
            #0.2;
            if ($isunknown(sram_dout))
                report($sformatf("dout is %h 0.1 ns after the access time at %0.3f ns", sram_dout, $realtime));
            reads_checked++;
        end

    // one run from a start pulse, looked at 1 ns after each falling edge
    task automatic run(input string name, output bit finished);
        int cycles;
        @(posedge clk);
        #1 start = 1'b1;
        @(posedge clk);
        #1 start = 1'b0;
        cycles = 0;
        while (done !== 1'b1 && cycles < RUN_LIMIT) begin
            @(negedge clk);
            #1 cycles++;
        end
        finished = done === 1'b1;
        if (!finished)
            report($sformatf("%s: no done within %0d cycles", name, RUN_LIMIT));
        else if (busy !== 1'b0)
            report($sformatf("%s: busy is %b with done", name, busy));
    endtask

    task automatic clean_run(input string name);
        bit finished;
        int earlier;
        earlier = macro.input_violations;
        reads_checked = 0;
        checking = 1;
        run(name, finished);
        checking = 0;
        if (finished && {fail, fail_addr, fail_bits, fail_element, fail_background} !== '0)
            report($sformatf("%s: fail %b, address %h, bits %h, element %0d, background %b",
                             name, fail, fail_addr, fail_bits, fail_element, fail_background));
        if (reads_checked != RUN_CYCLES / 2)
            report($sformatf("%s: %0d reads checked at the pins instead of %0d", name, reads_checked, RUN_CYCLES / 2));
        if (macro.input_violations != earlier)
            report($sformatf("%s: %0d input violations at the view (listed above)",
                             name, macro.input_violations - earlier));
    endtask

    // Address bit 1 is inverted from 4 to 7 ns into the run's first read, so
    // the view must count both edges and the controller must not pass.
    task automatic planted_run();
        string name;
        bit finished;
        int earlier;
        name = "a1 moved in a read";
        earlier = macro.input_violations;
        fork
            run(name, finished);
            begin
                do @(posedge clk); while (!(busy === 1'b1 && sram_we === 1'b0));
                #4 address_flip = 4'b0010;
                #3 address_flip = 4'b0000;
            end
        join
        planted_violations = macro.input_violations - earlier;
        if (planted_violations < 1)
            report($sformatf("%s: no input violation counted by the view", name));
        if (finished && fail === 1'b0)
            report($sformatf("%s: the controller passed the run", name));
        if (planted_violations >= 1 && !(finished && fail === 1'b0))
            $display("detected: %s, %0d input violations counted, fail %b", name, planted_violations, fail);
    endtask

    // watchdog
    initial begin
        repeat (TOTAL_LIMIT) @(posedge clk);
        report($sformatf("the bench did not end within %0d cycles", TOTAL_LIMIT));
        summarise();
        $finish;
    end

    initial begin
        #1 rst_n = 1'b0;
        repeat (2) @(negedge clk);
        #1 rst_n = 1'b1;
        clean_run("clean run, delay chains");

        // self-timed from the next falling edge
        @(negedge clk);
        #2 mode = 1'b1;
        repeat (2) @(negedge clk);
        #1 if (self_timed !== 1'b1)
            report($sformatf("self_timed is %b after the mode change", self_timed));
        clean_run("clean run, self-timed");
        clean_violations = macro.input_violations;
        clean_done = 1;

        planted_run();
        summarise();
        $finish;
    end

endmodule
