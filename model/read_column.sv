`timescale 1ns/1ps

// the defaults are the model bench's figures at tt; the bench passes each corner's own
module read_column_model #(
    parameter real I_CELL_UA    = 20.9,
    parameter real T_SETTLE_NS  = 0.059,
    parameter real TAU_SN_NS    = 0.529,
    parameter real R_T_KOHM     = 3.69,
    parameter real K_DAC        = 1.04,
    parameter real I_OFFSET_UA  = 0.93,
    parameter real DAC_STEP_UA  = 0.475,
    parameter real T_STROBE_NS  = 0.715,
    parameter real T_0_NS       = 0.490,
    parameter real TAU_REGEN_NS = 0.0421,
    parameter real V_REF_MV     = 1200.0,
    parameter real OFFSET_MV    = -4.10
) (
    input  logic [15:0] WL,
    input  logic        PRE_B,
    input  logic        EQ_B,
    input  logic [1:0]  SEL,
    input  logic        WE,
    input  logic        DIN,
    input  logic        SAE,
    input  logic [4:0]  TRIM,
    input  logic        CAL_DONE,
    output logic        DOUT
);

    real read_current_ua;
    real dac_current_ua;
    real difference_mv;

    column_array_model #(
        .I_CELL_UA(I_CELL_UA)
    ) array (
        .WL(WL), .PRE_B(PRE_B), .EQ_B(EQ_B), .SEL(SEL), .WE(WE), .DIN(DIN),
        .read_current_ua(read_current_ua)
    );

    trim_dac_model #(
        .STEP_UA(DAC_STEP_UA)
    ) dac (
        .SAE(SAE), .TRIM(TRIM), .CAL_DONE(CAL_DONE),
        .current_ua(dac_current_ua)
    );

    sense_frontend_model #(
        .T_SETTLE_NS(T_SETTLE_NS), .TAU_SN_NS(TAU_SN_NS), .R_T_KOHM(R_T_KOHM),
        .K_DAC(K_DAC), .I_OFFSET_UA(I_OFFSET_UA)
    ) frontend (
        .SAE(SAE), .read_current_ua(read_current_ua), .dac_current_ua(dac_current_ua),
        .difference_mv(difference_mv)
    );

    strongarm_latch_model #(
        .T_STROBE_NS(T_STROBE_NS), .T_0_NS(T_0_NS), .TAU_REGEN_NS(TAU_REGEN_NS),
        .V_REF_MV(V_REF_MV), .OFFSET_MV(OFFSET_MV)
    ) latch (
        .SAE(SAE), .difference_mv(difference_mv),
        .DOUT(DOUT)
    );

endmodule
