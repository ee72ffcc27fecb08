// amrail_demo: a small structural block that mixes every amrail logic/tie cell with
// sky130_fd_sc_hs cells in the same rows. Used as SYNTH_NETLIST_FILES (no synthesis), so
// every instance below reaches placement as written. amrail__tap (TAP_CELL_NAME) and
// amrail__fill_* (FILL_CELLS) are added by the flow.
//
//   clk -> amrail__clkbuf_4 -> amrail__clkbuf_2 -> hs dfxtp_1 x3 (CLK)
//   a -> amrail__inv_1 -> hs nand2_1 (B = amrail__tiehi) -> amrail__inv_2 -> f0.D
//   b -> amrail__invls_1 -> hs nor2_1 (B = amrail__tielo) -> amrail__invhs_1 -> f1.D
//   c xor f0.Q -> f2.D;  y = d ? f2.Q : f1.Q (hs mux2_1);  q0 = f0.Q;  q2n = !f2.Q (amrail__inv_1)
module amrail_demo (clk, a, b, c, d, q0, q2n, y);
  input clk, a, b, c, d;
  output q0, q2n, y;
  wire ck0, ck1, na, hi, lo, n1, n2, nb, n3, n4, n5, f1q, f2q;

  amrail__clkbuf_4 u_ckb4 (.A(clk), .X(ck0));
  amrail__clkbuf_2 u_ckb2 (.A(ck0), .X(ck1));
  amrail__tiehi    u_hi   (.HI(hi));
  amrail__tielo    u_lo   (.LO(lo));

  amrail__inv_1    u_inva (.A(a), .Y(na));
  sky130_fd_sc_hs__nand2_1 h_nand (.A(na), .B(hi), .Y(n1));
  amrail__inv_2    u_inv2 (.A(n1), .Y(n2));

  amrail__invls_1  u_invls (.A(b), .Y(nb));
  sky130_fd_sc_hs__nor2_1 h_nor (.A(nb), .B(lo), .Y(n3));
  amrail__invhs_1  u_invhs (.A(n3), .Y(n4));

  sky130_fd_sc_hs__xor2_1 h_xor (.A(c), .B(q0), .X(n5));

  sky130_fd_sc_hs__dfxtp_1 h_f0 (.CLK(ck1), .D(n2), .Q(q0));
  sky130_fd_sc_hs__dfxtp_1 h_f1 (.CLK(ck1), .D(n4), .Q(f1q));
  sky130_fd_sc_hs__dfxtp_1 h_f2 (.CLK(ck1), .D(n5), .Q(f2q));

  sky130_fd_sc_hs__mux2_1 h_mux (.A0(f1q), .A1(f2q), .S(d), .X(y));
  amrail__inv_1    u_invq (.A(f2q), .Y(q2n));
endmodule
