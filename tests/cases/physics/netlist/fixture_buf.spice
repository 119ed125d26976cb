* buffer of two inverters, A reaches X only through the inner node
.subckt fixture_buf A VGND VNB VPB VPWR X
X0 inner A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 inner A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 X inner VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 X inner VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
