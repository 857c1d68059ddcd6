// model that does not compile
module elliptic_lowpass_model (input logic clk, input real vin, input logic [4:0] trim, output real vout)
endmodule
