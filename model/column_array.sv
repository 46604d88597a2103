`timescale 1ns/1ps

module column_array_model #(
    parameter real I_CELL_UA = 20.9
) (
    input  logic [15:0] WL,
    input  logic        PRE_B,
    input  logic        EQ_B,
    input  logic [1:0]  SEL,
    input  logic        WE,
    input  logic        DIN,
    output real         read_current_ua
);

    // cell of row r in column c at bit 16c + r
    logic [31:0] state;

    // write
    always @(WL or SEL or WE or DIN) begin
        for (int column = 0; column < 2; column++)
            for (int row = 0; row < 16; row++)
                if (WE && SEL[column] && WL[row])
                    state[16 * column + row] = DIN;
    end

    // current of the selected cell at the data lines, positive from DLB (a one on the BL side);
    // the mux is read-only and the precharge holds the lines until PRE_B and EQ_B rise
    always @* begin
        read_current_ua = 0.0;
        if (!WE && PRE_B && EQ_B)
            for (int column = 0; column < 2; column++)
                for (int row = 0; row < 16; row++)
                    if (SEL[column] && WL[row]) begin
                        if (state[16 * column + row] === 1'b1)
                            read_current_ua = read_current_ua + I_CELL_UA;
                        else if (state[16 * column + row] === 1'b0)
                            read_current_ua = read_current_ua - I_CELL_UA;
                    end
    end

endmodule
