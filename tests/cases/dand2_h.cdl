* The y_h rail of dand2_d1 (tests/cases/dand2_d1.cdl) as a cell of its own, footed (D1)
* domino, src/amrail/logic/functions.py and2() at its output y_h:
*   y_h = clk a_h b_h
* Clocked precharge pfet on the dynamic node d_h, clocked foot nfet under the
* evaluation stack, output inverter, and a long-L (1.0 um) keeper pfet fed back from
* the output. 7 transistors.
.SUBCKT dand2_h a_h b_h clk y_h VGND VNB VPB VPWR
*.PININFO a_h:I b_h:I clk:I y_h:O
*.PININFO VGND:G VNB:G VPB:P VPWR:P
.param wev=0.64 wft=0.64 wpre=0.42 wkeep=0.42 lkeep=1.0 wni=0.42 wpi=0.84
MPRE_H d_h clk VPWR VPB sky130_fd_pr__pfet_01v8 W=wpre L=0.15
MH1 d_h a_h nh VNB sky130_fd_pr__nfet_01v8 W=wev L=0.15
MH2 nh b_h f_h VNB sky130_fd_pr__nfet_01v8 W=wev L=0.15
MFT_H f_h clk VGND VNB sky130_fd_pr__nfet_01v8 W=wft L=0.15
MKP_H d_h y_h VPWR VPB sky130_fd_pr__pfet_01v8 W=wkeep L=lkeep
MIN_H y_h d_h VGND VNB sky130_fd_pr__nfet_01v8 W=wni L=0.15
MIP_H y_h d_h VPWR VPB sky130_fd_pr__pfet_01v8 W=wpi L=0.15
.ENDS
