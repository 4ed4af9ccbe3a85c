// Self-checking testbench of the counter against a reference LFSR stepped here.
`timescale 1ns/10ps

module lfsr_counter_check;

    localparam real PERIOD = 50.0;
    localparam real HALF = PERIOD / 2;
    localparam int LENGTH = 16383;                          // 2^14 - 1 states
    localparam int LAST_COUNT = LENGTH - 1;
    localparam logic [14:0] POLYNOMIAL = 15'b111_0000_0000_0101;   // x^14 + x^13 + x^12 + x^2 + 1
    localparam real RACE = 1.0;                             // RSTN this close to an edge may lose that edge
    localparam int SKEWS = 9;

    int failures = 0;
    int seed = 7;

    // REFERENCE
    // Fibonacci form with XNOR feedback: the new bit 0 is the complement of the sum of
    // the state bits that sit at the polynomial's taps (x^k reads bit k - 1).
    function automatic logic [13:0] successor(input logic [13:0] state);
        logic bit_in = 1'b1;
        for (int power = 1; power <= 14; power++)
            if (POLYNOMIAL[power])
                bit_in ^= state[power - 1];
        return {state[12:0], bit_in};
    endfunction

    logic [13:0] table_state [LENGTH];

    task automatic build_table;
        logic [13:0] state = '0;
        for (int count = 0; count < LENGTH; count++) begin
            table_state[count] = state;
            state = successor(state);
            if (count < LENGTH - 1 && state == 14'h0)
                fail("reference", $sformatf("returns to the reset state after %0d steps", count + 1));
        end
        if (state != 14'h0)
            fail("reference", "does not return to the reset state after 16,383 steps");
    endtask

    // B's CLKL against A's in each chain, late and early
    function automatic real skew(input int index);
        case (index)
            0: return 0.0;
            1: return 0.6;
            2: return -0.6;
            3: return 5.0;
            4: return -5.0;
            5: return 12.5;
            6: return -12.5;
            7: return 20.0;
            default: return -20.0;
        endcase
    endfunction

    // RSTN against a clock edge
    function automatic real offset(input int index);
        case (index)
            0: return -1.0;
            1: return -0.1;
            2: return 0.0;
            3: return 0.1;
            default: return 1.0;
        endcase
    endfunction

    task automatic fail(input string check, input string what);
        failures++;
        $display("failure %0d %s at %0.2f ns: %s", failures, check, $realtime, what);
    endtask

    // SINGLE COUNTER
    logic clock = 1'b1;
    logic decl = 1'b0;
    logic shift = 1'b0;
    logic rstn = 1'b0;
    logic sdin = 1'b0;
    wire sdout;
    wire [13:0] state;

    lfsr_counter dut (
        .CLKL(clock), .DECL(decl), .SHIFT(shift), .RSTN(rstn), .SDIN(sdin),
        .SDOUT(sdout), .STATE(state)
    );

    always #(HALF) clock = ~clock;

    // SCOREBOARD
    // The expected state moves on CLKL's falling edge from the inputs sampled there, and
    // the expected SDOUT on its rising edge. Both are compared 1 ns after the edge. A
    // mismatch is counted and the reference takes the counter's value, so that one fault
    // is named once rather than on every later cycle.
    logic [13:0] expected = '0;
    logic expected_sdout = 1'b0;
    logic [13:0] before_edge;
    logic racing;
    realtime released = -1000.0;
    int checked_edges = 0;

    always @(negedge rstn) begin
        expected = '0;
        expected_sdout = 1'b0;
        #0.5;
        if (state !== 14'h0 || sdout !== 1'b0)
            fail("asynchronous_reset", $sformatf("state %h, SDOUT %b", state, sdout));
    end

    always @(posedge rstn)
        released = $realtime;

    always @(negedge clock) begin
        before_edge = expected;
        racing = $realtime - released <= RACE;
        if (!rstn)
            expected = '0;
        else if (shift)
            expected = {expected[12:0], sdin};
        else if (decl && expected != table_state[LAST_COUNT])
            expected = successor(expected);
        #1;
        checked_edges++;
        if (racing && state === before_edge)
            expected = before_edge;
        if (state !== expected) begin
            fail(shift ? "shift" : decl ? "count" : "hold",
                 $sformatf("state %h, expected %h", state, expected));
            expected = state;
        end
    end

    always @(posedge clock) begin
        expected_sdout = rstn ? expected[13] : 1'b0;
        #1;
        if (sdout !== expected_sdout) begin
            fail("sdout", $sformatf("SDOUT %b, expected %b", sdout, expected_sdout));
            expected_sdout = sdout;
        end
    end

    // STIMULUS
    // DECL, SHIFT and SDIN change after CLKL's rising edge, within the 10 ns that the
    // comparator and the array's control take.
    task automatic after_rise;
        @(posedge clock);
        #(1.0 + ($unsigned($random(seed)) % 90) / 10.0);
    endtask

    task automatic cycles(input int number, input int decl_percent);
        repeat (number) begin
            after_rise;
            decl = ($unsigned($random(seed)) % 100) < decl_percent;
        end
    endtask

    task automatic shift_burst(input int number);
        after_rise;
        shift = 1'b1;
        repeat (number) begin
            sdin = $random(seed);
            decl = $random(seed);
            after_rise;
        end
        shift = 1'b0;
    endtask

    task automatic reset_for(input int number);
        after_rise;
        rstn = 1'b0;
        repeat (number) @(posedge clock);
        #5;
        rstn = 1'b1;
    endtask

    // RSTN falls, then rises, at an offset from the given edge of CLKL.
    task automatic reset_at(input logic rising, input real fall_offset, input real rise_offset);
        if (rising) @(posedge clock); else @(negedge clock);
        #(PERIOD + fall_offset);
        rstn = 1'b0;
        if (rising) @(posedge clock); else @(negedge clock);
        #(PERIOD + rise_offset);
        rstn = 1'b1;
    endtask

    logic single_done = 1'b0;

    initial begin : single
        build_table;
        if (table_state[LAST_COUNT] !== 14'h2000)
            fail("reference", $sformatf("last state %h", table_state[LAST_COUNT]));

        // Power-up: RSTN low for two clocks.
        repeat (2) @(posedge clock);
        #5;
        rstn = 1'b1;

        // COUNTING
        // Random DECL for a while, then DECL held high through the last state.
        cycles(3000, 70);
        cycles(LAST_COUNT, 100);
        cycles(40, 100);
        #10;
        if (state !== table_state[LAST_COUNT])
            fail("stop", $sformatf("state %h after more than 16,382 counts with DECL high", state));

        // SHIFT MID-FRAME
        // Bursts of 1 to 20 shifts between stretches of counting, one from the last state.
        shift_burst(5);
        cycles(50, 100);
        reset_for(2);
        for (int burst = 0; burst < 40; burst++) begin
            cycles(1 + $unsigned($random(seed)) % 300, 80);
            shift_burst(1 + $unsigned($random(seed)) % 20);
        end
        cycles(100, 60);

        // RESET NEXT TO EITHER EDGE
        // Each offset for the fall and for the rise, around both edges, with counting between.
        for (int edge_kind = 0; edge_kind < 2; edge_kind++)
            for (int fall = 0; fall < 5; fall++)
                for (int rise = 0; rise < 5; rise++) begin
                    decl = 1'b1;
                    repeat (3) @(posedge clock);
                    reset_at(edge_kind, offset(fall), offset(rise));
                    cycles(3 + $unsigned($random(seed)) % 30, 90);
                end

        // Reset in the middle of a shift.
        cycles(200, 100);
        after_rise;
        shift = 1'b1;
        repeat (6) after_rise;
        rstn = 1'b0;
        repeat (2) after_rise;
        rstn = 1'b1;
        repeat (6) after_rise;
        shift = 1'b0;
        cycles(20, 100);
        @(posedge clock);
        #2;
        single_done = 1'b1;
    end

    // CHAINS
    // Two counters a chain, B's SDIN on A's SDOUT through 0.3 ns, one chain for each skew
    // of B's CLKL against A's. A's CLKL lags the bench clock by half a period, so B's can
    // lead it by up to nearly that.
    logic [SKEWS - 1:0] chain_done = '0;

    for (genvar index = 0; index < SKEWS; index++) begin : chain
        localparam real CLOCK_DELAY = HALF;
        localparam int COUNT_A = 80 + 611 * index;
        localparam int COUNT_B = 12345 - 1013 * index;

        logic clock_a = 1'b0;
        logic clock_b = 1'b0;
        logic decl_a = 1'b0;
        logic decl_b = 1'b0;
        logic chain_shift = 1'b0;
        logic chain_rstn = 1'b0;
        wire sdout_a, sdin_b, sdout_b;
        wire [13:0] state_a, state_b;
        logic [13:0] held_a, held_b;
        int bits = 0;
        int cycle_b = 0;
        logic counting = 1'b0;

        lfsr_counter channel_a (
            .CLKL(clock_a), .DECL(decl_a), .SHIFT(chain_shift), .RSTN(chain_rstn), .SDIN(1'b0),
            .SDOUT(sdout_a), .STATE(state_a)
        );

        assign #(0.3) sdin_b = sdout_a;

        lfsr_counter channel_b (
            .CLKL(clock_b), .DECL(decl_b), .SHIFT(chain_shift), .RSTN(chain_rstn), .SDIN(sdin_b),
            .SDOUT(sdout_b), .STATE(state_b)
        );

        always @(clock) clock_a <= #(CLOCK_DELAY) clock;
        always @(clock) clock_b <= #(CLOCK_DELAY + skew(index)) clock;

        // B's DECL is launched from B's own clock, 4 ns after its rising edge.
        always @(posedge clock_b)
            if (counting) begin
                decl_b <= #4 cycle_b < COUNT_B;
                cycle_b++;
            end

        // The next channel samples B's SDOUT on B's falling edges.
        always @(negedge clock_b)
            if (chain_shift) begin
                logic expected_bit;
                expected_bit = bits < 14 ? held_b[13 - bits] : held_a[13 - (bits - 14)];
                if (sdout_b !== expected_bit)
                    fail($sformatf("chain_skew_%0.1f", skew(index)),
                         $sformatf("bit %0d is %b, expected %b", bits, sdout_b, expected_bit));
                bits++;
            end

        initial begin
            repeat (3) @(posedge clock_a);
            #2;
            chain_rstn = 1'b1;
            counting = 1'b1;
            for (int cycle = 0; cycle < COUNT_A + 2; cycle++) begin
                @(posedge clock_a);
                decl_a <= #4 cycle < COUNT_A;
            end
            wait (cycle_b > COUNT_B + 2);
            counting = 1'b0;
            @(posedge clock_a);
            held_a = state_a;
            held_b = state_b;
            if (state_a !== table_state[COUNT_A] || state_b !== table_state[COUNT_B])
                fail($sformatf("chain_skew_%0.1f", skew(index)),
                     $sformatf("states %h and %h after %0d and %0d counts", state_a, state_b, COUNT_A, COUNT_B));

            #2;
            chain_shift = 1'b1;
            repeat (28) @(posedge clock_a);
            #2;
            chain_shift = 1'b0;
            repeat (2) @(posedge clock_a);
            if (bits != 28)
                fail($sformatf("chain_skew_%0.1f", skew(index)), $sformatf("%0d bits shifted out, expected 28", bits));
            chain_done[index] = 1'b1;
        end
    end

    // VERDICT
    initial begin
        wait (single_done && &chain_done);
        $display("checked %0d falling edges of the single counter", checked_edges);
        $display("failures = %0d", failures);
        $finish(0);
    end

    // A bounded run: the whole sequence takes about 40,000 clock cycles.
    initial begin
        #(100000 * PERIOD);
        fail("timeout", "the sequence did not end within 100,000 cycles");
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
