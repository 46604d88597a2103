`timescale 1ns/1ps

module trim_dac_model #(
    parameter real STEP_UA = 0.475
) (
    input  logic       SAE,
    input  logic [4:0] TRIM,
    input  logic       CAL_DONE,
    output real        current_ua
);

    // offset binary about code 16; the search unit takes half a step back while CAL_DONE is low;
    // with SAE low the outputs go to VSS, so the sense nodes get nothing
    always @* begin
        current_ua = ($itor(TRIM) - 16.0) * STEP_UA;
        if (!CAL_DONE)
            current_ua = current_ua - 0.5 * STEP_UA;
        if (!SAE)
            current_ua = 0.0;
    end

endmodule
