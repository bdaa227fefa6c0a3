* an inverter whose output component also takes A's inverse Ab, each of which switches Y on its own:
* the pull-up needs A low and Ab high, and either A high or Ab low pulls Y down
.subckt undecided A VGND VNB VPB VPWR Y
XIP Ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XIN Ab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPU VPWR A mid VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XNU mid Ab Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XND Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPD Y Ab VGND VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends undecided
