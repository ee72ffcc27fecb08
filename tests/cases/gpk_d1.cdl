* 1-of-3-hot GPK in footed (D1) domino, src/amrail/logic/functions.py gpk():
*   g = clk a_h b_h,  p = clk (a_h b_l + a_l b_h),  k = clk a_l b_l
* Per output o: clocked precharge pfet on the dynamic node d_o, clocked foot
* nfet under the evaluation stack, internal-node precharge pfets on the
* nodes inside the stack, output inverter, and a long-L (1.0 um) keeper pfet
* fed back from the output.
.SUBCKT gpk_d1 a_h a_l b_h b_l clk g p k VGND VNB VPB VPWR
*.PININFO a_h:I a_l:I b_h:I b_l:I clk:I g:O p:O k:O
*.PININFO VGND:G VNB:G VPB:P VPWR:P
.param wev=0.64 wft=0.64 wpre=0.42 wkeep=0.42 lkeep=1.0 wni=0.42 wpi=0.84
* --- g = a_h b_h
MPRE_G d_g clk VPWR VPB sky130_fd_pr__pfet_01v8 W=wpre L=0.15
MG1 d_g a_h ng VNB sky130_fd_pr__nfet_01v8 W=wev L=0.15
MG2 ng b_h f_g VNB sky130_fd_pr__nfet_01v8 W=wev L=0.15
MFT_G f_g clk VGND VNB sky130_fd_pr__nfet_01v8 W=wft L=0.15
MPI_G ng clk VPWR VPB sky130_fd_pr__pfet_01v8 W=wpre L=0.15
MKP_G d_g g VPWR VPB sky130_fd_pr__pfet_01v8 W=wkeep L=lkeep
MIN_G g d_g VGND VNB sky130_fd_pr__nfet_01v8 W=wni L=0.15
MIP_G g d_g VPWR VPB sky130_fd_pr__pfet_01v8 W=wpi L=0.15
* --- p = a_h b_l + a_l b_h
MPRE_P d_p clk VPWR VPB sky130_fd_pr__pfet_01v8 W=wpre L=0.15
MP1 d_p a_h np1 VNB sky130_fd_pr__nfet_01v8 W=wev L=0.15
MP2 np1 b_l f_p VNB sky130_fd_pr__nfet_01v8 W=wev L=0.15
MP3 d_p a_l np2 VNB sky130_fd_pr__nfet_01v8 W=wev L=0.15
MP4 np2 b_h f_p VNB sky130_fd_pr__nfet_01v8 W=wev L=0.15
MFT_P f_p clk VGND VNB sky130_fd_pr__nfet_01v8 W={2*wft} L=0.15
MPI_P1 np1 clk VPWR VPB sky130_fd_pr__pfet_01v8 W=wpre L=0.15
MPI_P2 np2 clk VPWR VPB sky130_fd_pr__pfet_01v8 W=wpre L=0.15
MKP_P d_p p VPWR VPB sky130_fd_pr__pfet_01v8 W=wkeep L=lkeep
MIN_P p d_p VGND VNB sky130_fd_pr__nfet_01v8 W=wni L=0.15
MIP_P p d_p VPWR VPB sky130_fd_pr__pfet_01v8 W=wpi L=0.15
* --- k = a_l b_l
MPRE_K d_k clk VPWR VPB sky130_fd_pr__pfet_01v8 W=wpre L=0.15
MK1 d_k a_l nk VNB sky130_fd_pr__nfet_01v8 W=wev L=0.15
MK2 nk b_l f_k VNB sky130_fd_pr__nfet_01v8 W=wev L=0.15
MFT_K f_k clk VGND VNB sky130_fd_pr__nfet_01v8 W=wft L=0.15
MPI_K nk clk VPWR VPB sky130_fd_pr__pfet_01v8 W=wpre L=0.15
MKP_K d_k k VPWR VPB sky130_fd_pr__pfet_01v8 W=wkeep L=lkeep
MIN_K k d_k VGND VNB sky130_fd_pr__nfet_01v8 W=wni L=0.15
MIP_K k d_k VPWR VPB sky130_fd_pr__pfet_01v8 W=wpi L=0.15
.ENDS
