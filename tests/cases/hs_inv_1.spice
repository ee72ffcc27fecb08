* Hand-written schematic of sky130_fd_sc_hs__inv_1 (X instances, W/L in um, as ngspice wants).
* W/L read once from a Magic extraction of the hs GDS: NMOS is the LVT device.
.subckt sky130_fd_sc_hs__inv_1 A Y VGND VNB VPB VPWR
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends
