// ---------------------------------------------------------------------------
// ones_counter_cosim.sv   Ones counter wrapped for ngspice d_cosim
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// One input and one output vector keep the d_cosim pin order fixed under
// both Icarus and Verilator. The first pin of a vector is its most
// significant bit, so an instance lists [CLK RST_N DOUT LEVEL] and
// [PASS DONE COUNT8 ... COUNT0].
module ones_counter_cosim (
    input  wire [3:0]  in,
    output wire [10:0] out
);

    ones_counter counter (
        .CLK   (in[3]),
        .RST_N (in[2]),
        .DOUT  (in[1]),
        .LEVEL (in[0]),
        .COUNT (out[8:0]),
        .DONE  (out[9]),
        .PASS  (out[10])
    );

endmodule
