module \$_TBUF_ (input A, input E, output Y);
    wire enable_b;

    \$_NOT_ invert (.A(E), .Y(enable_b));

    sky130_fd_sc_hd__ebufn_2 _TECHMAP_REPLACE_ (
        .A(A),
        .TE_B(enable_b),
        .Z(Y)
    );
endmodule
