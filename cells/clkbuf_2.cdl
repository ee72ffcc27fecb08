* amrail__clkbuf_2: X = A, inverter then a two-finger inverter (hand-written schematic)
.SUBCKT amrail__clkbuf_2 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B X:O
MN1 XB A VGND VNB sky130_fd_pr__nfet_01v8 W=0.52 L=0.15
MP1 XB A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.74 L=0.15
MN2A X XB VGND VNB sky130_fd_pr__nfet_01v8 W=0.74 L=0.15
MN2B X XB VGND VNB sky130_fd_pr__nfet_01v8 W=0.74 L=0.15
MP2A X XB VPWR VPB sky130_fd_pr__pfet_01v8 W=1.10 L=0.15
MP2B X XB VPWR VPB sky130_fd_pr__pfet_01v8 W=1.10 L=0.15
.ENDS
