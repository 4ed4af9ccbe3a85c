`timescale 1ns/1ps

module lfsr_counter_tb;

    localparam real PERIOD = 50.0;
    localparam int LAST_COUNT = 16382;
    localparam logic [13:0] SHIFT_PATTERN = 14'h2a5c;

    logic clock = 1'b1;
    logic decl = 1'b0;
    logic shift = 1'b0;
    logic rstn = 1'b0;
    logic sdin = 1'b0;
    logic sdout;
    logic [13:0] state;
    int pulses = 0;                         // past the last state too

    lfsr_counter dut (
        .CLKL(clock), .DECL(decl), .SHIFT(shift), .RSTN(rstn), .SDIN(sdin),
        .SDOUT(sdout), .STATE(state)
    );

    always #(PERIOD / 2) clock = ~clock;

    // One counted cycle: DECL set at the rising edge, sampled at the falling edge.
    task automatic pulse(input logic counted);
        @(posedge clock);
        decl = counted;
        @(negedge clock);
        #1;
        if (counted)
            pulses++;
    endtask

    initial begin
        // RESET
        repeat (2) @(posedge clock);
        #1;
        $display("reset %04x %b", state, sdout);
        rstn = 1'b1;

        // COUNTING
        // Every third cycle has DECL low and must not count.
        $display("pulses %0d %04x", pulses, state);
        for (int cycle = 0; pulses < 100; cycle++) begin
            pulse(cycle % 3 != 2);
            if (cycle % 3 != 2)
                $display("pulses %0d %04x", pulses, state);
        end
        while (pulses < LAST_COUNT + 5) begin
            pulse(1'b1);
            if (pulses > LAST_COUNT - 10)
                $display("pulses %0d %04x", pulses, state);
        end
        @(posedge clock);
        decl = 1'b0;

        // SHIFT-OUT
        // DECL stays high to show that shifting ignores it.
        @(posedge clock);
        decl = 1'b1;
        shift = 1'b1;
        for (int index = 13; index >= 0; index--) begin
            sdin = SHIFT_PATTERN[index];
            @(negedge clock);
            $display("bit %0d %b", 13 - index, sdout);
            @(posedge clock);
        end
        shift = 1'b0;
        decl = 1'b0;
        #1;
        $display("shifted %04x", state);

        // ASYNCHRONOUS RESET
        // RSTN falls in the low half of the clock, away from any edge.
        @(negedge clock);
        #10;
        rstn = 1'b0;
        #1;
        $display("asynchronous %04x", state);
        @(posedge clock);
        #1;
        $display("reset %04x %b", state, sdout);
        $finish;
    end

endmodule
