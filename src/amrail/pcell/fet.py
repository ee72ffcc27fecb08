"""Fingered MOSFET PCell for sky130_fd_pr__nfet_01v8 / pfet_01v8.

Declaration (:class:`FetParams`, validated) is separate from the pure draw
function (:func:`draw_fet`).  Gates are vertical poly columns; diffusion
strips 0..nf lie between and beside them.  Coordinates: diffusion from
y=0 to y=W; strip 0's left diffusion edge at x=0 (or the shared edge).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..geom import Drawing, Rect, um_to_nm
from ..rules import R, um
from .contact import draw_stack, MAX_DEPTH

DEVICES = {
    "nfet_01v8": {"model": "sky130_fd_pr__nfet_01v8", "type": "n"},
    "pfet_01v8": {"model": "sky130_fd_pr__pfet_01v8", "type": "p"},
}
L_MAX_UM = 8.0       # longest gate the PCell draws (keepers need >= 1.0)


class ParamError(ValueError):
    """A PCell parameter breaks a rule; the message names both."""


@dataclass(frozen=True)
class FetParams:
    device: str = "nfet_01v8"
    w: float = 0.42                  # um per finger
    l: float = 0.15                  # um
    nf: int = 1
    contacts: tuple[bool, ...] | None = None   # per strip 0..nf; None = all
    gate: str | None = "above"       # 'above', 'below' or None (no contact)
    depth: int = 1                   # stack depth on S/D and gate
    share_left: bool = False         # strip 0 is shared with a neighbour
    share_right: bool = False        # strip nf is shared with a neighbour
    standard_cell: bool = True       # drawn under areaid.standardc
    gate_gap: float = 0.0            # extra um between diffusion and gate contact

    @property
    def model(self) -> str:
        """SPICE subcircuit name.  The kit names an nfet_01v8 narrower than
        difftap.2 (allowed in standard cells down to difftap.2.sc) by its
        narrow-width model ``sky130_fd_pr__special_nfet_01v8``, as Magic
        extracts it and as sky130_fd_sc_hd's netlists write it."""
        if (self.device == "nfet_01v8" and self.standard_cell
                and self.w < um("difftap.2") - 1e-9):
            return "sky130_fd_pr__special_nfet_01v8"
        return DEVICES[self.device]["model"]

    @property
    def is_p(self) -> bool:
        return DEVICES[self.device]["type"] == "p"

    def strip_contacts(self) -> tuple[bool, ...]:
        return self.contacts if self.contacts is not None else (True,) * (self.nf + 1)


def validate(p: FetParams) -> FetParams:
    if p.device not in DEVICES:
        raise ParamError(f"device={p.device!r}: unknown device; known: {', '.join(DEVICES)}")
    for name in ("w", "l"):
        um_to_nm_checked(getattr(p, name), name)
    wmin_rule = "difftap.2.sc" if (p.standard_cell and not p.is_p) else "difftap.2"
    if p.w < um(wmin_rule) - 1e-9:
        raise ParamError(f"w={p.w} um is below the minimum transistor width "
                         f"{um(wmin_rule)} um of rule {wmin_rule} for {p.device}")
    if p.l < um("poly.1a") - 1e-9:
        raise ParamError(f"l={p.l} um is below the minimum gate length {um('poly.1a')} um (rule poly.1a)")
    if p.l > L_MAX_UM:
        raise ParamError(f"l={p.l} um is not allowed: the PCell draws L up to {L_MAX_UM} um")
    if not isinstance(p.nf, int) or p.nf < 1:
        raise ParamError(f"nf={p.nf!r}: the number of fingers must be a whole number >= 1")
    if p.gate not in ("above", "below", None):
        raise ParamError(f"gate={p.gate!r}: must be 'above', 'below' or None")
    if not 1 <= p.depth <= MAX_DEPTH:
        raise ParamError(f"depth={p.depth!r}: stack depth must be 1..{MAX_DEPTH}")
    if p.gate_gap < 0:
        raise ParamError(f"gate_gap={p.gate_gap} um must not be negative")
    c = p.strip_contacts()
    if len(c) != p.nf + 1:
        raise ParamError(f"contacts has {len(c)} entries; nf={p.nf} needs {p.nf + 1} (one per strip)")
    return p


def um_to_nm_checked(v: float, name: str) -> int:
    try:
        return um_to_nm(v, name)
    except ValueError as e:
        raise ParamError(f"{e} (rule x.1b, 0.005 um grid)") from None


def strip_width(contacted: bool, end: bool, shared: bool) -> int:
    """Diffusion strip width beside gates (full width for internal strips)."""
    if contacted:
        inner = 2 * R["licon.11"] + R["licon.1"]
        if end and not shared:
            return R["licon.11"] + R["licon.1"] + R["licon.5a"]
        return inner
    if end and not shared:
        return R["poly.7"]
    return R["poly.2"]


@dataclass
class FetLayout:
    drawing: Drawing
    params: FetParams
    diff: Rect
    strips: list[Rect]                      # diffusion strip spans
    gates: list[Rect]                       # poly over diffusion
    terminals: dict[str, Rect] = field(default_factory=dict)   # top-layer shapes per strip/gate


