`timescale 1ns/1ps

module cal_fsm_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       decision = 1'bx;
    logic [4:0] trim;
    logic       cal_done;
    int         unknown = 0;
    int         checks = 0;

    cal_fsm dut (
        .CLK(clk),
        .RST_N(rst_n),
        .DECISION(decision),
        .TRIM(trim),
        .CAL_DONE(cal_done)
    );

    always #5 clk = ~clk;

    task automatic check(input string phase);
        logic [5:0] outputs;
        int count;
        outputs = {trim, cal_done};
        count = 0;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if ($isunknown(outputs[bit_index]))
                count++;
        if (count != 0)
            $display("unknown at %0t ps, %s: TRIM = %b, CAL_DONE = %b", $time, phase, trim, cal_done);
        unknown += count;
        checks++;
    endtask

    // RST_N falls from the unknown level of power-up before the first rising
    // edge at 5 ns, and is released 3 ns ahead of an edge, as in the benches
    initial begin
        #2 rst_n = 1'b0;
        #0.5 check("reset, before the first clock edge");
        @(posedge clk) #1 check("reset, after the first clock edge");
        repeat (3) @(posedge clk);
        #1 check("reset, after four clock edges");
        @(posedge clk) #7 rst_n = 1'b1;
        #0.5 check("just after release");
        repeat (12) begin
            @(posedge clk) #1 check("after release, DECISION unknown");
        end
        #3 check("end of run");
        $display("reset checks = %0d", checks);
        $display("reset_unknown = %0d", unknown);
        $finish;
    end

endmodule
