* and2_prenh: and2_known with its stack node nh precharged by a clocked pfet (MPI_NH)
.SUBCKT and2_prenh a_h a_l b_h b_l clk y_h y_l VGND VNB VPB VPWR
MPRE_H d_h clk VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
MPI_NH nh clk VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MH1 d_h a_h nh VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MH2 nh b_h ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MKP_H d_h y_h VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
MIN_H y_h d_h VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIP_H y_h d_h VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
MPRE_L d_l clk VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
ML1 d_l a_l ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML2 d_l b_l ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MKP_L d_l y_l VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
MIN_L y_l d_l VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIP_L y_l d_l VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
MFT ft clk VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
.ENDS
