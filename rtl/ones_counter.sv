// ---------------------------------------------------------------------------
// ones_counter.sv   Self-test ones counter with window check
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module ones_counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dout,
    input  logic       level,
    output logic [8:0] count,
    output logic       done,
    output logic       pass
);

    // -----------------------------------------------------------------------
    // Measurement window and pass limits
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
    // clocks holds the number of rising edges since reset release, so the
    // edge being taken is clock (clocks + 1). Both counters freeze at done.
    logic [8:0] clocks;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clocks <= '0;
            count  <= '0;
            done   <= 1'b0;
        end else if (!done) begin
            clocks <= clocks + 9'd1;
            if (clocks >= SETTLE)
                count <= count + {8'd0, dout};
            if (clocks == LAST - 9'd1)
                done <= 1'b1;
        end
    end

    // -----------------------------------------------------------------------
    // Window check
    // -----------------------------------------------------------------------
    logic in_high;
    logic in_low;

    assign in_high = (count >= HIGH_MIN) && (count <= HIGH_MAX);
    assign in_low  = (count >= LOW_MIN)  && (count <= LOW_MAX);
    assign pass    = done && (level ? in_high : in_low);

endmodule
