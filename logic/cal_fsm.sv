`timescale 1ns/1ps

module cal_fsm (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       DECISION,
    output logic [4:0] TRIM,
    output logic       CAL_DONE
);

    logic [4:0] trial;
    logic       armed;

    // DECISION is tested with a plain if, so an unknown sample keeps the trial
    // bit instead of spreading into TRIM. The first sample after reset is the
    // SR latch's power-up state and is dropped.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            TRIM     <= 5'b10000;
            trial    <= 5'b10000;
            armed    <= 1'b0;
            CAL_DONE <= 1'b0;
        end else if (!armed) begin
            armed <= 1'b1;
        end else if (!CAL_DONE) begin
            if (DECISION)
                TRIM <= (TRIM & ~trial) | (trial >> 1);
            else
                TRIM <= TRIM | (trial >> 1);
            trial    <= trial >> 1;
            CAL_DONE <= trial[0];
        end
    end

endmodule
