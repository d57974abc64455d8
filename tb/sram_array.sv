`timescale 1ns/1ps

// Behavioural sram16x16 at its pins, with fault hooks for the self-test bench

module sram_array #(
    parameter real ACCESS_NS = 6.0,
    parameter real SETUP_NS = 5.0
) (
    input  logic        clk,
    input  logic [3:0]  a,
    input  logic [15:0] din,
    input  logic        we,
    output logic [15:0] dout
);

    localparam int NONE = 0;
    localparam int STUCK_AT = 1;
    localparam int TRANSITION = 2;
    localparam int COUPLING = 3;
    localparam int ALIAS = 4;
    localparam int NO_WORD = 5;
    localparam int RETENTION = 6;

    logic [15:0] memory [16];
    realtime     written [16];
    int violations = 0;
    realtime last_change = 0;

    // fault hooks, set by the bench between runs
    int          fault = NONE;
    logic [3:0]  victim_address;
    int          victim_bit;
    logic        victim_value;
    logic        edge_up;
    logic [3:0]  aggressor_address;
    int          aggressor_bit;
    logic [3:0]  alias_address;
    realtime     hold_time;

    // With no wordline up, the sense amplifiers resolve on their offsets. The
    // model reads this word there.
    logic [15:0] floating_word = 16'hFFFF;

    // bench controls
    task automatic fill(input logic [15:0] word);
        for (int row = 0; row < 16; row++) begin
            memory[row] = word;
            written[row] = $realtime;
        end
    endtask

    task automatic clear_fault();
        fault = NONE;
    endtask

    task automatic inject_stuck_at(input logic [3:0] address, input int bit_index, input logic value);
        fault = STUCK_AT;
        victim_address = address;
        victim_bit = bit_index;
        victim_value = value;
    endtask

    // the cell cannot make the rising (up = 1) or falling transition
    task automatic inject_transition(input logic [3:0] address, input int bit_index, input logic up);
        fault = TRANSITION;
        victim_address = address;
        victim_bit = bit_index;
        edge_up = up;
    endtask

    // idempotent coupling: the aggressor's rising (up = 1) or falling transition forces the victim to value
    task automatic inject_coupling(input logic [3:0] aggressor, input int aggressor_index, input logic up,
                                   input logic [3:0] victim, input int victim_index, input logic value);
        fault = COUPLING;
        aggressor_address = aggressor;
        aggressor_bit = aggressor_index;
        edge_up = up;
        victim_address = victim;
        victim_bit = victim_index;
        victim_value = value;
    endtask

    // address second selects the word of address first, and word second is never selected
    task automatic inject_alias(input logic [3:0] first, input logic [3:0] second);
        fault = ALIAS;
        victim_address = first;
        alias_address = second;
    endtask

    task automatic inject_no_word(input logic [3:0] address);
        fault = NO_WORD;
        victim_address = address;
    endtask

    // data retention: the cell loses a stored victim_value once hold has passed since its last write
    task automatic inject_retention(input logic [3:0] address, input int bit_index, input logic value,
                                    input realtime hold);
        fault = RETENTION;
        victim_address = address;
        victim_bit = bit_index;
        victim_value = value;
        hold_time = hold;
    endtask

    // decoder, -1 for no word
    function automatic int row_of(input logic [3:0] address);
        if (fault == NO_WORD && address == victim_address)
            return -1;
        if (fault == ALIAS && address == alias_address)
            return victim_address;
        return address;
    endfunction

    function automatic logic [15:0] stored(input logic [3:0] address);
        int row;
        logic [15:0] word;
        row = row_of(address);
        if (row < 0)
            return floating_word;
        word = memory[row];
        if (fault == STUCK_AT && row == victim_address)
            word[victim_bit] = victim_value;
        if (fault == RETENTION && row == victim_address && word[victim_bit] === victim_value
                && $realtime - written[row] > hold_time)
            word[victim_bit] = !victim_value;
        return word;
    endfunction

    task automatic store(input logic [3:0] address, input logic [15:0] data);
        int row;
        logic [15:0] old_word;
        logic [15:0] new_word;
        row = row_of(address);
        if (row >= 0) begin
            old_word = memory[row];
            new_word = data;
            if (fault == STUCK_AT && row == victim_address)
                new_word[victim_bit] = victim_value;
            if (fault == TRANSITION && row == victim_address && old_word[victim_bit] !== edge_up
                    && new_word[victim_bit] === edge_up)
                new_word[victim_bit] = old_word[victim_bit];
            memory[row] = new_word;
            written[row] = $realtime;
            if (fault == COUPLING && row == aggressor_address && old_word[aggressor_bit] !== edge_up
                    && new_word[aggressor_bit] === edge_up)
                memory[victim_address][victim_bit] = victim_value;
        end
    endtask

    // access half
    always @(posedge clk) begin
        if ($realtime - last_change < SETUP_NS) begin
            violations++;
            $display("sram_array: a, din or we changed %0.3f ns before the rising edge at %0.3f ns",
                     $realtime - last_change, $realtime);
        end
        if ($isunknown(we) || $isunknown(a) || (we === 1'b1 && $isunknown(din))) begin
            violations++;
            $display("sram_array: unknown input at the rising edge at %0.3f ns (a %h, din %h, we %b)",
                     $realtime, a, din, we);
        end

        if (we === 1'b1) begin
            store(a, din);
        end else begin
            dout <= 16'hxxxx;
            dout <= #(ACCESS_NS) stored(a);
        end
    end

    // input changes while the clock is high
    always @(a or din or we) begin
        last_change = $realtime;
        if (clk === 1'b1) begin
            violations++;
            $display("sram_array: a, din or we changed while the clock was high at %0.3f ns (a %h, din %h, we %b)",
                     $realtime, a, din, we);
        end
    end

endmodule
