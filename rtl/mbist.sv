// March C- self-test controller for the sram16x16 macro.
// A start pulse runs March C- over the 16 words twice, first with a solid and
// then with a checkerboard background, issuing one read or write per cycle and
// comparing every read against the word it expects. Address, data and
// operation are launched at the falling edge, because the macro has no input
// register. The falling edge that ends a read's access half registers dout,
// and the word is compared during the next cycle, so the compare has a whole
// cycle and not the 4 ns left after the macro's access time. The first
// mismatch is latched with its address, bit map, element and background, and
// the run always goes on to the end.

module mbist (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    output logic [3:0]  sram_a,
    output logic [15:0] sram_din,
    output logic        sram_we,
    input  logic [15:0] sram_dout,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic [3:0]  fail_addr,
    output logic [15:0] fail_bits,
    output logic [2:0]  fail_element,
    output logic        fail_background
);

    // address order of each element
    function automatic logic descending(input logic [2:0] element);
        return element == 3'd4 || element == 3'd5;
    endfunction

    // March position
    logic [2:0] element;
    logic [3:0] address;
    logic       second;
    logic       background;
    logic       ending;
    logic       finishing;

    // read awaiting its compare
    logic        check;
    logic [15:0] check_word;
    logic [3:0]  check_address;
    logic [2:0]  check_element;
    logic        check_background;

    // read registered at the end of its access half, compared in the next cycle
    logic [15:0] captured;
    logic        compare;
    logic [15:0] compare_word;
    logic [3:0]  compare_address;
    logic [2:0]  compare_element;
    logic        compare_background;

    // operation at the March position
    logic        paired;
    logic        write;
    logic        value;
    logic [15:0] word;
    logic        last_address;
    logic        element_end;
    logic [2:0]  next_element;
    logic        launch;
    logic        found;

    assign paired = element != 3'd1 && element != 3'd6;
    assign write = element == 3'd1 || (paired && second);

    // Elements 2 and 4 read 0 and write 1, elements 3 and 5 the reverse.
    assign value = paired && (element[0] ^ second);

    // Checkerboard: 0x5555 on even words and 0xAAAA on odd ones stand for 0.
    assign word = {16{value}} ^ (background ? (address[0] ? 16'hAAAA : 16'h5555) : 16'h0000);

    assign last_address = descending(element) ? address == 4'd0 : address == 4'd15;
    assign element_end = last_address && (!paired || second);
    assign next_element = element == 3'd6 ? 3'd1 : element + 3'd1;
    assign launch = busy ? !ending : start && !finishing;

    // Written as logic rather than as a condition so that an unknown dout
    // makes fail unknown instead of passing in simulation.
    assign found = compare & (|(captured ^ compare_word));

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sram_a <= 4'd0;
            sram_din <= 16'h0000;
            sram_we <= 1'b0;
            busy <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            fail_addr <= 4'd0;
            fail_bits <= 16'h0000;
            fail_element <= 3'd0;
            fail_background <= 1'b0;
            element <= 3'd1;
            address <= 4'd0;
            second <= 1'b0;
            background <= 1'b0;
            ending <= 1'b0;
            finishing <= 1'b0;
            check <= 1'b0;
            check_word <= 16'h0000;
            check_address <= 4'd0;
            check_element <= 3'd0;
            check_background <= 1'b0;
            captured <= 16'h0000;
            compare <= 1'b0;
            compare_word <= 16'h0000;
            compare_address <= 4'd0;
            compare_element <= 3'd0;
            compare_background <= 1'b0;
        end else begin
            // compare the read registered one cycle ago
            fail <= fail | found;
            if (found && !fail) begin
                fail_addr <= compare_address;
                fail_bits <= captured ^ compare_word;
                fail_element <= compare_element;
                fail_background <= compare_background;
            end

            // register the read that just ended
            captured <= sram_dout;
            compare <= check;
            compare_word <= check_word;
            compare_address <= check_address;
            compare_element <= check_element;
            compare_background <= check_background;
            check <= 1'b0;
            sram_we <= 1'b0;

            // run control
            if (!busy && !finishing && start) begin
                busy <= 1'b1;
                done <= 1'b0;
                fail <= 1'b0;
                fail_addr <= 4'd0;
                fail_bits <= 16'h0000;
                fail_element <= 3'd0;
                fail_background <= 1'b0;
            end
            // The macro is released after the last access, and done
            // follows one cycle later with the last compare.
            if (busy && ending) begin
                busy <= 1'b0;
                ending <= 1'b0;
                finishing <= 1'b1;
            end
            if (finishing) begin
                done <= 1'b1;
                finishing <= 1'b0;
            end

            // launch for the next access half
            if (launch) begin
                sram_a <= address;
                sram_din <= word;
                sram_we <= write;
                check <= !write;
                check_word <= word;
                check_address <= address;
                check_element <= element;
                check_background <= background;
            end

            // step, back to the start position after the last operation
            if (launch) begin
                if (paired && !second) begin
                    second <= 1'b1;
                end else begin
                    second <= 1'b0;
                    if (!element_end) begin
                        address <= descending(element) ? address - 4'd1 : address + 4'd1;
                    end else begin
                        element <= next_element;
                        address <= descending(next_element) ? 4'd15 : 4'd0;
                        if (element == 3'd6) begin
                            background <= !background;
                            ending <= background;
                        end
                    end
                end
            end
        end
    end

endmodule
