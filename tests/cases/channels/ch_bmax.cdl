* Gate-contact channel proof (src/amrail/proof/channels.py): the y_h rail of a footed domino
* AND2 (as tests/cases/dand2_h.cdl) with evaluation nfets of W 0.705 um, whose gate contacts
* the proof puts in the bottom channel under the n row, at the least pitch two pads allow,
* and the keeper's in the top channel over the p row.  7 transistors.
.SUBCKT ch_bmax a_h b_h clk y_h VGND VNB VPB VPWR
*.PININFO a_h:I b_h:I clk:I y_h:O
*.PININFO VGND:G VNB:G VPB:P VPWR:P
.param wev=0.705 wft=0.64 wpre=0.42 wkeep=0.42 lkeep=1.0 wni=0.42 wpi=0.84
MPRE_H d_h clk VPWR VPB sky130_fd_pr__pfet_01v8 W=wpre L=0.15
MH1 d_h a_h nh VNB sky130_fd_pr__nfet_01v8 W=wev L=0.15
MH2 nh b_h f_h VNB sky130_fd_pr__nfet_01v8 W=wev L=0.15
MFT_H f_h clk VGND VNB sky130_fd_pr__nfet_01v8 W=wft L=0.15
MKP_H d_h y_h VPWR VPB sky130_fd_pr__pfet_01v8 W=wkeep L=lkeep
MIN_H y_h d_h VGND VNB sky130_fd_pr__nfet_01v8 W=wni L=0.15
MIP_H y_h d_h VPWR VPB sky130_fd_pr__pfet_01v8 W=wpi L=0.15
.ENDS
