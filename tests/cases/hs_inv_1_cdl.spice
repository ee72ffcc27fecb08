* The same inverter in CDL style: M cards, unit suffixes, a continuation line.
.SUBCKT sky130_fd_sc_hs__inv_1 A Y VGND VNB VPB VPWR
MMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.74u L=0.15u
MMP Y A VPWR VPB sky130_fd_pr__pfet_01v8
+ W=1.12u L=150n
.ENDS
