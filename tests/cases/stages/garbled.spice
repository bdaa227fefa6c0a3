* inverter whose pull-down device lost its source
.subckt garbled A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN Y A VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends garbled
