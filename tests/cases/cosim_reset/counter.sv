// Saturating counter for the d_cosim reset check
`timescale 1ns/1ps

module counter (
    input  logic       clk,
    input  logic       rst_n,
    output logic [2:0] count
);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            count <= 3'd0;
        else if (count != 3'd7)
            count <= count + 3'd1;

endmodule
