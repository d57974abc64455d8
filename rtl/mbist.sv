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

    // a read on its way to the compare
    typedef struct packed {
        logic        valid;
        logic [15:0] word;
        logic [3:0]  address;
        logic [2:0]  element;
        logic        background;
    } read_t;

    read_t       launched;    // in its access half
    read_t       registered;  // its dout captured at the end of that half
    logic [15:0] captured;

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
    assign found = registered.valid & (|(captured ^ registered.word));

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
            launched <= '0;
            registered <= '0;
            captured <= 16'h0000;
        end else begin
            // compare the read registered one cycle ago
            fail <= fail | found;
            if (found && !fail) begin
                fail_addr <= registered.address;
                fail_bits <= captured ^ registered.word;
                fail_element <= registered.element;
                fail_background <= registered.background;
            end

            // register the read that just ended
            captured <= sram_dout;
            registered <= launched;
            launched.valid <= 1'b0;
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
                launched <= {!write, word, address, element, background};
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
