* Two made-up cells in the kit's format, with supply pins between the signal pins
.subckt test_inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u
+ l=150000u
.ends

.subckt test_nand2 B A VGND VNB VPB VPWR Y
X0 Y A mid VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 mid B VGND VNB sky130_fd_pr__special_nfet_01v8 w=650000u l=150000u
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt test_unused A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
