// A buffer with one specify path, for the tests of the Icarus runner.
`timescale 1ns / 1ps

module buffer (X, A);
    output X;
    input A;

    assign X = A;

    specify
        (A +=> X) = (0.050, 0.050);
    endspecify
endmodule
