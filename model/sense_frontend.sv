`timescale 1ns/1ps

module sense_frontend_model #(
    parameter real T_SETTLE_NS  = 0.059,
    parameter real TAU_SN_NS    = 0.529,
    parameter real R_T_KOHM     = 3.69,
    parameter real K_DAC        = 1.04,
    parameter real I_OFFSET_UA  = 0.93,
    parameter real TIME_STEP_NS = 0.001
) (
    input  logic SAE,
    input  real  read_current_ua,
    input  real  dac_current_ua,
    output real  difference_mv
);

    // offset at code 16 referred to the data lines, which a testbench may set to a mismatch draw
    real offset_ua = I_OFFSET_UA;
    real target_mv;
    integer settle_steps;
    integer steps;

    always @* target_mv = R_T_KOHM * (read_current_ua + K_DAC * dac_current_ua + offset_ua);

    initial difference_mv = 0.0;

    // SAE and the word line rise together, so the data lines settle from the SAE edge;
    // the difference is stepped with its exact first-order decay while SAE is high, and
    // the steps are counted, because comparing $realtime with a start time moved the
    // first step by one at some absolute times
    always @(posedge SAE) begin
        settle_steps = $rtoi(T_SETTLE_NS / TIME_STEP_NS + 0.5);
        steps = 0;
        while (SAE) begin
            #(TIME_STEP_NS);
            steps = steps + 1;
            if (steps > settle_steps)
                difference_mv = target_mv + (difference_mv - target_mv) * $exp(-TIME_STEP_NS / TAU_SN_NS);
        end
        difference_mv = 0.0;
    end

endmodule
