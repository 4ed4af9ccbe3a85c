`timescale 1ns/1ps

module lfsr_counter_cosim (
    // ivlng gives the first node of each d_cosim vector to the MSB
    input  logic [4:0]  inputs,     // CLKL DECL SHIFT RSTN SDIN
    output logic [14:0] outputs     // SDOUT STATE[13:0]
);

    lfsr_counter counter (
        .CLKL(inputs[4]), .DECL(inputs[3]), .SHIFT(inputs[2]), .RSTN(inputs[1]), .SDIN(inputs[0]),
        .SDOUT(outputs[14]), .STATE(outputs[13:0])
    );

endmodule
