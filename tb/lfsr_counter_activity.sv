// Switching activity of the counter at full scale, for the flow's power estimate.
`timescale 1ns/10ps

module lfsr_counter_activity;

    localparam real PERIOD = 50.0;
    localparam int CYCLES = 2000;
    localparam int COUNT_PERCENT = 40;      // 40 nA: 16,000 packets in 40,000 cycles

    logic clock = 1'b0;
    logic decl = 1'b0;
    logic rstn = 1'b0;
    int seed = 11;
    int counted = 0;
    wire sdout;
    wire [13:0] state;

    lfsr_counter dut (
        .CLKL(clock), .DECL(decl), .SHIFT(1'b0), .RSTN(rstn), .SDIN(1'b0),
        .SDOUT(sdout), .STATE(state)
    );

    always #(PERIOD / 2) clock = ~clock;

    // DECL is set 5 ns after the rising edge on a random 40 % of cycles.
    initial begin
        repeat (2) @(posedge clock);
        #5;
        rstn = 1'b1;
        @(posedge clock);
        #5;
        $dumpfile("activity.vcd");
        $dumpvars(0, dut);
        repeat (CYCLES) begin
            decl = ($unsigned($random(seed)) % 100) < COUNT_PERCENT;
            counted += decl;
            @(posedge clock);
            #5;
        end
        $dumpoff;
        $display("activity over %0d cycles with %0d counted", CYCLES, counted);
        $finish(0);
    end

endmodule
