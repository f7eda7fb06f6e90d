// ---------------------------------------------------------------------------
// ones_counter_cosim.sv   Vector-port wrapper for ngspice d_cosim
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// One input and one output vector keep the d_cosim pin order fixed. The
// first pin of a vector is its most significant bit, so the instance lists
// [clk rst_n dout level] and [pass done count8 ... count0].
module ones_counter_cosim (
    input  wire [3:0]  in,
    output wire [10:0] out
);

    ones_counter counter (
        .clk   (in[3]),
        .rst_n (in[2]),
        .dout  (in[1]),
        .level (in[0]),
        .count (out[8:0]),
        .done  (out[9]),
        .pass  (out[10])
    );

endmodule
