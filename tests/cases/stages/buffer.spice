* two inverters in a row; the shared supplies and wells must not join them
.subckt buffer A VGND VNB VPB VPWR X
XP1 Ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=2 w=1 l=0.15
XN1 Ab A VGND VNB sky130_fd_pr__nfet_01v8 m=2 w=0.65 l=0.15
XP2 X Ab VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=8 w=1 l=0.15
XN2 X Ab VGND VNB sky130_fd_pr__nfet_01v8 m=8 w=0.65 l=0.15
.ends buffer
