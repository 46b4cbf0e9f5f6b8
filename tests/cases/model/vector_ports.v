// ugram_sram16x1_hd: behavioural model of one bit slice of the 16-word by 4-bit SRAM with sky130_fd_sc_hd periphery.
// VPWR and VGND are left out, because the model's behaviour does not depend on them and netlists connect the slice by its signal pins.
`timescale 1ns / 1ps

module ugram_sram16x1_hd (
    input  wire       CLK,
    input  wire [3:0] ADDR,
    input  wire [0:0] DIN,
    input  wire       WE,
    input  wire       OE_B,
    output wire [0:0] DOUT
);

    reg [3:0] address_q;
    reg       data_q;
    reg       write_q;
    reg       dout_q;
    reg       memory [0:15];

    // input registers
    always @(posedge CLK) begin
        address_q <= ADDR;
        data_q <= DIN[0];
        write_q <= WE;
    end

    // write in the low phase
    always @(negedge CLK)
        if (write_q)
            memory[address_q] <= data_q;

    // The DOUT register reads the word of the cycle before. A write of that cycle has already
    // replaced it in the low phase, so a write is seen on DOUT as the written bit.
    always @(posedge CLK)
        dout_q <= memory[address_q];

    // A gate primitive drives the output because Yosys warns on every z constant.
    bufif0 driver (DOUT[0], dout_q, OE_B);

endmodule
