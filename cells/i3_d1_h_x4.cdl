* amrail__i3_d1_h_x4: i3_d1_h, variant x4, written by amrail.cells.drive from cells/i3_d1_h.cdl
* (the same schematic; widths: invp x4, foot x4, pre x2; every other device at its x1 width: docs/domino.md, "Sizing for the load").
* x1: amrail__i3_d1_h: I3:1 = T3 T2 T1, h rail, footed (D1) domino (hand-written schematic)
* Ling's pseudo-propagate of the three bits above the carry in (section 3.2.2, Figure 4, without
* its bit 0): I4:1 = I3:1 T0 and T0 = Cin, so the pseudo-carry c = 1 (Cin assumed 1) takes I3:1
* and Cin enters the adder only at its sum and carry selects (docs/equations.md). A stack of
* three parallel pairs.
* i3_h = clk (a3_h + b3_h)(a2_h + b2_h)(a1_h + b1_h)
* Per dynamic node: a clocked precharge pfet (MPRE_*), the evaluate network on a clocked foot (MFT), an output inverter (MIN_*/MIP_*) and a long-L (0.5 um) keeper pfet (MKP_*) fed back from the output.
* The internal stack node t3 (next to the dynamic node) is precharged by a clocked pfet (MPI_*),
* as in i4_d1_h (docs/domino.md, "Sizing", internal precharge).
.SUBCKT amrail__i3_d1_h_x4 a1_h b1_h a2_h b2_h a3_h b3_h clk i3_h VGND VNB VPB VPWR
*.PININFO a1_h:I b1_h:I a2_h:I b2_h:I a3_h:I b3_h:I clk:I i3_h:O VGND:B VNB:B VPB:B VPWR:B
MH1 d_i3 a3_h t3 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MH2 d_i3 b3_h t3 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MH3 t3 a2_h t2 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MH4 t3 b2_h t2 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MH5 t2 a1_h ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MH6 t2 b1_h ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MFT ft clk VGND VNB sky130_fd_pr__nfet_01v8 W=2.56 L=0.15
MPI_T3 t3 clk VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MPRE_I3 d_i3 clk VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
MKP_I3 d_i3 i3_h VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
MIN_I3 i3_h d_i3 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIP_I3 i3_h d_i3 VPWR VPB sky130_fd_pr__pfet_01v8 W=3.36 L=0.15
.ENDS
