* amrail__inv_2: Y = !A, two fingers (hand-written schematic)
.SUBCKT amrail__inv_2 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O
MMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.52 L=0.15
MMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.52 L=0.15
MMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.74 L=0.15
MMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.74 L=0.15
.ENDS
