* amrail__fill_1: 1-site filler, rails only (hand-written schematic)
.SUBCKT amrail__fill_1 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
.ENDS
