// Every latch word through the decoder, one line each: word, code, flag.
`timescale 1ns / 1ps
module decoder_tb;
    reg  [15:0] word;
    wire [4:0]  code;
    wire        flag;
    integer     value;

    decoder dut (.word(word), .code(code), .flag(flag));

    initial begin
        for (value = 0; value < 65536; value = value + 1) begin
            word = value;
            #1 $display("%b %0d %b", word, code, flag);
        end
        $display("words %0d", value);
    end
endmodule
