* amrail__invhs_1: high-skew inverter, Y = !A, rising output favoured (hand-written schematic)
.SUBCKT amrail__invhs_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O
MMN Y A VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
MMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.90 L=0.15
.ENDS
