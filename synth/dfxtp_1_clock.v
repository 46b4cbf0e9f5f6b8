module dfxtp_1_clock (CLK, D, Q);
    input CLK;
    input D;
    output Q;

    sky130_fd_sc_hd__dfxtp_1 register (.CLK(CLK), .D(D), .Q(Q));
endmodule
