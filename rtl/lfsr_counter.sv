// Fourteen-bit LFSR counter of one pixel channel, with count and serial-shift modes.
module lfsr_counter (
    input  logic        CLKL,
    input  logic        DECL,
    input  logic        SHIFT,
    input  logic        RSTN,
    input  logic        SDIN,
    output logic        SDOUT,
    output logic [13:0] STATE
);

    // The successor of LAST would be the reset state, so counting stops here.
    localparam logic [13:0] LAST = 14'h2000;

    logic feedback;
    logic advance;

    assign feedback = ~(STATE[13] ^ STATE[12] ^ STATE[11] ^ STATE[1]);
    assign advance = SHIFT | (DECL & (STATE != LAST));

    // CLOCK GATE
    // The state flops see only the edges that advance the state, and every edge while
    // RSTN is low; this halves the counter's power. The latch is open while CLKL is high,
    // so the gated clock cannot glitch. Opening the gate during reset lets a reset that
    // begins at power-up, with no RSTN edge, reach the flops in simulation.
    logic enable;
    logic state_clock;

    always_latch
        if (CLKL)
            enable = advance | ~RSTN;

    assign state_clock = CLKL | ~enable;

    // STATE SHIFTER
    // Reset is asynchronous because every flop of the kit has a reset pin, so it costs
    // no gates. From the reset state only STATE[0] can change at the next falling edge,
    // so a release close to that edge costs at most one count, never an illegal state.
    always_ff @(negedge state_clock or negedge RSTN)
        if (!RSTN)
            STATE <= '0;
        else
            STATE <= {STATE[12:0], SHIFT ? SDIN : feedback};

    // SERIAL OUTPUT
    // SDOUT takes STATE[13] on the rising edge, half a cycle away from every shift,
    // so a neighbour whose CLKL falls early or late by up to nearly half a period
    // still samples the right bit. With SHIFT high, the k-th falling edge (k = 1
    // to 14) samples bit 14 - k of the state held before the first shift: MSB
    // first, and the MSB is on SDOUT from the rising edge before that first edge.
    always_ff @(posedge CLKL or negedge RSTN)
        if (!RSTN)
            SDOUT <= 1'b0;
        else
            SDOUT <= STATE[13];

endmodule
