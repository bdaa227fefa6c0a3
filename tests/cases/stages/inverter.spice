* inverter, with a continued line and a wire capacitor
.subckt inverter A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ w=1 l=0.15
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Cw0 Y VGND 1e-16
.ends inverter
