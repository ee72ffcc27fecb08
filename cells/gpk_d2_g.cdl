* amrail__gpk_d2_g: output g of the 1-of-3-hot GPK as a cell of its own, unfooted (D2) domino
* (hand-written schematic):  g = clk a_h b_h
* Clocked precharge pfet on the dynamic node d_g, the evaluate stack to VGND (no foot: its inputs are domino rails, low in precharge), an
* output inverter, a long-L (0.5 um) keeper pfet fed back from the output.
.SUBCKT amrail__gpk_d2_g a_h b_h clk g VGND VNB VPB VPWR
*.PININFO a_h:I b_h:I clk:I g:O VGND:B VNB:B VPB:B VPWR:B
MPRE_G d_g clk VPWR VPB sky130_fd_pr__pfet_01v8 W=1.18 L=0.15
MG1 d_g a_h ng VNB sky130_fd_pr__nfet_01v8 W=0.8 L=0.15
MG2 ng b_h VGND VNB sky130_fd_pr__nfet_01v8 W=0.8 L=0.15
MKP_G d_g g VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
MIN_G g d_g VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIP_G g d_g VPWR VPB sky130_fd_pr__pfet_01v8 W=1.18 L=0.15
.ENDS
