// Latch word to code, with a flag for a word that no single input pulse can leave.
`timescale 1ns / 1ps
module decoder (
    input  wire [15:0] word,    // latch k at word[k], 0 where the latch fired
    output reg  [4:0]  code,
    output reg         flag
);
    integer latch;
    integer zeros;
    integer lowest;
    integer highest;

    always @* begin
        zeros = 0;
        lowest = -1;
        highest = -1;
        for (latch = 0; latch < 16; latch = latch + 1)
            if (word[latch] === 1'b0) begin
                zeros = zeros + 1;
                if (lowest < 0)
                    lowest = latch;
                highest = latch;
            end

        code = 5'd0;
        flag = 1'b0;
        if ((^word) === 1'bx) begin
            code = 5'bx;
            flag = 1'bx;
        end else if (zeros == 1)
            code = 2 * lowest + 1;
        else if (zeros == 2 && highest == lowest + 1)
            code = 2 * highest;
        else if (zeros != 0)
            flag = 1'b1;
    end
endmodule
