* amrail__h4_d1_h_x4: h4_d1_h, variant x4, written by amrail.cells.drive from cells/h4_d1_h.cdl
* (the same schematic; widths: invp x4, foot x4, pre x2; every other device at its x1 width: docs/domino.md, "Sizing for the load").
* x1: amrail__h4_d1_h: H4:1 = G4 + G3:1, h rail, footed (D1) domino (hand-written schematic)
* Ling's pseudo-generate of four bits (section 3.2.2): one rail of G3H4I4 (H4:1 on adder
* bits 1..4) and of H8 (H8:5 on bits 5..8). The G4 stack beside the G3:1 network of g3,
* in one stage. h4_h = clk (a4_h b4_h + G3:1)
* Per dynamic node: a clocked precharge pfet (MPRE_*), the evaluate network on a clocked foot (MFT), an output inverter (MIN_*/MIP_*) and a long-L (0.5 um) keeper pfet (MKP_*) fed back from the output.
* The internal stack node n3 (of the stack nodes next to the dynamic node, the one with the most diffusion) is precharged by a clocked
* pfet (MPI_*): the keeper tests need it (docs/domino.md, "Sizing", internal precharge).
.SUBCKT amrail__h4_d1_h_x4 a1_h b1_h a2_h b2_h a3_h b3_h a4_h b4_h clk h4_h VGND VNB VPB VPWR
*.PININFO a1_h:I b1_h:I a2_h:I b2_h:I a3_h:I b3_h:I a4_h:I b4_h:I clk:I h4_h:O VGND:B VNB:B VPB:B VPWR:B
MH1 d_h4 a4_h n4g VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MH2 n4g b4_h ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MH3 d_h4 a3_h n3g VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MH4 n3g b3_h ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MH5 d_h4 a3_h n3 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MH6 d_h4 b3_h n3 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MH7 n3 a2_h n2g VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MH8 n2g b2_h ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MH9 n3 a2_h n2 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MH10 n3 b2_h n2 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MH11 n2 a1_h n1g VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MH12 n1g b1_h ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MFT ft clk VGND VNB sky130_fd_pr__nfet_01v8 W=2.56 L=0.15
MPI_N3 n3 clk VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MPRE_H4 d_h4 clk VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
MKP_H4 d_h4 h4_h VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
MIN_H4 h4_h d_h4 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIP_H4 h4_h d_h4 VPWR VPB sky130_fd_pr__pfet_01v8 W=3.36 L=0.15
.ENDS
