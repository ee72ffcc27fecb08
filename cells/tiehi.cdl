* amrail__tiehi: HI = 1; a diode-connected nfet holds the pfet gate low (hand-written schematic)
.SUBCKT amrail__tiehi HI VGND VNB VPB VPWR
*.PININFO HI:O VGND:B VNB:B VPB:B VPWR:B
MN XT XT VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP HI XT VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
.ENDS
