* The y_l rail of dand2_d1 (tests/cases/dand2_d1.cdl) as a cell of its own, footed (D1)
* domino, src/amrail/logic/functions.py and2() at its output y_l:
*   y_l = clk (a_l + b_l)
* Clocked precharge pfet on the dynamic node d_l, clocked foot nfet under the two
* parallel evaluation nfets, output inverter, and a long-L (1.0 um) keeper pfet fed back
* from the output. 7 transistors.
.SUBCKT dand2_l a_l b_l clk y_l VGND VNB VPB VPWR
*.PININFO a_l:I b_l:I clk:I y_l:O
*.PININFO VGND:G VNB:G VPB:P VPWR:P
.param wev=0.64 wft=0.64 wpre=0.42 wkeep=0.42 lkeep=1.0 wni=0.42 wpi=0.84
MPRE_L d_l clk VPWR VPB sky130_fd_pr__pfet_01v8 W=wpre L=0.15
ML1 d_l a_l f_l VNB sky130_fd_pr__nfet_01v8 W=wev L=0.15
ML2 d_l b_l f_l VNB sky130_fd_pr__nfet_01v8 W=wev L=0.15
MFT_L f_l clk VGND VNB sky130_fd_pr__nfet_01v8 W=wft L=0.15
MKP_L d_l y_l VPWR VPB sky130_fd_pr__pfet_01v8 W=wkeep L=lkeep
MIN_L y_l d_l VGND VNB sky130_fd_pr__nfet_01v8 W=wni L=0.15
MIP_L y_l d_l VPWR VPB sky130_fd_pr__pfet_01v8 W=wpi L=0.15
.ENDS
