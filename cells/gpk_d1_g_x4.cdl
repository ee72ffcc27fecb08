* amrail__gpk_d1_g_x4: gpk_d1_g, variant x4, written by amrail.cells.drive from cells/gpk_d1_g.cdl
* (the same schematic; widths: invp x4, foot x4, pre x2; every other device at its x1 width: docs/domino.md, "Sizing for the load").
* x1: amrail__gpk_d1_g: output g of the 1-of-3-hot GPK as a cell of its own, footed (D1) domino
* (hand-written schematic):  g = clk a_h b_h
* Clocked precharge pfet on the dynamic node d_g, the evaluate stack on a clocked foot, an
* output inverter, a long-L (0.5 um) keeper pfet fed back from the output.
.SUBCKT amrail__gpk_d1_g_x4 a_h b_h clk g VGND VNB VPB VPWR
*.PININFO a_h:I b_h:I clk:I g:O VGND:B VNB:B VPB:B VPWR:B
MPRE_G d_g clk VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
MG1 d_g a_h ng VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MG2 ng b_h ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MFT ft clk VGND VNB sky130_fd_pr__nfet_01v8 W=2.56 L=0.15
MKP_G d_g g VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
MIN_G g d_g VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIP_G g d_g VPWR VPB sky130_fd_pr__pfet_01v8 W=3.36 L=0.15
.ENDS
