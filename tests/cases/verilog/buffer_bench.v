// Runs the buffer's rising path once and prints its delay as scaline's testbenches do.
`timescale 1ns / 1ps

module scaline_tb;
    reg A;
    wire X;
    realtime start;
    realtime changed_X;

    buffer dut (.X(X), .A(A));

    always @(X) changed_X = $realtime;

    initial begin
        A = 1'b0;
        #20;
        start = $realtime;
        A = 1'b1;
        #20;
        $display("scaline path=0 delay=%.4f", changed_X - start);
        $display("scaline done");
        $finish;
    end
endmodule
