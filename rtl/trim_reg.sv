// Offset trim register

`timescale 1ns / 1ps

module trim_reg (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       sdi,
    input  logic       sle,
    input  logic       nv_valid,
    input  logic [4:0] nv_code,
    output logic       trim4,
    output logic       trim3,
    output logic       trim2,
    output logic       trim1,
    output logic       trim0
);

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [4:0] shift;
    logic [1:0] sle_sync;
    logic       sle_last;
    logic       sle_rise;
    logic [1:0] nv_sync;
    logic       loaded;
    logic [4:0] code;

    // assert reset at once, release it on clk
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // shift the code in, sign bit first
    always_ff @(posedge sclk or negedge reset_n)
        if (!reset_n)
            shift <= 5'b00000;
        else
            shift <= {shift[3:0], sdi};

    // synchronise sle
    // The stages reset high, so an sle that is already high when reset is released is not taken for an edge.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            sle_sync <= 2'b11;
            sle_last <= 1'b1;
        end else begin
            sle_sync <= {sle_sync[0], sle};
            sle_last <= sle_sync[1];
        end

    assign sle_rise = sle_sync[1] & ~sle_last;

    // synchronise nv_valid
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            nv_sync <= 2'b00;
        else
            nv_sync <= {nv_sync[0], nv_valid};

    // load the tester's code or, once, the stored one
    // shift and nv_code cross into clk untimed. Both are still by the time the synchronised strobe is seen.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            code   <= 5'b00000;
            loaded <= 1'b0;
        end else if (sle_rise) begin
            code   <= shift;
            loaded <= 1'b1;
        end else if (nv_sync[1] && !loaded) begin
            code   <= nv_code;
            loaded <= 1'b1;
        end

    assign {trim4, trim3, trim2, trim1, trim0} = code;

endmodule
