`timescale 1ns/1ps

module strongarm_latch_model #(
    parameter real T_STROBE_NS  = 0.715,
    parameter real T_0_NS       = 0.490,
    parameter real TAU_REGEN_NS = 0.0421,
    parameter real V_REF_MV     = 1200.0,
    parameter real OFFSET_MV    = -4.10
) (
    input  logic SAE,
    input  real  difference_mv,
    output logic DOUT
);

    // a smaller input is taken as this, which bounds the delay of a metastable decision
    localparam real SMALLEST_MV = 1.0e-3;

    logic strobe = 1'b0;
    real input_mv;
    real magnitude_mv;
    real delay_ns;

    always @(posedge SAE) strobe <= #(T_STROBE_NS) 1'b1;
    always @(negedge SAE) strobe <= 1'b0;

    // decision at the strobe, held until the next one
    always @(posedge strobe) begin
        input_mv = difference_mv + OFFSET_MV;
        magnitude_mv = input_mv < 0.0 ? -input_mv : input_mv;
        if (magnitude_mv < SMALLEST_MV)
            magnitude_mv = SMALLEST_MV;
        delay_ns = T_0_NS + TAU_REGEN_NS * $ln(V_REF_MV / magnitude_mv);
        DOUT <= #(delay_ns) (input_mv > 0.0);
    end

endmodule
