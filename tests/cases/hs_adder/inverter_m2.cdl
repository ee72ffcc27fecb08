* tests/test_hs_adder.py fixture: one inverter in CDL style, each transistor with m=2 (four
* transistors), a continuation line; no other cell.
.SUBCKT sky130_fd_sc_hs__inv_1 A Y VGND VNB VPB VPWR
MMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.74u L=0.15u m=2
MMP Y A VPWR VPB sky130_fd_pr__pfet_01v8
+ W=1.12u L=150n M=2
.ENDS
