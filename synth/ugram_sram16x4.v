module ugram_sram16x4 (
    input  wire       CLK,
    input  wire [3:0] ADDR,
    input  wire [3:0] DIN,
    input  wire       WE,
    input  wire       OE_B,
    output wire [3:0] DOUT
);

    // one slice per bit, with the clock, address and controls shared
    ugram_sram16x1_hd slice_0 (.CLK(CLK), .ADDR(ADDR), .DIN(DIN[0]), .WE(WE), .OE_B(OE_B), .DOUT(DOUT[0]));
    ugram_sram16x1_hd slice_1 (.CLK(CLK), .ADDR(ADDR), .DIN(DIN[1]), .WE(WE), .OE_B(OE_B), .DOUT(DOUT[1]));
    ugram_sram16x1_hd slice_2 (.CLK(CLK), .ADDR(ADDR), .DIN(DIN[2]), .WE(WE), .OE_B(OE_B), .DOUT(DOUT[2]));
    ugram_sram16x1_hd slice_3 (.CLK(CLK), .ADDR(ADDR), .DIN(DIN[3]), .WE(WE), .OE_B(OE_B), .DOUT(DOUT[3]));

endmodule
