* cell netlist for the hand capacitance tests

.subckt sky130_fd_sc_hd__einvn_1 A TE_B VGND VNB VPB VPWR Z
X0 te TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 te TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X2 Z A pmid VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 pmid TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 Z A nmid VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 nmid te VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt sky130_fd_sc_hd__einvp_1 A TE VGND VNB VPB VPWR Z
X0 Z A nmid VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 nmid TE VGND VNB sky130_fd_pr__nfet_nokit w=650000u l=150000u
.ends
