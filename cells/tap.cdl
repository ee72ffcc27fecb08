* amrail__tap: well and substrate taps, no devices (hand-written schematic)
.SUBCKT amrail__tap VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
.ENDS
