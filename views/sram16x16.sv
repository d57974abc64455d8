`timescale 1ns/1ps
`default_nettype none

// Behavioural view of sram16x16, 16 words of 16 bits, at the pins of the macro.
// A write stores din in the word at a when wl_en falls with we still high. A
// read (sae and wl_en high, we low) drives dout unknown until ACCESS_NS after
// pch_b rose, then the word, which dout holds until the next read. Input
// changes the macro does not allow are counted in input_violations and printed
// once each, and an access they disturb reads or writes an unknown word.

// Synthesis reads the pins alone, because yosys takes no real variables.
`ifdef SYNTHESIS
(* blackbox *)
`endif
module sram16x16 #(
    parameter real ACCESS_NS = 6.0,
    parameter real SETUP_NS = 5.0
) (
    input  wire a0, a1, a2, a3,
    input  wire din0, din1, din2, din3, din4, din5, din6, din7,
    input  wire din8, din9, din10, din11, din12, din13, din14, din15,
    output wire dout0, dout1, dout2, dout3, dout4, dout5, dout6, dout7,
    output wire dout8, dout9, dout10, dout11, dout12, dout13, dout14, dout15,
    input  wire pch_b,
    input  wire wl_en,
    input  wire we,
    input  wire sae,
    input  wire self_timed
`ifdef USE_POWER_PINS
    ,
    /* verilator lint_off UNUSEDSIGNAL */
    inout  wire vdd,
    inout  wire vdd_array,
    inout  wire vss
    /* verilator lint_on UNUSEDSIGNAL */
`endif
);

`ifndef SYNTHESIS
    localparam int WORDS = 16;
    localparam int ADDRESS_PINS = 4;
    localparam int PINS = 20;

    // a in bits 3:0, din in bits 19:4
    wire [PINS-1:0] inputs = {din15, din14, din13, din12, din11, din10, din9, din8,
                              din7, din6, din5, din4, din3, din2, din1, din0, a3, a2, a1, a0};
    wire [3:0]      address = inputs[3:0];
    wire [15:0]     data = inputs[19:4];

    logic [15:0] memory [WORDS];
    logic [15:0] read_word;

    assign {dout15, dout14, dout13, dout12, dout11, dout10, dout9, dout8,
            dout7, dout6, dout5, dout4, dout3, dout2, dout1, dout0} = read_word;

    int input_violations;

    // pins as last seen
    logic [PINS-1:0] last_inputs;
    realtime         changed_at [PINS];
    logic            last_pch_b;
    logic            last_wl_en;
    logic            last_we;
    logic            last_self_timed;

    // Access half state, unknown until pch_b first rises, so no access is
    // taken before the first clock.
    realtime    rise_time;
    logic       address_moved;
    logic       data_moved;
    logic       mode_moved;
    logic       reading;
    logic       writing;
    logic [3:0] write_address;

    // Each read posts its number to delivery after the access time. Only the
    // latest read's number may load dout, so a read cut short by the next
    // access half never lands.
    int         reads;
    int         delivery;
    int         last_delivery;
    realtime    remaining;

    function automatic string pin_name(input int index);
        if (index < ADDRESS_PINS)
            return $sformatf("a%0d", index);
        return $sformatf("din%0d", index - ADDRESS_PINS);
    endfunction

    task automatic violation(input string pin, input string what);
        input_violations++;
        $display("sram16x16: %s %s at %0.3f ns", pin, what, $realtime);
    endtask

    task automatic store(input logic [3:0] where, input logic [15:0] word);
        if ($isunknown(where)) begin
            for (int row = 0; row < WORDS; row++)
                memory[row] = 16'hxxxx;
        end else begin
            memory[where] = word;
        end
    endtask

    always @(inputs or pch_b or wl_en or we or sae or self_timed or delivery) begin
        // access half begins
        if (pch_b === 1'b1 && last_pch_b !== 1'b1) begin
            rise_time = $realtime;
            address_moved = 1'b0;
            data_moved = 1'b0;
            mode_moved = 1'b0;
            reading = 1'b0;
            writing = 1'b0;
            for (int index = 0; index < PINS; index++)
                if (inputs[index] === last_inputs[index] && $realtime - changed_at[index] < SETUP_NS)
                    violation(pin_name(index), $sformatf("changed %0.3f ns before pch_b rose",
                                                         $realtime - changed_at[index]));
        end

        // address and data
        for (int index = 0; index < PINS; index++)
            if (inputs[index] !== last_inputs[index]) begin
                changed_at[index] = $realtime;
                if (pch_b === 1'b1) begin
                    violation(pin_name(index), "changed while pch_b was high");
                    if (index < ADDRESS_PINS)
                        address_moved = 1'b1;
                    else
                        data_moved = 1'b1;
                end
            end

        // controls
        if (self_timed !== last_self_timed && pch_b === 1'b1) begin
            violation("self_timed", "changed while pch_b was high");
            mode_moved = 1'b1;
        end
        if (last_we === 1'b1 && we !== 1'b1 && wl_en === 1'b1)
            violation("we", "fell while wl_en was high");
        if (last_we !== 1'b1 && we === 1'b1 && sae === 1'b1)
            violation("we", "rose while sae was high");

        // write, stored when the wordline closes
        if (wl_en === 1'b1 && we !== 1'b0 && !writing) begin
            writing = 1'b1;
            write_address = address;
        end
        if (last_wl_en === 1'b1 && wl_en !== 1'b1 && writing) begin
            writing = 1'b0;
            if (we !== 1'b1 || sae !== 1'b0 || address_moved || data_moved) begin
                store(write_address, 16'hxxxx);
                store(address, 16'hxxxx);
            end else begin
                store(address, data);
            end
        end

        // read
        if (sae === 1'b1 && wl_en === 1'b1 && we === 1'b0 && !reading) begin
            reading = 1'b1;
            reads++;
            read_word = 16'hxxxx;
            remaining = rise_time + ACCESS_NS - $realtime;
            // The delay is positive on this branch, which lint cannot see.
            if (remaining > 0.0)
                /* verilator lint_off ZERODLY */
                delivery <= #(remaining) reads;
                /* verilator lint_on ZERODLY */
            else
                delivery = reads;
        end
        if (delivery != last_delivery && delivery == reads) begin
            if (address_moved || mode_moved || $isunknown(address))
                read_word = 16'hxxxx;
            else
                read_word = memory[address];
        end

        last_inputs = inputs;
        last_pch_b = pch_b;
        last_wl_en = wl_en;
        last_we = we;
        last_self_timed = self_timed;
        last_delivery = delivery;
    end
`endif

endmodule

`default_nettype wire
