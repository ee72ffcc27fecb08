* xor_wide1: p = clk (a_h b_l + a_l b_h), unfooted domino, for the charge-sharing method's
* tests: the stack over np1 (MP1, MP2) is W=2, the one over np2 (MP3, MP4) W=0.8, so the
* wider stack's node is the larger one to share with d_p.
.SUBCKT xor_wide1 a_h a_l b_h b_l clk p VGND VNB VPB VPWR
MPRE_P d_p clk VPWR VPB sky130_fd_pr__pfet_01v8 W=1.18 L=0.15
MP1 d_p a_h np1 VNB sky130_fd_pr__nfet_01v8 W=2 L=0.15
MP2 np1 b_l VGND VNB sky130_fd_pr__nfet_01v8 W=2 L=0.15
MP3 d_p a_l np2 VNB sky130_fd_pr__nfet_01v8 W=0.8 L=0.15
MP4 np2 b_h VGND VNB sky130_fd_pr__nfet_01v8 W=0.8 L=0.15
MKP_P d_p p VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
MIN_P p d_p VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIP_P p d_p VPWR VPB sky130_fd_pr__pfet_01v8 W=1.18 L=0.15
.ENDS
