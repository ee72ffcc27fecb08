* amrail__g3_d1_h_x4: g3_d1_h, variant x4, written by amrail.cells.drive from cells/g3_d1_h.cdl
* (the same schematic; widths: invp x4, foot x4, pre x2; every other device at its x1 width: docs/domino.md, "Sizing for the load").
* x1: amrail__g3_d1_h: G3:1 = G3 + T3 (G2 + T2 G1), h rail, footed (D1) domino (hand-written schematic)
* The group generate of three bits (High Speed Adder Design: Constructing an 8bit Naffziger
* Adder, section 3.2.2), one rail of G3H4I4 (G3:1 on adder bits 1..3) and of H8 (G7:5 on
* bits 5..7). G = a_h b_h (stack), T = a_h + b_h (parallel pair).
* g3_h = clk (a3_h b3_h + (a3_h + b3_h)(a2_h b2_h + (a2_h + b2_h) a1_h b1_h))
* Per dynamic node: a clocked precharge pfet (MPRE_*), the evaluate network on a clocked foot (MFT), an output inverter (MIN_*/MIP_*) and a long-L (0.5 um) keeper pfet (MKP_*) fed back from the output.
* The internal stack node n3 (of the stack nodes next to the dynamic node, the one with the most diffusion) is precharged by a clocked
* pfet (MPI_*): the keeper tests need it (docs/domino.md, "Sizing", internal precharge).
.SUBCKT amrail__g3_d1_h_x4 a1_h b1_h a2_h b2_h a3_h b3_h clk g3_h VGND VNB VPB VPWR
*.PININFO a1_h:I b1_h:I a2_h:I b2_h:I a3_h:I b3_h:I clk:I g3_h:O VGND:B VNB:B VPB:B VPWR:B
MH1 d_g3 a3_h n3g VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MH2 n3g b3_h ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MH3 d_g3 a3_h n3 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MH4 d_g3 b3_h n3 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MH5 n3 a2_h n2g VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MH6 n2g b2_h ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MH7 n3 a2_h n2 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MH8 n3 b2_h n2 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MH9 n2 a1_h n1g VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MH10 n1g b1_h ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MFT ft clk VGND VNB sky130_fd_pr__nfet_01v8 W=2.56 L=0.15
MPI_N3 n3 clk VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MPRE_G3 d_g3 clk VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
MKP_G3 d_g3 g3_h VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
MIN_G3 g3_h d_g3 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIP_G3 g3_h d_g3 VPWR VPB sky130_fd_pr__pfet_01v8 W=3.36 L=0.15
.ENDS
