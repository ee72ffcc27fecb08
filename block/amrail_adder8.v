// amrail_adder8: the 8-bit dual-rail domino adder of High Speed Adder Design: Constructing an
// 8bit Naffziger Adder (Figure 1, Table 2), made only of amrail cells, built (verilog/amrail.v)
// and planned (hand CDL in cells/, no layout yet: verilog/amrail_planned.v).  Its structure is
// that of the proven model amrail.logic.adder.adder8 and docs/equations.md, "The 8-bit adder";
// checked by amrail.block.adder (netlist_problems, icarus_problems).
//
// Bits: adder bit i is a[i-1], b[i-1] (i = 1..8); bit 0 is cin (A0 = B0 = Cin).  Sums s_h[i-1],
// s_l[i-1] are S_i; cout_h, cout_l the carry out.  Every output pair is low while clk is low.
//
// Every domino cell is in its footed form D1: all cells take the one clock clk.  The unfooted D2
// forms would need a delayed precharge clock (their inputs must be low before their precharge
// ends), which this block does not have.
//
// No supply pins are connected, as in block/amrail_demo.v: the cell models declare VPWR, VGND,
// VPB, VNB only under `ifdef USE_POWER_PINS.
//
// A carry select on Cin: pseudo-carry c is the carry assuming Cin = c (docs/equations.md, items 9
// and 12).  Cin enters only at the sum selects, the carry select and chain 1 (through G_0 = Cin).
//
// Net names: A<i>_h/_l, B<i>_h/_l, Cin_h/_l input pairs; GPK<i>_g/_p/_k bit triples;
// G31 = G3:1, H41 = H4:1, I31 = I3:1 = T3 T2 T1, G75 = G7:5, I85 = I8:5;
// G<j>_0c<c> = G^c_j:0 (carry out of bit j for pseudo-carry c); G0_0, G1_0, G2_0 the outputs of
// chain 1 (both pseudo-carries).  The carry out is Cout = G8 + P8 (Cin_l G^0_7:0 + Cin_h G^1_7:0)
// (carry_select); H8:5 is not used.
//
// Where this netlist departs from the model's cell list (each is the same logic):
//  * GPK of bit 0 is wired, not computed: g0 = Cin_h, k0 = Cin_l, p0 = 0 from amrail__tielo
//    (the paper's GPK table, section 3.2.1: G_0 = Cin_h, P_0 = 0, K_0 = Cin_l).
//  * Chain 1 (bits 0..2) is one Manchester chain, shared by both pseudo-carries: with G_0 = Cin
//    and P_0 = 0 its outputs do not depend on gin (docs/equations.md, item 9), so its gin rails
//    are tied low (the paper's note under the chain's table, section 3.2.3: the inputs
//    G^0/1_-1:0 are constants and may be optimised away) and G0_0, G1_0, G2_0 stand for G^0
//    and G^1 alike.
//  * G^0_3:0 = G3:1 is the net G31 itself (no cell).
//  * Each multi-output logic cell is built of single-rail or single-output parts: GPK as
//    gpk_d1_g/_p/_k, G3H4I4's G3:1 and H4:1 as its g3 and h4 gates per rail (its i4 gate is not
//    used: I3:1, the i3 gates, takes its place), G7:5 as the same g3 gate on adder bits 5..7,
//    I8:5 as an i4 gate on bits 4..7, G7:0 as g70_d1_c0 and g70_d1_c1 (its i41 pins take I3:1),
//    each Manchester chain as manchester3_d1_h and _l, chain 2 of pseudo-carry 1 as
//    manchester3or_d1_h and _l.
`timescale 1ns / 1ps
`default_nettype none

