// ---------------------------------------------------------------------------
// ones_counter.sv   Self-test ones counter with window check
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module ones_counter (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       DOUT,
    input  logic       LEVEL,
    output logic [8:0] COUNT,
    output logic       DONE,
    output logic       PASS
);

    // -----------------------------------------------------------------------
    // Window and limits
    // -----------------------------------------------------------------------
    localparam logic [8:0] SETTLE   = 9'd44;
    localparam logic [8:0] LAST     = 9'd300;

    localparam logic [8:0] HIGH_MIN = 9'd154;
    localparam logic [8:0] HIGH_MAX = 9'd166;
    localparam logic [8:0] LOW_MIN  = 9'd90;
    localparam logic [8:0] LOW_MAX  = 9'd102;

    // -----------------------------------------------------------------------
    // Clock and ones counters
    // -----------------------------------------------------------------------
    // clocks holds the rising edges taken since reset release, so the edge
    // being taken is clock number clocks + 1. Both counters hold at DONE.
    logic [8:0] clocks;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            clocks <= '0;
            COUNT  <= '0;
            DONE   <= 1'b0;
        end else if (!DONE) begin
            clocks <= clocks + 9'd1;
            if (clocks >= SETTLE)
                COUNT <= COUNT + {8'd0, DOUT};
            if (clocks == LAST - 9'd1)
                DONE <= 1'b1;
        end
    end

    // -----------------------------------------------------------------------
    // Window check
    // -----------------------------------------------------------------------
    logic in_high;
    logic in_low;

    assign in_high = (COUNT >= HIGH_MIN) && (COUNT <= HIGH_MAX);
    assign in_low  = (COUNT >= LOW_MIN)  && (COUNT <= LOW_MAX);
    assign PASS    = DONE && (LEVEL ? in_high : in_low);

endmodule
