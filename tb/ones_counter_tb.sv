// ---------------------------------------------------------------------------
// ones_counter_tb.sv   Self-checking testbench and reset test
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module ones_counter_tb;

    localparam realtime PERIOD  = 354.31;
    localparam int      FIRST   = 45;
    localparam int      LAST    = 300;
    localparam int      CLOCKS  = 312;
    localparam int      FLIP_AT = 306;
    localparam int      SEED    = 1;

    // -----------------------------------------------------------------------
    // Device under test
    // -----------------------------------------------------------------------
    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       dout  = 1'b0;
    logic       level = 1'b0;
    logic [8:0] count;
    logic       done;
    logic       pass;

    ones_counter dut (
        .CLK   (clk),
        .RST_N (rst_n),
        .DOUT  (dout),
        .LEVEL (level),
        .COUNT (count),
        .DONE  (done),
        .PASS  (pass)
    );

    always #(PERIOD / 2) clk = ~clk;

    // -----------------------------------------------------------------------
    // Scoreboard
    // -----------------------------------------------------------------------
    int failures        = 0;
    int unknown_outputs = 0;
    int checks          = 0;
    int cases           = 0;
    int passing_cases   = 0;
    bit reset_seen      = 1'b0;
    int seed            = SEED;

    bit stream [1:CLOCKS + 1];

    function automatic bit in_window(int ones, bit high);
        int centre;
        centre = high ? 160 : 96;
        return (ones - centre <= 6) && (centre - ones <= 6);
    endfunction

    task automatic compare(input int clock, input int ones, input bit finished,
                           input bit flagged);
        checks++;
        if (count !== ones[8:0] || done !== finished || pass !== flagged) begin
            failures++;
            if (failures <= 20)
                $display("mismatch in case %0d at clock %0d: count %0d done %b pass %b, expected %0d %b %b",
                         cases, clock, count, done, pass, ones, finished, flagged);
        end
    endtask

    // Icarus 13 returns 1 from $isunknown on a concatenation even when every
    // bit is known, so the reduction XOR is tested for X instead.
    task automatic sample_unknown(input string where);
        if ((^{count, done, pass}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 20)
                $display("unknown output %s at %0.2f ns: count %b done %b pass %b",
                         where, $realtime, count, done, pass);
        end
    endtask

    // Every falling edge once reset has been asserted
    always @(negedge clk)
        if (reset_seen)
            sample_unknown("at falling edge");

    // -----------------------------------------------------------------------
    // Stream builders
    // -----------------------------------------------------------------------
    function automatic int random_below(int limit);
        int value;
        value = $random(seed);
        if (value < 0)
            value = -value;
        return value % limit;
    endfunction

    task automatic clear_stream;
        for (int k = 1; k <= CLOCKS + 1; k++)
            stream[k] = 1'b0;
    endtask

    task automatic fill_outside_window;
        for (int k = 1; k <= CLOCKS + 1; k++)
            if (k < FIRST || k > LAST)
                stream[k] = random_below(2);
    endtask

    // ones at random free clocks, low to high inclusive
    task automatic scatter_ones(input int ones, input int low, input int high);
        int placed;
        int clock;
        placed = 0;
        while (placed < ones) begin
            clock = low + random_below(high - low + 1);
            if (!stream[clock]) begin
                stream[clock] = 1'b1;
                placed++;
            end
        end
    endtask

    // Ones at clocks 44 and 301 must be ignored, at 45 and 300 counted
    task automatic edge_stream(input int ones);
        clear_stream();
        fill_outside_window();
        stream[FIRST - 1] = 1'b1;
        stream[FIRST]     = 1'b1;
        stream[LAST]      = 1'b1;
        stream[LAST + 1]  = 1'b1;
        scatter_ones(ones - 2, FIRST + 1, LAST - 1);
    endtask

    // first-order modulator on a DC input from a random start
    task automatic modulator_stream(input real input_level);
        real state;
        state = (random_below(2001) - 1000) / 1000.0;
        for (int k = 1; k <= CLOCKS + 1; k++) begin
            stream[k] = (state >= 0.0);
            state += input_level - (stream[k] ? 1.0 : -1.0);
        end
    endtask

    function automatic int window_ones();
        window_ones = 0;
        for (int k = FIRST; k <= LAST; k++)
            window_ones += stream[k];
    endfunction

    // -----------------------------------------------------------------------
    // One measurement from reset release to reset assertion
    // -----------------------------------------------------------------------
    // Reset is held on entry. DOUT changes only after CLK falls, and every
    // output is compared at the falling edge that follows each clock.
    task automatic run_case(input bit high, input bit flip_level);
        int ones;
        bit finished;
        bit flagged;

        @(negedge clk);
        level = high;
        dout  = stream[1];
        #(PERIOD / 4) rst_n = 1'b1;

        ones = 0;
        for (int k = 1; k <= CLOCKS; k++) begin
            @(negedge clk);
            if (k >= FIRST && k <= LAST)
                ones += stream[k];
            finished = (k >= LAST);
            flagged  = finished && in_window(ones, level);
            compare(k, ones, finished, flagged);
            if (k == LAST && flagged)
                passing_cases++;
            dout = stream[k + 1];
            if (flip_level && k == FLIP_AT)
                level = ~level;
        end

        #(PERIOD / 8) rst_n = 1'b0;
        #1;
        sample_unknown("after reset");
        compare(0, 0, 1'b0, 1'b0);
        cases++;
    endtask

    // Reset asserted while CLK is high, part way through the window
    task automatic interrupted_case(input int clocks_run);
        @(negedge clk);
        level = 1'b1;
        dout  = 1'b1;
        #(PERIOD / 4) rst_n = 1'b1;
        repeat (clocks_run) @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b0;
        #1;
        sample_unknown("after reset");
        compare(-1, 0, 1'b0, 1'b0);
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------
    int edges [8] = '{153, 154, 166, 167, 89, 90, 102, 103};
    int expected_passing;

    initial begin
        // Reset from unknown state
        #(PERIOD / 8) rst_n = 1'b0;
        reset_seen = 1'b1;
        #1;
        sample_unknown("after reset");
        compare(0, 0, 1'b0, 1'b0);
        repeat (2) @(negedge clk);

        // Window edges at both levels
        expected_passing = 0;
        for (int high = 1; high >= 0; high--)
            foreach (edges[i]) begin
                edge_stream(edges[i]);
                run_case(high == 1, 1'b1);
                if (in_window(edges[i], high == 1))
                    expected_passing++;
            end

        // Window boundaries alone
        clear_stream();
        stream[FIRST - 1] = 1'b1;
        stream[LAST + 1]  = 1'b1;
        run_case(1'b1, 1'b0);

        clear_stream();
        stream[FIRST] = 1'b1;
        stream[LAST]  = 1'b1;
        run_case(1'b0, 1'b0);

        // Saturated streams
        for (int k = 1; k <= CLOCKS + 1; k++)
            stream[k] = 1'b1;
        run_case(1'b1, 1'b0);

        clear_stream();
        run_case(1'b0, 1'b1);

        // Reset part way through, then a full measurement
        interrupted_case(150);
        edge_stream(160);
        run_case(1'b1, 1'b0);
        expected_passing++;

        // Modulator streams at +1/4 and -1/4 full scale
        for (int i = 0; i < 4; i++) begin
            modulator_stream(0.25);
            if (window_ones() < 159 || window_ones() > 161)
                $fatal(1, "modulator stream holds %0d ones", window_ones());
            run_case(1'b1, 1'b0);
            expected_passing++;

            modulator_stream(-0.25);
            if (window_ones() < 95 || window_ones() > 97)
                $fatal(1, "modulator stream holds %0d ones", window_ones());
            run_case(1'b0, 1'b0);
            expected_passing++;
        end

        // Random counts around both windows
        for (int i = 0; i < 32; i++) begin
            bit high;
            high = random_below(2);
            clear_stream();
            fill_outside_window();
            scatter_ones((high ? 160 : 96) - 12 + random_below(25), FIRST, LAST);
            run_case(high, random_below(2));
        end

        // Random density streams
        for (int i = 0; i < 8; i++) begin
            int density;
            density = random_below(101);
            for (int k = 1; k <= CLOCKS + 1; k++)
                stream[k] = random_below(100) < density;
            run_case(random_below(2), 1'b1);
        end

        // The edge cases must have reached the window check
        if (cases < 69 || checks < 69 * CLOCKS) begin
            $display("testbench incomplete: %0d cases, %0d checks", cases, checks);
            $fatal(1);
        end
        if (passing_cases < expected_passing) begin
            $display("only %0d passing measurements, at least %0d expected",
                     passing_cases, expected_passing);
            failures++;
        end

        $display("cases run: %0d, checks: %0d, in-window measurements: %0d",
                 cases, checks, passing_cases);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // Watchdog
    initial begin
        #(PERIOD * 100000);
        $display("testbench timed out");
        $fatal(1);
    end

endmodule
