* Dual-rail AND2 in footed (D1) domino, src/amrail/logic/functions.py and2():
*   y_h = clk a_h b_h,  y_l = clk (a_l + b_l)
* Per rail: clocked precharge pfet on the dynamic node d_h / d_l, clocked foot nfet
* under the evaluation network, output inverter, and a long-L (1.0 um) keeper pfet
* fed back from the output. No precharge on the node inside the y_h stack (the keeper
* restores the charge it shares). 14 transistors; dand2_h.cdl and dand2_l.cdl are its
* two rails as cells of their own.
.SUBCKT dand2_d1 a_h a_l b_h b_l clk y_h y_l VGND VNB VPB VPWR
*.PININFO a_h:I a_l:I b_h:I b_l:I clk:I y_h:O y_l:O
*.PININFO VGND:G VNB:G VPB:P VPWR:P
.param wev=0.64 wft=0.64 wpre=0.42 wkeep=0.42 lkeep=1.0 wni=0.42 wpi=0.84
* --- y_h = a_h b_h
MPRE_H d_h clk VPWR VPB sky130_fd_pr__pfet_01v8 W=wpre L=0.15
MH1 d_h a_h nh VNB sky130_fd_pr__nfet_01v8 W=wev L=0.15
MH2 nh b_h f_h VNB sky130_fd_pr__nfet_01v8 W=wev L=0.15
MFT_H f_h clk VGND VNB sky130_fd_pr__nfet_01v8 W=wft L=0.15
MKP_H d_h y_h VPWR VPB sky130_fd_pr__pfet_01v8 W=wkeep L=lkeep
MIN_H y_h d_h VGND VNB sky130_fd_pr__nfet_01v8 W=wni L=0.15
MIP_H y_h d_h VPWR VPB sky130_fd_pr__pfet_01v8 W=wpi L=0.15
* --- y_l = a_l + b_l
MPRE_L d_l clk VPWR VPB sky130_fd_pr__pfet_01v8 W=wpre L=0.15
ML1 d_l a_l f_l VNB sky130_fd_pr__nfet_01v8 W=wev L=0.15
ML2 d_l b_l f_l VNB sky130_fd_pr__nfet_01v8 W=wev L=0.15
MFT_L f_l clk VGND VNB sky130_fd_pr__nfet_01v8 W=wft L=0.15
MKP_L d_l y_l VPWR VPB sky130_fd_pr__pfet_01v8 W=wkeep L=lkeep
MIN_L y_l d_l VGND VNB sky130_fd_pr__nfet_01v8 W=wni L=0.15
MIP_L y_l d_l VPWR VPB sky130_fd_pr__pfet_01v8 W=wpi L=0.15
.ENDS
