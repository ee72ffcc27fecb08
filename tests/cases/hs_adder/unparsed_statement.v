// tests/test_hs_adder.py fixture: a structural netlist with one statement that is no
// declaration, assign or cell instance (the 'always' block on line 12).
module hs_adder8(a, b, cin, s, cout);
  input [7:0] a;
  input [7:0] b;
  input cin;
  output [7:0] s;
  output cout;
  wire _00_;
  (* keep = 1 *)
  sky130_fd_sc_hs__inv_1 _01_ (.A(a[0]), .Y(_00_));
  always @(a) _00_ = a[0];
  sky130_fd_sc_hs__ha_1 _02_ (
    .A(a[1]),
    .B(b[1]),
    .COUT(cout),
    .SUM(s[1])
  );
endmodule
