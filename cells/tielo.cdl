* amrail__tielo: LO = 0; a diode-connected pfet holds the nfet gate high (hand-written schematic)
.SUBCKT amrail__tielo LO VGND VNB VPB VPWR
*.PININFO LO:O VGND:B VNB:B VPB:B VPWR:B
MN LO XT VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP XT XT VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
.ENDS
