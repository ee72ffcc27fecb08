* amrail__fill_2: 2-site filler, rails only (hand-written schematic)
.SUBCKT amrail__fill_2 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
.ENDS
