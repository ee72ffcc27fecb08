"""Structural model of the 8-bit dual-rail adder, composed from the cells of ``functions``.

Bit numbering follows reference 000: adder bits 1..8 (bit 1 = LSB), bit 0 is Cin
(A_0 = B_0 = Cin).  ``a[i-1]`` is adder bit i.  Every net is a dual-rail pair ``(h, l)``
or, for ``GPK{i}``, a 1-of-3-hot triple ``(g, p, k)``.  The structure is that of
``block/amrail_adder8.v`` (docs/equations.md, "The 8-bit adder"): a carry select on Cin, each
pseudo-carry c reading "carry assuming Cin = c", Cin entering only at the sum selects, the
carry select and chain 1.  Net names:

  A{i}, B{i} (i = 0..8), Cin        input pairs (A0 = B0 = Cin)
  GPK{i}                            bit GPK triples, i = 0..8
  G3:1 H4:1                         the g3 and h4 outputs of g3h4i4 on bits 1..4
  I3:1                              i3 on bits 1..3 (I4:1 with T0 = 1: Cin assumed 1)
  G7:5                              the g3 output of g3h4i4 on bits 5..7 (H8:5 is not used)
  I8:5                              i4 on bits 4..7
  G{j}:0^{c}                        carry out of bit j (= into bit j+1) for pseudo-carry c:
                                    G3:0^0 = G3:1, G3:0^1 = G3:1 + I3:1 (or2, for S4);
                                    G7:0^c from g70 (its i41 input is I3:1);
                                    chain 1 (j = 0..2): manchester3, gin = c;
                                    chain 2 (j = 4..6): manchester3 with gin = G3:1 for c = 0,
                                    manchester3or with gina = G3:1, ginb = I3:1 for c = 1
  S{i}, Cout                        sum bits 1..8 (sum_select) and the carry out
                                    (carry_select on G7:0^0, G7:0^1 and GPK8)

``fns`` replaces cell functions by name; ``patch(name, value, nets)`` may replace any net as
it is made.  Both exist so that ``prove`` can build mutants and the paper's literal text from
the same model.
"""

from __future__ import annotations

from .functions import CELLS


def adder8(ops, a, b, cin, fns=None, patch=None, clk=None) -> dict:
    f = {name: c.fn for name, c in CELLS.items()}
    f.update(fns or {})
    clk = ops.const(True) if clk is None else clk
    nets: dict = {}

    def net(name, value):
        nets[name] = patch(name, value, nets) if patch else value
        return nets[name]

    def cell(name, pairs=(), onehot=(), single=()):
        r = {"clk": clk}
        for k, (h, l) in dict(pairs).items():
            r[f"{k}_h"], r[f"{k}_l"] = h, l
        for names, vals in onehot:
            r.update(zip(names, vals))
        r.update(dict(single))
        return f[name](ops, r)

    def pair(out, x):
        return (out[f"{x}_h"], out[f"{x}_l"])

    def gate(name, **pairs):
        return pair(cell(name, pairs), "y")

    def bits_of(lo, hi, offset):
        return {f"{v}{j}": nets[f"{v.upper()}{j + offset}"] for j in range(lo, hi + 1) for v in "ab"}

    # inputs through the clocked input gate; bit 0 is Cin
    net("Cin", pair(cell("input_gate", single={"x": cin}), "y"))
    net("A0", nets["Cin"]), net("B0", nets["Cin"])
    for i in range(1, 9):
        net(f"A{i}", pair(cell("input_gate", single={"x": a[i - 1]}), "y"))
        net(f"B{i}", pair(cell("input_gate", single={"x": b[i - 1]}), "y"))
    for i in range(9):
        o = cell("gpk", {"a": nets[f"A{i}"], "b": nets[f"B{i}"]})
        net(f"GPK{i}", (o["g"], o["p"], o["k"]))

    # the g3 and h4 gates of G3H4I4 (its i4 gate is not used: I3:1 takes its place)
    lo = cell("g3h4i4", bits_of(0, 4, 0))
    net("G3:1", pair(lo, "g3")), net("H4:1", pair(lo, "h4"))
    net("I3:1", pair(cell("i3", bits_of(1, 3, 0)), "i3"))
    net("G7:5", pair(cell("g3h4i4", bits_of(0, 4, 4)), "g3"))
    net("I8:5", pair(cell("i4", bits_of(0, 3, 4)), "i4"))

    g70 = cell("g70", {"g75": nets["G7:5"], "i85": nets["I8:5"],
                       "h41": nets["H4:1"], "i41": nets["I3:1"]})
    tri = [(f"g{j}", f"p{j}", f"k{j}") for j in range(3)]
    for c in (0, 1):
        net(f"G3:0^{c}", nets["G3:1"] if c == 0 else gate("or2", a=nets["G3:1"], b=nets["I3:1"]))
        net(f"G7:0^{c}", pair(g70, f"c{c}"))
        m1 = cell("manchester3", {"gin": (ops.const(c), ops.const(not c))},
                  [(tri[j], nets[f"GPK{j}"]) for j in range(3)])
        gpk2 = [(tri[j], nets[f"GPK{4 + j}"]) for j in range(3)]
        m2 = (cell("manchester3", {"gin": nets["G3:1"]}, gpk2) if c == 0 else
              cell("manchester3or", {"gina": nets["G3:1"], "ginb": nets["I3:1"]}, gpk2))
        for first, m in ((0, m1), (4, m2)):
            for j in range(3):
                net(f"G{first + j}:0^{c}", pair(m, f"c{j}"))

    for i in range(1, 9):
        s = cell("sum_select", {"cin": nets["Cin"], "c0": nets[f"G{i - 1}:0^0"],
                                "c1": nets[f"G{i - 1}:0^1"]}, [(("g", "p", "k"), nets[f"GPK{i}"])])
        net(f"S{i}", pair(s, "s"))

    # carry out (project addition): Cout = G8 + P8 (Cin_l G^0_7:0 + Cin_h G^1_7:0)
    co = cell("carry_select", {"cin": nets["Cin"], "c0": nets["G7:0^0"], "c1": nets["G7:0^1"]},
              [(("g", "p", "k"), nets["GPK8"])])
    net("Cout", pair(co, "co"))
    return nets


def sum_rails(nets) -> list:
    """[S1 .. S8, Cout] as (h, l) pairs, LSB first."""
    return [nets[f"S{i}"] for i in range(1, 9)] + [nets["Cout"]]
