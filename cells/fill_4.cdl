* amrail__fill_4: 4-site filler, rails only (hand-written schematic)
.SUBCKT amrail__fill_4 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
.ENDS
