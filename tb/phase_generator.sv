`timescale 1ns/1ps

// sram16x16 phases from the clock and the operation of each access half

module phase_generator #(
    parameter real WL_EN_RISE_NS = 0.3,
    parameter real WL_EN_FALL_NS = 8.0,
    parameter real WE_FALL_NS = 8.5,
    parameter real SAE_FALL_NS = 10.0
) (
    input  logic clk,
    input  logic write,
    input  logic mode,
    output logic pch_b,
    output logic wl_en,
    output logic we,
    output logic sae,
    output logic self_timed
);

    assign pch_b = clk;

    initial begin
        wl_en = 1'b0;
        we = 1'b0;
        sae = 1'b0;
        self_timed = mode;
    end

    // write takes we, anything else is a read
    always @(posedge clk) begin
        wl_en <= #(WL_EN_RISE_NS) 1'b1;
        wl_en <= #(WL_EN_FALL_NS) 1'b0;
        if (write === 1'b1) begin
            we <= #(WL_EN_RISE_NS) 1'b1;
            we <= #(WE_FALL_NS) 1'b0;
        end else begin
            sae <= #(WL_EN_RISE_NS) 1'b1;
            sae <= #(SAE_FALL_NS) 1'b0;
        end
    end

    // The mode is taken at the falling edge, so self_timed holds through
    // every access half whenever the bench changes it.
    always @(negedge clk)
        self_timed <= mode;

endmodule
