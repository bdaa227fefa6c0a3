* three-state inverter in the form of einvp: TE gates the pull-down stack, its inverse TEB the pull-up
.subckt einv A TE VGND VNB VPB VPWR Z
XIN TEB TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIP TEB TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XP0 VPWR TEB up VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XP1 up A Z VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN0 Z A down VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 down TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends einv
