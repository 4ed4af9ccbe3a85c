`timescale 1ns/1ps

module shift_chain_tb;

    localparam real PERIOD = 50.0;
    localparam real CLOCK_DELAY = 25.0;     // A's CLKL behind the bench clock
    localparam real OUTPUT_DELAY = 0.3;     // SDOUT clock-to-output and wire
    localparam int COUNT_A = 80;
    localparam int COUNT_B = 12345;

    real skew;
    logic clock = 1'b0;
    logic clock_a = 1'b0;
    logic clock_b = 1'b0;
    logic decl_a = 1'b0;
    logic decl_b = 1'b0;
    logic shift = 1'b0;
    logic rstn = 1'b0;
    logic sdout_a, sdin_b, sdout_b;
    logic [13:0] state_a, state_b;
    int bit_index = 0;

    lfsr_counter channel_a (
        .CLKL(clock_a), .DECL(decl_a), .SHIFT(shift), .RSTN(rstn), .SDIN(1'b0),
        .SDOUT(sdout_a), .STATE(state_a)
    );

    assign #(OUTPUT_DELAY) sdin_b = sdout_a;

    lfsr_counter channel_b (
        .CLKL(clock_b), .DECL(decl_b), .SHIFT(shift), .RSTN(rstn), .SDIN(sdin_b),
        .SDOUT(sdout_b), .STATE(state_b)
    );

    // CLOCKS
    // Positive skew delays B's CLKL behind A's, negative skew advances it.
    initial begin
        if (!$value$plusargs("skew=%f", skew)) begin
            $display("error no +skew given");
            $finish;
        end
        if (skew <= -CLOCK_DELAY || skew >= PERIOD / 2) begin
            $display("error skew %f ns out of range", skew);
            $finish;
        end
        $display("skew %.3f", skew);
    end

    always #(PERIOD / 2) clock = ~clock;
    always @(clock) clock_a <= #(CLOCK_DELAY) clock;
    always @(clock) clock_b <= #(CLOCK_DELAY + skew) clock;

    // READER
    // Samples B's SDOUT at B's own falling edges, as the next channel would.
    always @(negedge clock_b)
        if (shift) begin
            $display("bit %0d %b", bit_index, sdout_b);
            bit_index++;
        end

    // SEQUENCE
    initial begin
        repeat (3) @(posedge clock_a);
        rstn = 1'b1;

        for (int cycle = 0; cycle < COUNT_B + 2; cycle++) begin
            @(posedge clock_a);
            decl_a = cycle < COUNT_A;
            decl_b = cycle < COUNT_B;
        end
        $display("state_a %04x state_b %04x", state_a, state_b);

        @(posedge clock_a);
        shift = 1'b1;
        repeat (28) @(posedge clock_a);
        shift = 1'b0;
        repeat (2) @(posedge clock_a);
        $display("bits %0d", bit_index);
        $finish;
    end

endmodule
