* amrail__g70_d1_c1_x4: g70_d1_c1, variant x4, written by amrail.cells.drive from cells/g70_d1_c1.cdl
* (the same schematic; widths: invp x4, foot x4, pre x2; every other device at its x1 width: docs/domino.md, "Sizing for the load").
* x1: amrail__g70_d1_c1: G^1_7:0 = G7:5 + I8:5 (H4:1 + I4:1), both rails, footed (D1) domino (hand-written schematic)
* The carry-select generate for pseudo-carry 1 (section 3.2.3, Figure 5), one output pair of G7:0.
* c1_h = clk (g75_h + i85_h (h41_h + i41_h)),  c1_l = clk g75_l (i85_l + h41_l i41_l)
* Per dynamic node: a clocked precharge pfet (MPRE_*), the evaluate network on a clocked foot (MFT), an output inverter (MIN_*/MIP_*) and a long-L (0.5 um) keeper pfet (MKP_*) fed back from the output. One clocked foot under both rails: in evaluate exactly one rail conducts.
.SUBCKT amrail__g70_d1_c1_x4 g75_h g75_l i85_h i85_l h41_h h41_l i41_h i41_l clk c1_h c1_l VGND VNB VPB VPWR
*.PININFO g75_h:I g75_l:I i85_h:I i85_l:I h41_h:I h41_l:I i41_h:I i41_l:I clk:I c1_h:O c1_l:O VGND:B VNB:B VPB:B VPWR:B
MH1 d_h g75_h ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MH2 d_h i85_h nh VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MH3 nh h41_h ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MH4 nh i41_h ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML1 d_l g75_l nl VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML2 nl i85_l ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML3 nl h41_l nl2 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML4 nl2 i41_l ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MFT ft clk VGND VNB sky130_fd_pr__nfet_01v8 W=2.56 L=0.15
MPRE_H d_h clk VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
MKP_H d_h c1_h VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
MIN_H c1_h d_h VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIP_H c1_h d_h VPWR VPB sky130_fd_pr__pfet_01v8 W=3.36 L=0.15
MPRE_L d_l clk VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
MKP_L d_l c1_l VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
MIN_L c1_l d_l VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIP_L c1_l d_l VPWR VPB sky130_fd_pr__pfet_01v8 W=3.36 L=0.15
.ENDS
