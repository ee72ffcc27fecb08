* amrail__h4_d1_l_x4: h4_d1_l, variant x4, written by amrail.cells.drive from cells/h4_d1_l.cdl
* (the same schematic; widths: invp x4, foot x4, pre x2; every other device at its x1 width: docs/domino.md, "Sizing for the load").
* x1: amrail__h4_d1_l: H4:1_l = G4' G3:1_l, l rail, footed (D1) domino (hand-written schematic)
* The complement rail of Ling's four-bit pseudo-generate (G3H4I4's H4:1, H8's H8:5):
* G4' = a4_l + b4_l in series above the G3:1_l network of g3. h4_l = clk (a4_l + b4_l) G3:1_l
* Per dynamic node: a clocked precharge pfet (MPRE_*), the evaluate network on a clocked foot (MFT), an output inverter (MIN_*/MIP_*) and a long-L (0.5 um) keeper pfet (MKP_*) fed back from the output.
* The internal stack node m4 (of the stack nodes next to the dynamic node, the one with the most diffusion) is precharged by a clocked
* pfet (MPI_*): the keeper tests need it (docs/domino.md, "Sizing", internal precharge).
.SUBCKT amrail__h4_d1_l_x4 a1_l b1_l a2_l b2_l a3_l b3_l a4_l b4_l clk h4_l VGND VNB VPB VPWR
*.PININFO a1_l:I b1_l:I a2_l:I b2_l:I a3_l:I b3_l:I a4_l:I b4_l:I clk:I h4_l:O VGND:B VNB:B VPB:B VPWR:B
ML1 d_h4 a4_l m4 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML2 d_h4 b4_l m4 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML3 m4 a3_l m3 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML4 m4 b3_l m3 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML5 m3 a3_l m3t VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML6 m3t b3_l ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML7 m3 a2_l m2 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML8 m3 b2_l m2 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML9 m2 a2_l m2t VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML10 m2t b2_l ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML11 m2 a1_l ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML12 m2 b1_l ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MFT ft clk VGND VNB sky130_fd_pr__nfet_01v8 W=2.56 L=0.15
MPI_M4 m4 clk VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MPRE_H4 d_h4 clk VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
MKP_H4 d_h4 h4_l VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
MIN_H4 h4_l d_h4 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIP_H4 h4_l d_h4 VPWR VPB sky130_fd_pr__pfet_01v8 W=3.36 L=0.15
.ENDS
