* nand2 with its series node between the two pull-down devices
.subckt nand2 A B VGND VNB VPB VPWR Y
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPB VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XNA Y A stack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB stack B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends nand2
