* amrail__fill_8: 8-site filler, rails only (hand-written schematic)
.SUBCKT amrail__fill_8 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
.ENDS
