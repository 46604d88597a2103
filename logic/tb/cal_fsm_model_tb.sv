`timescale 1ns/1ps

module cal_fsm_model_tb #(
    // offsets of the searches, in steps of about a sixth of the DAC's step at the
    // sense nodes and well past both ends of its range
    parameter real SWEEP_LOW_UA = -15.0,
    parameter real SWEEP_STEP_UA = 0.1,
    parameter int  SWEEP_STEPS = 300
);

    localparam int CODES = 32;
    localparam logic [4:0] RESET_CODE = 5'b10000;
    localparam int SEARCH_CYCLES = 20;
    localparam int HOLD_CYCLES = 5;
    localparam real FAR_UA = 50.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] wl = '0;
    logic        pre_b = 1'b0;
    logic        eq_b = 1'b0;
    logic [1:0]  sel = 2'b01;
    logic        we = 1'b0;
    logic        din = 1'b0;
    logic        sae = 1'b0;
    logic        dout;

    logic [4:0]  fsm_trim;
    logic        fsm_done;
    logic [4:0]  sweep_code = '0;
    logic        sweeping = 1'b0;
    wire  [4:0]  trim = sweeping ? sweep_code : fsm_trim;
    wire         cal_done = sweeping ? 1'b1 : fsm_done;

    int checks = 0;
    int failures = 0;
    int saturated_low = 0;
    int saturated_high = 0;
    int searches = 0;
    int adjacent = 0;

    read_column_model column (
        .WL(wl), .PRE_B(pre_b), .EQ_B(eq_b), .SEL(sel), .WE(we), .DIN(din), .SAE(sae),
        .TRIM(trim), .CAL_DONE(cal_done), .DOUT(dout)
    );

    cal_fsm dut (
        .CLK(clk), .RST_N(rst_n), .DECISION(dout), .TRIM(fsm_trim), .CAL_DONE(fsm_done)
    );

    // search monitor, counted from RST_N's release
    bit      watching = 1'b0;
    int      edges;
    int      done_rises;
    int      done_falls;
    int      done_edge;
    realtime done_time;
    int      trim_moves;
    int      strobes = 0;

    always @(posedge clk) if (watching && rst_n === 1'b1) edges++;

    always @(fsm_done) if (watching) begin
        if (fsm_done === 1'b1) begin
            done_rises++;
            if (done_rises == 1) begin
                done_edge = edges;
                done_time = $realtime;
            end
        end else if (done_rises > 0)
            done_falls++;
    end

    // TRIM moves on the edge that raises CAL_DONE, so only later moves count
    always @(fsm_trim) if (watching && done_rises > 0 && $realtime > done_time) trim_moves++;

    always @(posedge column.latch.strobe) strobes++;

    task automatic check(input bit passed, input string message);
        checks++;
        if (!passed) begin
            failures++;
            $display("failed check: %s", message);
        end
    endtask

    // one comparison cycle of the timing table, with every word line low and column 0 selected;
    // an interrupting reset falls while SAE is high, and the outputs are taken 0.5 ns later
    logic [4:0] reset_trim;
    logic       reset_done;

    task automatic cycle(input bit release_reset = 1'b0, input bit interrupt = 1'b0);
        clk = 1'b1;
        #1.0 pre_b = 1'b1;
        eq_b = 1'b1;
        #0.5 sae = 1'b1;
        if (interrupt) begin
            #1.5 rst_n = 1'b0;
            #0.5 reset_trim = fsm_trim;
            reset_done = fsm_done;
            #1.0 sae = 1'b0;
        end else
            #3.0 sae = 1'b0;
        #0.5 pre_b = 1'b0;
        eq_b = 1'b0;
        clk = 1'b0;
        #2.0 if (release_reset) rst_n = 1'b1;
        #3.0;
    endtask

    // the model at every code with the search unit off, cal_fsm held in reset;
    // the residual is the latch's input at its strobe
    task automatic exhaustive(input real offset_ua, output int best, output real low_mv, output real high_mv);
        real residual_mv;
        real nearest_mv;
        int strobes_before;
        rst_n = 1'b0;
        sweeping = 1'b1;
        column.frontend.offset_ua = offset_ua;
        strobes_before = strobes;
        best = -1;
        for (int code = 0; code < CODES; code++) begin
            sweep_code = code;
            cycle();
            residual_mv = column.latch.input_mv;
            if (code == 0)
                low_mv = residual_mv;
            if (code == CODES - 1)
                high_mv = residual_mv;
            if (best < 0 || (residual_mv < 0.0 ? -residual_mv : residual_mv) < nearest_mv) begin
                best = code;
                nearest_mv = residual_mv < 0.0 ? -residual_mv : residual_mv;
            end
        end
        sweeping = 1'b0;
        check(strobes == strobes_before + CODES,
              $sformatf("%+.2f uA: the latch strobed %0d times in %0d cycles of the exhaustive search",
                        offset_ua, strobes - strobes_before, CODES));
    endtask

    // the search from RST_N's release, then DECISION driven both ways while the code must hold
    task automatic judge_search(input int best, input real low_mv, input real high_mv, input string label);
        logic [4:0] code;
        int distance;
        searches++;
        repeat (SEARCH_CYCLES) cycle();
        code = fsm_trim;
        distance = code - best;

        column.frontend.offset_ua = FAR_UA;
        repeat (HOLD_CYCLES) cycle();
        column.frontend.offset_ua = -FAR_UA;
        repeat (HOLD_CYCLES) cycle();
        watching = 1'b0;

        check(!$isunknown(code) && distance >= -1 && distance <= 1,
              $sformatf("%s: code %b, exhaustive best %0d", label, code, best));
        if (!$isunknown(code) && distance != 0)
            adjacent++;
        if (done_rises == 0)
            check(1'b0, $sformatf("%s: CAL_DONE did not rise in %0d cycles after the release", label, edges));
        else
            check(done_edge <= SEARCH_CYCLES,
                  $sformatf("%s: CAL_DONE rose on edge %0d after the release, later than edge %0d",
                            label, done_edge, SEARCH_CYCLES));
        check(done_rises == 1 && done_falls == 0 && fsm_done === 1'b1,
              $sformatf("%s: CAL_DONE rose %0d times, fell %0d times after its first rise, and ends at %b",
                        label, done_rises, done_falls, fsm_done));
        check(trim_moves == 0 && fsm_trim === code,
              $sformatf("%s: TRIM moved %0d times after CAL_DONE, from %b to %b",
                        label, trim_moves, code, fsm_trim));

        // beyond the DAC's range every code reads the same way
        if (low_mv > 0.0) begin
            saturated_low++;
            check(code === 5'd0, $sformatf("%s: code %b beyond the low end, not 0", label, code));
        end
        if (high_mv < 0.0) begin
            saturated_high++;
            check(code === 5'd31, $sformatf("%s: code %b beyond the high end, not 31", label, code));
        end
    endtask

    // DOUT at the first edge after the release is set far to the wrong side, standing in for
    // the SR latch's power-up state that cal_fsm must drop
    task automatic release_cycle(input real offset_ua);
        start_watching();
        column.frontend.offset_ua = offset_ua < 0.0 ? FAR_UA : -FAR_UA;
        cycle(.release_reset(1'b1));
        column.frontend.offset_ua = offset_ua;
    endtask

    task automatic start_watching();
        edges = 0;
        done_rises = 0;
        done_falls = 0;
        done_edge = -1;
        done_time = -1.0;
        trim_moves = 0;
        watching = 1'b1;
    endtask

    task automatic search(input real offset_ua);
        int best;
        real low_mv, high_mv;
        exhaustive(offset_ua, best, low_mv, high_mv);
        release_cycle(offset_ua);
        judge_search(best, low_mv, high_mv, $sformatf("%+.2f uA", offset_ua));
    endtask

    // a search at first_ua reset after some edges, then a new search at second_ua
    task automatic interrupted(input real first_ua, input real second_ua, input int edges_before);
        int best;
        real low_mv, high_mv;
        string reset, label;
        reset = $sformatf("reset at edge %0d of a search at %+.2f uA", edges_before, first_ua);
        label = $sformatf("%+.2f uA after a %s", second_ua, reset);
        exhaustive(second_ua, best, low_mv, high_mv);

        release_cycle(first_ua);
        repeat (edges_before - 1) cycle();
        cycle(.interrupt(1'b1));
        check(reset_trim === RESET_CODE && reset_done === 1'b0,
              $sformatf("%s: TRIM = %b, CAL_DONE = %b just after RST_N fell", reset, reset_trim, reset_done));

        column.frontend.offset_ua = second_ua;
        cycle();
        check(fsm_trim === RESET_CODE && fsm_done === 1'b0,
              $sformatf("%s: TRIM = %b, CAL_DONE = %b after a clock edge in reset", reset, fsm_trim, fsm_done));
        release_cycle(second_ua);
        judge_search(best, low_mv, high_mv, label);
    endtask

    initial begin
        for (int step = 0; step <= SWEEP_STEPS; step++)
            search(SWEEP_LOW_UA + step * SWEEP_STEP_UA);
        search(-FAR_UA);
        search(FAR_UA);

        // edge 1 drops the first sample, edge 6 ends the search, and edge 8 is past it
        for (int edges_before = 1; edges_before <= 8; edges_before++) begin
            interrupted(5.0, -5.0, edges_before);
            interrupted(-5.0, 5.0, edges_before);
        end

        check(saturated_low > 0 && saturated_high > 0,
              $sformatf("the offsets reached beyond the low end %0d times and the high end %0d times",
                        saturated_low, saturated_high));
        $display("searches = %0d", searches);
        $display("searches one code from the best = %0d", adjacent);
        $display("saturated low = %0d", saturated_low);
        $display("saturated high = %0d", saturated_high);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