def draw_fet(p: FetParams, name: str | None = None) -> FetLayout:
    """Pure draw: parameters in, geometry out (gate contact drawn above,
    then mirrored when ``gate='below'``)."""
    p = validate(p)
    W, L = um_to_nm(p.w, "w"), um_to_nm(p.l, "l")
    d = Drawing(name or f"{p.device}_w{W}_l{L}_nf{p.nf}")
    con = p.strip_contacts()
    # strips and gates along x
    strips, gates = [], []
    x = 0
    for i in range(p.nf + 1):
        end = i in (0, p.nf)
        shared = (i == 0 and p.share_left) or (i == p.nf and p.share_right)
        sw = strip_width(con[i], end, shared)
        if end and shared:
            sw //= 2
            sw -= sw % 5
            # a shared end strip is half of an inner one; contacts centre on the edge
        strips.append(Rect(x, 0, x + sw, W))
        x += sw
        if i < p.nf:
            gates.append(Rect(x, 0, x + L, W))
            x += L
    diff = d.add("diff", Rect(0, 0, x, W))
    # source/drain stacks, growing away from the gate contact side
    grow = "lo"
    term: dict[str, Rect] = {}
    top_by_layer: dict[str, int] = {}
    lo, hi = R["licon.5c"], W - R["licon.5c"]
    for i, s in enumerate(strips):
        if not con[i]:
            continue
        shared_edge = (i == 0 and p.share_left) or (i == p.nf and p.share_right)
        if shared_edge:
            cx = 0 if i == 0 else x
        elif i == 0:
            cx = s.x1 - R["licon.11"] - R["licon.1"] // 2
        elif i == p.nf:
            cx = s.x0 + R["licon.11"] + R["licon.1"] // 2
        else:
            cx = (s.x0 + s.x1) // 2
        st = draw_stack(d, "diff", cx, lo, hi, p.depth, vertical=True, grow=grow)
        for layer, r in st.rects.items():
            top_by_layer[layer] = max(top_by_layer.get(layer, r.y1), r.y1)
        term[f"s{i}"] = st.rects[{1: "li1", 2: "met1", 3: "met2"}[p.depth]]
    # gate poly: end cap below, up to the contact bar above
    cap = R["poly.8"]
    if p.gate is None:
        for g in gates:
            d.add("poly", Rect(g.x0, -cap, g.x1, W + cap))
    else:
        gap_rule = "licon.9" if p.is_p else "licon.14"
        lc = R["licon.1"]
        # licon row bottom: clear of diffusion, then of every S/D layer
        yb = W + R[gap_rule] + um_to_nm_checked(p.gate_gap, "gate_gap")
        space = {"li1": R["li.3"], "met1": R["m1.2"], "met2": R["m2.2"]}
        # offsets of the gate stack's layer bottoms below the licon bottom
        below = {"li1": 0, "met1": R["m1.4"], "met2": 0}
        if p.depth >= 3:
            below["met1"] = (R["via.1a"] + 2 * R["via.4a"] - lc) // 2
            below["met2"] = (R["via.1a"] + 2 * R["m2.4"] - lc) // 2
        for layer in ("li1", "met1", "met2"):
            if layer in top_by_layer:
                yb = max(yb, top_by_layer[layer] + space[layer] + below[layer])
        yb += (-yb) % 5
        enc, enc_a = R["licon.8"], R["licon.8a"]
        bar = Rect(gates[0].cx.__int__() - lc // 2 - enc_a, yb - enc,
                   int(gates[-1].cx) + lc // 2 + enc_a, yb + lc + enc)
        bar = Rect(bar.x0 - bar.x0 % 5, bar.y0, bar.x1 + (-bar.x1) % 5, bar.y1)
        for g in gates:
            d.add("poly", Rect(g.x0, -cap, g.x1, bar.y0))
        d.add("poly", bar)
        st = draw_stack(d, "poly", yb + lc // 2, bar.x0 + enc_a, bar.x1 - enc_a,
                        p.depth, vertical=False, grow="both")
        npc = st.rects["licon1"].grown(R["licon.15"])
        if npc.w < R["npc.1"] or npc.h < R["npc.1"]:
            npc = npc.grown(max(0, (R["npc.1"] - npc.w + 1) // 2))
        d.add("npc", npc)
        term["g"] = st.rects[{1: "li1", 2: "met1", 3: "met2"}[p.depth]]
    lay = FetLayout(d, p, diff, strips, gates, term)
    if p.gate == "below":
        _mirror_y(lay, W)
    return lay


def _mirror_y(lay: FetLayout, W: int) -> None:
    d = lay.drawing
    d.shapes = [(l, r.mirrored_y(W)) for l, r in d.shapes]
    lay.strips = [r.mirrored_y(W) for r in lay.strips]
    lay.gates = [r.mirrored_y(W) for r in lay.gates]
    lay.terminals = {k: r.mirrored_y(W) for k, r in lay.terminals.items()}
