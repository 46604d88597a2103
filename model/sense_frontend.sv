`timescale 1ns/1ps

module sense_frontend_model #(
    parameter real T_SETTLE_NS  = 0.063,
    parameter real TAU_SN_NS    = 0.519,
    parameter real R_T_KOHM     = 3.68,
    parameter real K_DAC        = 1.47,
    parameter real I_OFFSET_UA  = 0.16,
    parameter real TIME_STEP_NS = 0.001
) (
    input  logic SAE,
    input  real  read_current_ua,
    input  real  dac_current_ua,
    output real  difference_mv
);

    real target_mv;
    realtime start;

    always @* target_mv = R_T_KOHM * (read_current_ua + K_DAC * dac_current_ua + I_OFFSET_UA);

    // SAE and the word line rise together, so the data lines settle from the SAE edge
    always @(posedge SAE) start = $realtime + T_SETTLE_NS;

    initial difference_mv = 0.0;

    // first-order development, stepped with its exact decay
    always #(TIME_STEP_NS) begin
        if (!SAE)
            difference_mv = 0.0;
        else if ($realtime >= start)
            difference_mv = target_mv + (difference_mv - target_mv) * $exp(-TIME_STEP_NS / TAU_SN_NS);
    end

endmodule