module amrail_adder8(clk, a, b, cin, s_h, s_l, cout_h, cout_l);
  input clk;
  input [7:0] a, b;
  input cin;
  output [7:0] s_h, s_l;
  output cout_h, cout_l;

  wire tie_lo;
  wire Cin_h, Cin_l;
  wire A1_h, A1_l, A2_h, A2_l, A3_h, A3_l, A4_h, A4_l, A5_h, A5_l, A6_h, A6_l, A7_h, A7_l, A8_h,
       A8_l;
  wire B1_h, B1_l, B2_h, B2_l, B3_h, B3_l, B4_h, B4_l, B5_h, B5_l, B6_h, B6_l, B7_h, B7_l, B8_h,
       B8_l;
  wire GPK1_g, GPK1_p, GPK1_k, GPK2_g, GPK2_p, GPK2_k, GPK3_g, GPK3_p, GPK3_k, GPK4_g, GPK4_p,
       GPK4_k, GPK5_g, GPK5_p, GPK5_k, GPK6_g, GPK6_p, GPK6_k, GPK7_g, GPK7_p, GPK7_k, GPK8_g,
       GPK8_p, GPK8_k;
  wire G31_h, G31_l, H41_h, H41_l, I31_h, I31_l;
  wire G75_h, G75_l, I85_h, I85_l;
  wire G7_0c0_h, G7_0c0_l, G7_0c1_h, G7_0c1_l, G3_0c1_h, G3_0c1_l;
  wire G0_0_h, G0_0_l, G1_0_h, G1_0_l, G2_0_h, G2_0_l;
  wire G4_0c0_h, G4_0c0_l, G5_0c0_h, G5_0c0_l, G6_0c0_h, G6_0c0_l, G4_0c1_h, G4_0c1_l, G5_0c1_h,
       G5_0c1_l, G6_0c1_h, G6_0c1_l;

  // constant 0: p0 of bit 0 and the gin rails of chain 1
  amrail__tielo             u_tielo     (.LO(tie_lo));

  // 17 clocked input gates (both rails low while clk is low)
  amrail__input_gate_d1_x4     u_in_cin    (.clk(clk), .x(cin), .y_h(Cin_h), .y_l(Cin_l));
  amrail__input_gate_d1_x4     u_in_a1     (.clk(clk), .x(a[0]), .y_h(A1_h), .y_l(A1_l));
  amrail__input_gate_d1_x4     u_in_a2     (.clk(clk), .x(a[1]), .y_h(A2_h), .y_l(A2_l));
  amrail__input_gate_d1_x4     u_in_a3     (.clk(clk), .x(a[2]), .y_h(A3_h), .y_l(A3_l));
  amrail__input_gate_d1_x4     u_in_a4     (.clk(clk), .x(a[3]), .y_h(A4_h), .y_l(A4_l));
  amrail__input_gate_d1_x4     u_in_a5     (.clk(clk), .x(a[4]), .y_h(A5_h), .y_l(A5_l));
  amrail__input_gate_d1_x4     u_in_a6     (.clk(clk), .x(a[5]), .y_h(A6_h), .y_l(A6_l));
  amrail__input_gate_d1_x4     u_in_a7     (.clk(clk), .x(a[6]), .y_h(A7_h), .y_l(A7_l));
  amrail__input_gate_d1_x4     u_in_a8     (.clk(clk), .x(a[7]), .y_h(A8_h), .y_l(A8_l));
  amrail__input_gate_d1_x4     u_in_b1     (.clk(clk), .x(b[0]), .y_h(B1_h), .y_l(B1_l));
  amrail__input_gate_d1_x4     u_in_b2     (.clk(clk), .x(b[1]), .y_h(B2_h), .y_l(B2_l));
  amrail__input_gate_d1_x4     u_in_b3     (.clk(clk), .x(b[2]), .y_h(B3_h), .y_l(B3_l));
  amrail__input_gate_d1_x4     u_in_b4     (.clk(clk), .x(b[3]), .y_h(B4_h), .y_l(B4_l));
  amrail__input_gate_d1_x4     u_in_b5     (.clk(clk), .x(b[4]), .y_h(B5_h), .y_l(B5_l));
  amrail__input_gate_d1_x4     u_in_b6     (.clk(clk), .x(b[5]), .y_h(B6_h), .y_l(B6_l));
  amrail__input_gate_d1_x4     u_in_b7     (.clk(clk), .x(b[6]), .y_h(B7_h), .y_l(B7_l));
  amrail__input_gate_d1_x4     u_in_b8     (.clk(clk), .x(b[7]), .y_h(B8_h), .y_l(B8_l));

  // GPK of bits 1..8 (bit 0: GPK0 = (Cin_h, tie_lo, Cin_l), wired)
  amrail__gpk_d1_g_x4          u_gpk1_g    (.clk(clk), .a_h(A1_h), .b_h(B1_h), .g(GPK1_g));
  amrail__gpk_d1_p_x4          u_gpk1_p    (.clk(clk), .a_h(A1_h), .a_l(A1_l), .b_h(B1_h), .b_l(B1_l),
                                         .p(GPK1_p));
  amrail__gpk_d1_k_x4          u_gpk1_k    (.clk(clk), .a_l(A1_l), .b_l(B1_l), .k(GPK1_k));
  amrail__gpk_d1_g_x4          u_gpk2_g    (.clk(clk), .a_h(A2_h), .b_h(B2_h), .g(GPK2_g));
  amrail__gpk_d1_p_x4          u_gpk2_p    (.clk(clk), .a_h(A2_h), .a_l(A2_l), .b_h(B2_h), .b_l(B2_l),
                                         .p(GPK2_p));
  amrail__gpk_d1_k_x4          u_gpk2_k    (.clk(clk), .a_l(A2_l), .b_l(B2_l), .k(GPK2_k));
  amrail__gpk_d1_g          u_gpk3_g    (.clk(clk), .a_h(A3_h), .b_h(B3_h), .g(GPK3_g));
  amrail__gpk_d1_p          u_gpk3_p    (.clk(clk), .a_h(A3_h), .a_l(A3_l), .b_h(B3_h), .b_l(B3_l),
                                         .p(GPK3_p));
  amrail__gpk_d1_k          u_gpk3_k    (.clk(clk), .a_l(A3_l), .b_l(B3_l), .k(GPK3_k));
  amrail__gpk_d1_g_x4          u_gpk4_g    (.clk(clk), .a_h(A4_h), .b_h(B4_h), .g(GPK4_g));
  amrail__gpk_d1_p_x4          u_gpk4_p    (.clk(clk), .a_h(A4_h), .a_l(A4_l), .b_h(B4_h), .b_l(B4_l),
                                         .p(GPK4_p));
  amrail__gpk_d1_k_x4          u_gpk4_k    (.clk(clk), .a_l(A4_l), .b_l(B4_l), .k(GPK4_k));
  amrail__gpk_d1_g_x4          u_gpk5_g    (.clk(clk), .a_h(A5_h), .b_h(B5_h), .g(GPK5_g));
  amrail__gpk_d1_p_x4          u_gpk5_p    (.clk(clk), .a_h(A5_h), .a_l(A5_l), .b_h(B5_h), .b_l(B5_l),
                                         .p(GPK5_p));
  amrail__gpk_d1_k_x4          u_gpk5_k    (.clk(clk), .a_l(A5_l), .b_l(B5_l), .k(GPK5_k));
  amrail__gpk_d1_g_x4          u_gpk6_g    (.clk(clk), .a_h(A6_h), .b_h(B6_h), .g(GPK6_g));
  amrail__gpk_d1_p_x4          u_gpk6_p    (.clk(clk), .a_h(A6_h), .a_l(A6_l), .b_h(B6_h), .b_l(B6_l),
                                         .p(GPK6_p));
  amrail__gpk_d1_k_x4          u_gpk6_k    (.clk(clk), .a_l(A6_l), .b_l(B6_l), .k(GPK6_k));
  amrail__gpk_d1_g          u_gpk7_g    (.clk(clk), .a_h(A7_h), .b_h(B7_h), .g(GPK7_g));
  amrail__gpk_d1_p          u_gpk7_p    (.clk(clk), .a_h(A7_h), .a_l(A7_l), .b_h(B7_h), .b_l(B7_l),
                                         .p(GPK7_p));
  amrail__gpk_d1_k          u_gpk7_k    (.clk(clk), .a_l(A7_l), .b_l(B7_l), .k(GPK7_k));
  amrail__gpk_d1_g_x4          u_gpk8_g    (.clk(clk), .a_h(A8_h), .b_h(B8_h), .g(GPK8_g));
  amrail__gpk_d1_p_x4          u_gpk8_p    (.clk(clk), .a_h(A8_h), .a_l(A8_l), .b_h(B8_h), .b_l(B8_l),
                                         .p(GPK8_p));
  amrail__gpk_d1_k_x4          u_gpk8_k    (.clk(clk), .a_l(A8_l), .b_l(B8_l), .k(GPK8_k));

  // G3H4I4 on bits 0..4: G3:1 (bits 1..3), H4:1 = G4 + G3:1 (bits 1..4),
  // I3:1 = T3 T2 T1 (bits 1..3: I4:1 with T0 = 1, the pseudo-carry 1)
  amrail__g3_d1_h_x4           u_g31_h     (.clk(clk), .a1_h(A1_h), .b1_h(B1_h), .a2_h(A2_h),
                                         .b2_h(B2_h), .a3_h(A3_h), .b3_h(B3_h), .g3_h(G31_h));
  amrail__g3_d1_l_x4           u_g31_l     (.clk(clk), .a1_l(A1_l), .b1_l(B1_l), .a2_l(A2_l),
                                         .b2_l(B2_l), .a3_l(A3_l), .b3_l(B3_l), .g3_l(G31_l));
  amrail__h4_d1_h_x4           u_h41_h     (.clk(clk), .a1_h(A1_h), .b1_h(B1_h), .a2_h(A2_h),
                                         .b2_h(B2_h), .a3_h(A3_h), .b3_h(B3_h), .a4_h(A4_h),
                                         .b4_h(B4_h), .h4_h(H41_h));
  amrail__h4_d1_l_x4           u_h41_l     (.clk(clk), .a1_l(A1_l), .b1_l(B1_l), .a2_l(A2_l),
                                         .b2_l(B2_l), .a3_l(A3_l), .b3_l(B3_l), .a4_l(A4_l),
                                         .b4_l(B4_l), .h4_l(H41_l));
  amrail__i3_d1_h_x4           u_i31_h     (.clk(clk), .a1_h(A1_h), .b1_h(B1_h), .a2_h(A2_h),
                                         .b2_h(B2_h), .a3_h(A3_h), .b3_h(B3_h), .i3_h(I31_h));
  amrail__i3_d1_l_x4           u_i31_l     (.clk(clk), .a1_l(A1_l), .b1_l(B1_l), .a2_l(A2_l),
                                         .b2_l(B2_l), .a3_l(A3_l), .b3_l(B3_l), .i3_l(I31_l));

  // G7:5: the g3 gates on adder bits 5..7 (H8:5 = G8 + G7:5 is not needed: the carry out is
  // the Manchester step of bit 8 on G7:0, carry_select below)
  amrail__g3_d1_h_x4           u_g75_h     (.clk(clk), .a1_h(A5_h), .b1_h(B5_h), .a2_h(A6_h),
                                         .b2_h(B6_h), .a3_h(A7_h), .b3_h(B7_h), .g3_h(G75_h));
  amrail__g3_d1_l_x4           u_g75_l     (.clk(clk), .a1_l(A5_l), .b1_l(B5_l), .a2_l(A6_l),
                                         .b2_l(B6_l), .a3_l(A7_l), .b3_l(B7_l), .g3_l(G75_l));

  // I8:5: the i4 gate, group-local bits 0..3 on adder bits 4..7
  amrail__i4_d1_h_x4           u_i85_h     (.clk(clk), .a0_h(A4_h), .b0_h(B4_h), .a1_h(A5_h),
                                         .b1_h(B5_h), .a2_h(A6_h), .b2_h(B6_h), .a3_h(A7_h),
                                         .b3_h(B7_h), .i4_h(I85_h));
  amrail__i4_d1_l_x4           u_i85_l     (.clk(clk), .a0_l(A4_l), .b0_l(B4_l), .a1_l(A5_l),
                                         .b1_l(B5_l), .a2_l(A6_l), .b2_l(B6_l), .a3_l(A7_l),
                                         .b3_l(B7_l), .i4_l(I85_l));

  // G^0_7:0 = G7:5 + I8:5 H4:1,  G^1_7:0 = G7:5 + I8:5 (H4:1 + I3:1)
  amrail__g70_d1_c0_x4         u_g70_c0    (.clk(clk), .g75_h(G75_h), .g75_l(G75_l), .i85_h(I85_h),
                                         .i85_l(I85_l), .h41_h(H41_h), .h41_l(H41_l),
                                         .c0_h(G7_0c0_h), .c0_l(G7_0c0_l));
  amrail__g70_d1_c1_x4         u_g70_c1    (.clk(clk), .g75_h(G75_h), .g75_l(G75_l), .i85_h(I85_h),
                                         .i85_l(I85_l), .h41_h(H41_h), .h41_l(H41_l), .i41_h(I31_h),
                                         .i41_l(I31_l), .c1_h(G7_0c1_h), .c1_l(G7_0c1_l));

  // G^0_3:0 = G3:1 (the net G31);  G^1_3:0 = G3:1 + I3:1, for the sum select of bit 4 (chain 2
  // of pseudo-carry 1 forms the same OR inside, manchester3or)
  amrail__or2_d1            u_g30_c1    (.clk(clk), .a_h(G31_h), .a_l(G31_l), .b_h(I31_h),
                                         .b_l(I31_l), .y_h(G3_0c1_h), .y_l(G3_0c1_l));

  // Manchester chain 1 on bits 0, 1, 2, once for both pseudo-carries: gin tied low,
  // stage 0 = GPK0 = (Cin_h, 0, Cin_l)
  amrail__manchester3_d1_h_s2  u_mc1_h     (.clk(clk), .gin_h(tie_lo), .g0(Cin_h), .p0(tie_lo),
                                         .g1(GPK1_g), .p1(GPK1_p), .g2(GPK2_g), .p2(GPK2_p),
                                         .c0_h(G0_0_h), .c1_h(G1_0_h), .c2_h(G2_0_h));
  amrail__manchester3_d1_l_s2  u_mc1_l     (.clk(clk), .gin_l(tie_lo), .p0(tie_lo), .k0(Cin_l),
                                         .p1(GPK1_p), .k1(GPK1_k), .p2(GPK2_p), .k2(GPK2_k),
                                         .c0_l(G0_0_l), .c1_l(G1_0_l), .c2_l(G2_0_l));
  // Manchester chain 2 on bits 4, 5, 6, once per pseudo-carry: gin = G^c_3:0 (G3:1 for c = 0;
  // G3:1 + I3:1 for c = 1, the OR drawn into the chain)
  amrail__manchester3_d1_h_s2  u_mc2c0_h   (.clk(clk), .gin_h(G31_h), .g0(GPK4_g), .p0(GPK4_p),
                                         .g1(GPK5_g), .p1(GPK5_p), .g2(GPK6_g), .p2(GPK6_p),
                                         .c0_h(G4_0c0_h), .c1_h(G5_0c0_h), .c2_h(G6_0c0_h));
  amrail__manchester3_d1_l_s2  u_mc2c0_l   (.clk(clk), .gin_l(G31_l), .p0(GPK4_p), .k0(GPK4_k),
                                         .p1(GPK5_p), .k1(GPK5_k), .p2(GPK6_p), .k2(GPK6_k),
                                         .c0_l(G4_0c0_l), .c1_l(G5_0c0_l), .c2_l(G6_0c0_l));
  amrail__manchester3or_d1_h_s2 u_mc2c1_h  (.clk(clk), .gina_h(G31_h), .ginb_h(I31_h), .g0(GPK4_g), .p0(GPK4_p),
                                         .g1(GPK5_g), .p1(GPK5_p), .g2(GPK6_g), .p2(GPK6_p),
                                         .c0_h(G4_0c1_h), .c1_h(G5_0c1_h), .c2_h(G6_0c1_h));
  amrail__manchester3or_d1_l_s2 u_mc2c1_l  (.clk(clk), .gina_l(G31_l), .ginb_l(I31_l), .p0(GPK4_p), .k0(GPK4_k),
                                         .p1(GPK5_p), .k1(GPK5_k), .p2(GPK6_p), .k2(GPK6_k),
                                         .c0_l(G4_0c1_l), .c1_l(G5_0c1_l), .c2_l(G6_0c1_l));

  // sum select, bit i: S_i = P_i xor (Cin_l G^0_(i-1):0 + Cin_h G^1_(i-1):0)
  amrail__sum_select_d1_x4     u_sum1      (.clk(clk), .cin_h(Cin_h), .cin_l(Cin_l), .c0_h(G0_0_h),
                                         .c0_l(G0_0_l), .c1_h(G0_0_h), .c1_l(G0_0_l), .g(GPK1_g),
                                         .p(GPK1_p), .k(GPK1_k), .s_h(s_h[0]), .s_l(s_l[0]));
  amrail__sum_select_d1_x4     u_sum2      (.clk(clk), .cin_h(Cin_h), .cin_l(Cin_l), .c0_h(G1_0_h),
                                         .c0_l(G1_0_l), .c1_h(G1_0_h), .c1_l(G1_0_l), .g(GPK2_g),
                                         .p(GPK2_p), .k(GPK2_k), .s_h(s_h[1]), .s_l(s_l[1]));
  amrail__sum_select_d1_x4     u_sum3      (.clk(clk), .cin_h(Cin_h), .cin_l(Cin_l), .c0_h(G2_0_h),
                                         .c0_l(G2_0_l), .c1_h(G2_0_h), .c1_l(G2_0_l), .g(GPK3_g),
                                         .p(GPK3_p), .k(GPK3_k), .s_h(s_h[2]), .s_l(s_l[2]));
  amrail__sum_select_d1_x4     u_sum4      (.clk(clk), .cin_h(Cin_h), .cin_l(Cin_l), .c0_h(G31_h),
                                         .c0_l(G31_l), .c1_h(G3_0c1_h), .c1_l(G3_0c1_l), .g(GPK4_g),
                                         .p(GPK4_p), .k(GPK4_k), .s_h(s_h[3]), .s_l(s_l[3]));
  amrail__sum_select_d1_x4     u_sum5      (.clk(clk), .cin_h(Cin_h), .cin_l(Cin_l), .c0_h(G4_0c0_h),
                                         .c0_l(G4_0c0_l), .c1_h(G4_0c1_h), .c1_l(G4_0c1_l),
                                         .g(GPK5_g), .p(GPK5_p), .k(GPK5_k), .s_h(s_h[4]),
                                         .s_l(s_l[4]));
  amrail__sum_select_d1_x4     u_sum6      (.clk(clk), .cin_h(Cin_h), .cin_l(Cin_l), .c0_h(G5_0c0_h),
                                         .c0_l(G5_0c0_l), .c1_h(G5_0c1_h), .c1_l(G5_0c1_l),
                                         .g(GPK6_g), .p(GPK6_p), .k(GPK6_k), .s_h(s_h[5]),
                                         .s_l(s_l[5]));
  amrail__sum_select_d1_x4     u_sum7      (.clk(clk), .cin_h(Cin_h), .cin_l(Cin_l), .c0_h(G6_0c0_h),
                                         .c0_l(G6_0c0_l), .c1_h(G6_0c1_h), .c1_l(G6_0c1_l),
                                         .g(GPK7_g), .p(GPK7_p), .k(GPK7_k), .s_h(s_h[6]),
                                         .s_l(s_l[6]));
  amrail__sum_select_d1_x4     u_sum8      (.clk(clk), .cin_h(Cin_h), .cin_l(Cin_l), .c0_h(G7_0c0_h),
                                         .c0_l(G7_0c0_l), .c1_h(G7_0c1_h), .c1_l(G7_0c1_l),
                                         .g(GPK8_g), .p(GPK8_p), .k(GPK8_k), .s_h(s_h[7]),
                                         .s_l(s_l[7]));

  // carry out: Cout = G8 + P8 (Cin_l G^0_7:0 + Cin_h G^1_7:0), one carry-select gate
  amrail__carry_select_d1_x4   u_cout      (.clk(clk), .cin_h(Cin_h), .cin_l(Cin_l), .c0_h(G7_0c0_h),
                                         .c0_l(G7_0c0_l), .c1_h(G7_0c1_h), .c1_l(G7_0c1_l),
                                         .g(GPK8_g), .p(GPK8_p), .k(GPK8_k), .co_h(cout_h),
                                         .co_l(cout_l));
endmodule

`default_nettype wire
