* input_stack: y_h = clk x, y_l = clk x', footed domino, x single-rail with a static
* inverter (MIXN/MIXP) for x'; y_l's evaluate is two series nfets on x' over the stack
* node m.  In the precharge x and x' still conduct: m and the foot ft are joined to a
* dynamic node being precharged.
.SUBCKT input_stack x clk y_h y_l VGND VNB VPB VPWR
MIXN xb x VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIXP xb x VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
MH1 d_h x ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML1 d_l xb m VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML2 m xb ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MFT ft clk VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MPRE_H d_h clk VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
MKP_H d_h y_h VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
MIN_H y_h d_h VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIP_H y_h d_h VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
MPRE_L d_l clk VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
MKP_L d_l y_l VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
MIN_L y_l d_l VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIP_L y_l d_l VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ENDS
