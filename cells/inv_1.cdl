* amrail__inv_1: Y = !A (hand-written schematic)
.SUBCKT amrail__inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O
MMN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.52 L=0.15
MMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.74 L=0.15
.ENDS
