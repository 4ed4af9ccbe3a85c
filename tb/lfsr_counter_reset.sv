// Reset test of the counter: no output may be unknown once RSTN is low.
`timescale 1ns/10ps

module lfsr_counter_reset;

    localparam real PERIOD = 50.0;
    localparam int OUTPUTS = 15;            // SDOUT and STATE[13:0]

    logic clock = 1'b0;
    logic decl = 1'b0;
    logic shift = 1'b0;
    logic rstn = 1'b1;
    logic sdin = 1'b0;
    wire sdout;
    wire [13:0] state;
    wire [OUTPUTS - 1:0] outputs = {sdout, state};
    logic watching = 1'b0;
    logic [OUTPUTS - 1:0] unknown = '0;

    lfsr_counter dut (
        .CLKL(clock), .DECL(decl), .SHIFT(shift), .RSTN(rstn), .SDIN(sdin),
        .SDOUT(sdout), .STATE(state)
    );

    always #(PERIOD / 2) clock = ~clock;

    // WATCH
    // Every output is looked at each nanosecond from 1 ns after RSTN falls, so a flop
    // without a reset shows before the first clock edge of the reset can clear it.
    always #1
        if (watching)
            for (int index = 0; index < OUTPUTS; index++)
                if ($isunknown(outputs[index]) && !unknown[index]) begin
                    unknown[index] = 1'b1;
                    if (index == OUTPUTS - 1)
                        $display("unknown SDOUT at %0.1f ns", $realtime);
                    else
                        $display("unknown STATE[%0d] at %0.1f ns", index, $realtime);
                end

    // SEQUENCE
    // The flops start unknown, as at power-up, and the clock runs before RSTN falls.
    initial begin
        repeat (3) @(posedge clock);
        #10;
        rstn = 1'b0;
        #1;
        watching = 1'b1;
        repeat (2) @(posedge clock);
        #5;
        rstn = 1'b1;

        // Counting, then shifting, must leave every output known too.
        repeat (20) begin
            @(posedge clock);
            #5;
            decl = 1'b1;
        end
        shift = 1'b1;
        repeat (14) begin
            @(posedge clock);
            #5;
            sdin = ~sdin;
        end
        @(posedge clock);
        #5;
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish(0);
    end

endmodule
