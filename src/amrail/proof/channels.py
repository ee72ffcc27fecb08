"""Proof of the gate-contact channels (docs/template.md): fixed test placements whose gate
contacts sit in the bottom, lower, middle, upper and top channels, packed, drawn and routed by
the engine's own code (engine.route_placement), then checked as every cell is (between taps,
mirrored, in a flipped second row, next to hs cells: Magic drc(full), the kit's KLayout deck,
netgen LVS against the CDL in tests/cases/channels/).

A case names its columns left to right, each as (nfet, pfet, channel) by device name; the
orientation of every finger follows from its neighbours (:func:`placement`).  Each limit a
channel adds has a case at it (clean) and is taken one grid step past it (PAST): a finger 5 nm
wider than an outer pad allows (on a column of one finger and on a paired one), which the
placement check refuses and Magic flags (licon.14 / licon.9 + psdm.5a: the kit's KLayout deck
has no such rule); a pad in the other row's hole 5 nm closer to a neighbour's diffusion in that
row than its gap needs, which pad_problems refuses and Magic flags (the same rules); and two
outer pads 5 nm closer than their pitch, which pad_problems refuses and both tools flag (li.3).
A supply strip 5 nm narrower than its pad needs is refused by pad_problems and by the drawing
itself.

    from amrail.proof.channels import CASES, build
    d, rr = build(CASES["ch_b042"])
"""
from __future__ import annotations

import dataclasses
from dataclasses import dataclass
from pathlib import Path

from .. import cdl
from .. import template as T
from ..engine import route_placement
from ..place import check as pcheck
from ..place.model import EMPTY, Column, Placement, Slot, fingers, geometry
from ..route import model as rmodel
from ..route.plan import CHANNELS, OUTER_W_MAX
from ..rules import GRID_NM

CASES_DIR = Path(__file__).resolve().parents[3] / "tests" / "cases" / "channels"
MAX_SITES_OVER = 3       # sites tried beyond the placement's own before the case fails


@dataclass(frozen=True)
class Case:
    name: str
    columns: tuple          # ((nfet or None, pfet or None, channel), ...) left to right
    what: str               # the limits it stands at
    flips: tuple = ()       # devices drawn flipped whatever their neighbours (drain on the left)

    @property
    def cdl(self) -> Path:
        return CASES_DIR / f"{self.name}.cdl"


_DOMINO = (("MFT_H", "MPRE_H", "middle"), ("MH2", None, "bottom"), ("MH1", None, "bottom"),
           (None, "MKP_H", "top"), ("MIN_H", "MIP_H", "middle"))
_NOR = (("MNA", "MPA", "middle"), (None, "MPB", "top"), (None, "MPC", "top"),
        ("MNB", None, "middle"), ("MNC", None, "middle"))

CASES = {c.name: c for c in (
    Case("ch_b042", _DOMINO, "bottom pads beside nfets of W 0.42 at the least pad pitch; a top "
         "pad (L 1.0 keeper) beside a middle pad and a bottom one"),
    Case("ch_b064", _DOMINO, "bottom pads beside nfets of W 0.64: the foot's end cap within "
         "poly.2 of a bottom pad widens its gap"),
    Case("ch_bmax", _DOMINO, "bottom pads beside nfets of the widest W a bottom pad allows"),
    Case("ch_t042", _NOR, "top pads beside pfets of W 0.42 at the least pad pitch, beside a "
         "middle pad"),
    Case("ch_tmax", _NOR, "top pads beside pfets of the widest W a top pad allows"),
    Case("ch_bsup", (("MNA", "MPA", "middle"), (None, "MPB", "middle"), (None, "MPC", "middle"),
                     ("MNB", None, "bottom"), ("MNC", None, "middle")),
         "a bottom pad beside a shared VGND strip at the least width that keeps the strip's li1 "
         "to the rail li.3 from the pad", flips=("MNB",)),
    Case("ch_pair", (("MNA", "MPA", "bottom"), ("MNB", "MPB", "top")),
         "paired columns staggered: a bottom pad under one's nfet, a top pad over its neighbour's "
         "pfet beside a shared VPWR strip at the least width that keeps its li1 to the rail li.3 "
         "from the pad", flips=("MPA",)),
    Case("ch_pbmax", (("MNA", "MPA", "bottom"), ("MNB", "MPB", "middle")),
         "a bottom pad on a paired column with the widest nfet a bottom pad allows, beside a "
         "middle pad", flips=("MPA",)),
    Case("ch_ptmax", (("MNA", "MPA", "middle"), ("MNB", "MPB", "top")),
         "a top pad on a paired column with the widest pfet a top pad allows, beside a middle pad",
         flips=("MPA",)),
    Case("ch_u", ((None, "MPRE", "middle"), ("MA", None, "upper"), ("MB", None, "upper"),
                  ("MN", "MP", "middle")),
         "upper pads (the p row's hole over nfets of W 1.0) beside a pfet's diffusion and beside "
         "a VPWR strip at the least gap licon.9 allows, two upper pads at their least pitch"),
    Case("ch_l", ((None, "MPA", "lower"), (None, "MPB", "lower"), ("MNA", None, "middle"),
                  ("MNB", None, "middle")),
         "lower pads (the n row's hole under pfets of W 0.84) at their least pitch, beside a "
         "VGND strip at the least gap licon.14 allows"),
    Case("ch_lb", ((None, "MPA", "lower"), (None, "MPB", "lower"), ("MNA", None, "bottom"),
                   ("MNB", None, "middle")),
         "a lower pad beside a bottom pad at the least gap licon.14 allows (their npc, 0.215 apart "
         "in y, stand farther apart in x than npc.2 asks corner to corner)",
         flips=("MNA",)),
)}


STEP = GRID_NM          # one grid step past a limit
# drawings one grid step past a limit, the model's checks off: case, build arguments, and the
# rule each tool must flag (None: the kit's KLayout deck has no such rule and reports nothing)
PAST = {
    "ch_bmax_wide": ("ch_bmax", dict(widths={"MH1": OUTER_W_MAX["bottom"] + STEP,
                                             "MH2": OUTER_W_MAX["bottom"] + STEP}),
                     "licon.14", None),
    "ch_tmax_wide": ("ch_tmax", dict(widths={"MPB": OUTER_W_MAX["top"] + STEP,
                                             "MPC": OUTER_W_MAX["top"] + STEP}),
                     "licon.9 + psdm.5a", None),
    "ch_pbmax_wide": ("ch_pbmax", dict(widths={"MNA": OUTER_W_MAX["bottom"] + STEP}), "licon.14", None),
    "ch_ptmax_wide": ("ch_ptmax", dict(widths={"MPB": OUTER_W_MAX["top"] + STEP}),
                      "licon.9 + psdm.5a", None),
    "ch_u_close": ("ch_u", dict(closer={1: STEP}), "licon.9 + psdm.5a", None),
    "ch_l_close": ("ch_l", dict(closer={2: STEP}), "licon.14", None),
    "ch_b042_close": ("ch_b042", dict(closer={2: STEP}), "li.3", "li.3"),
    "ch_t042_close": ("ch_t042", dict(closer={2: STEP}), "li.3", "li.3"),
}


def _orient(f, prev: Slot, nxt) -> Slot:
    """A finger's slot: its left terminal on the net of the slot before it where it can, else
    its right terminal on a net of the finger after it."""
    plain, flip = Slot(f, False), Slot(f, True)
    if prev.finger is not None and prev.right in (f.d, f.s):
        return plain if plain.left == prev.right else flip
    if nxt is not None and flip.right in (nxt.d, nxt.s) and plain.right not in (nxt.d, nxt.s):
        return flip
    return plain


def placement(case: Case, widths: dict[str, int] | None = None) -> tuple[Placement, object]:
    """The case's placement of its CDL and the netlist (``widths``: device -> W in nm, to make
    a device other than the CDL says; such a cell no longer matches its CDL in LVS)."""
    nl = cdl.read(case.cdl)
    w = widths or {}
    nl = dataclasses.replace(nl, devices=tuple(
        dataclasses.replace(d, w=w[d.name] / 1000) if d.name in w else d for d in nl.devices))
    by_dev = {f.device: f for f in fingers(nl)}
    cols = []
    prev = {"n": EMPTY, "p": EMPTY}
    for i, (nd, pd, ch) in enumerate(case.columns):
        slots = {}
        for row, dev in (("n", nd), ("p", pd)):
            if dev is None:
                slots[row] = EMPTY
                prev[row] = EMPTY
                continue
            nxt = case.columns[i + 1][0 if row == "n" else 1] if i + 1 < len(case.columns) else None
            if dev in case.flips:
                slots[row] = Slot(by_dev[dev], True)
            else:
                slots[row] = _orient(by_dev[dev], prev[row], by_dev[nxt] if nxt else None)
            prev[row] = slots[row]
        cols.append(Column(slots["n"], slots["p"], ch))
    return Placement(nl.name, tuple(cols)), nl


def _packed(case: Case, widths=None, closer=None, checked: bool = True):
    """The case's placement packed with the least extra its gate pads need (``closer``: interior
    gap g -> nm narrower), and the fewest sites that hold it."""
    pl, nl = placement(case, widths)
    geo = pcheck.validate(pl, nl) if checked else geometry(pl, nl)
    extra = rmodel.least_extra(rmodel.gap_needs(pl, nl, geo))
    for g, nm in (closer or {}).items():
        extra[g - 1] -= nm
    return pl, nl, geo, extra, -(-(geo.width_nm + sum(extra)) // T.SITE_W)


def build(case: Case, widths: dict[str, int] | None = None, closer: dict[int, int] | None = None,
          name: str | None = None, checked: bool = True):
    """The case packed at the fewest sites its gate pads fit in, drawn and routed: (drawing,
    router result).  ``closer``: interior gap g (between columns g-1 and g) -> nm it is drawn
    narrower than packing makes it.  ``checked=False`` turns off the checks that refuse a
    drawing past a limit (the placement check, pad_problems)."""
    pl, nl, geo, extra, sites = _packed(case, widths, closer, checked)
    for s in range(sites, sites + MAX_SITES_OVER + 1):
        d, rr = route_placement(pl, nl, geo, extra, s, check_pads=checked)
        if rr.status == "sat":
            if name:
                d.name = name
            return d, rr
    raise RuntimeError(f"{case.name}: no route up to {sites + MAX_SITES_OVER} sites")


def pad_pitch(case: Case) -> list[tuple[str, int]]:
    """(channel, centre-to-centre nm) of each pair of neighbouring outer pads of one channel in
    the case as packed."""
    pl, nl, geo, extra, sites = _packed(case)
    cols = rmodel.build_cell(pl, nl, geo, extra, sites).cols
    return [(a.channel, b.cx - a.cx) for a, b in zip(cols, cols[1:]) if a.channel == b.channel != "middle"]


def run(out: Path) -> tuple[dict, dict, dict]:
    """Every case built, checked (DRC in every array, LVS) and every past-the-limit drawing
    through DRC: (case -> CellCheck, past -> CellCheck, case -> (drawing, router result))."""
    from ..verify.engine_cells import drc, verify
    built = {n: build(c) for n, c in CASES.items()}
    at = verify([(built[n][0], CASES[n].cdl) for n in CASES], out / "at")
    past = [build(CASES[case], checked=False, name=n, **kw)[0] for n, (case, kw, *_) in PAST.items()]
    return at, drc(past, out / "past")[0], built


def flagged(r, name: str) -> bool:
    """Whether DRC caught the past-the-limit drawing ``name`` as PAST says it must: Magic flags
    its rule between taps and in the abutment array; the KLayout deck flags it where it has the
    rule (it reports an error inside a cell once, in the first array holding the cell) and
    reports nothing where it has none."""
    _, _, magic_rule, kl_rule = PAST[name]
    kl = {**r.klayout_abut, **r.klayout_taps}
    return (magic_rule in r.magic_taps and magic_rule in r.magic_abut
            and ((kl_rule in kl) if kl_rule else kl == {}))


def report(at: dict, past: dict, built: dict, head: str = "") -> str:
    from ..route.draw import gate_contact_channels
    lines = ["# Gate-contact channels: proof sweep", ""] + ([head, ""] if head else []) + [
             "Fixed placements (`src/amrail/proof/channels.py`, CDL in `tests/cases/channels/`) packed, "
             "drawn and routed by the engine's code; checked between taps and in the abutment array "
             "(mirrored, flipped second row, hs tap/inv_1/nand2_1) by Magic `drc(full)` and the kit's "
             "KLayout deck, and by netgen LVS against the CDL (`python -m amrail.proof.channels`).", "",
             f"| case | at its limits | sites | gate contacts {' / '.join(CHANNELS)} | pad pitch beyond the middle channel (um) | checks |",
             "|---|---|---|---|---|---|"]
    for n, c in CASES.items():
        d, _ = built[n]
        ch = gate_contact_channels(d)
        pitch = ", ".join(f"{k} {p / 1000:.3f}" for k, p in pad_pitch(c)) or "-"
        lines.append(f"| {n} | {c.what} | {d.boundary.x1 // T.SITE_W} | "
                     f"{' / '.join(str(ch[k]) for k in CHANNELS)} | {pitch} | {at[n].line()} |")
    lines += ["", "One grid step past a limit, drawn with the model's checks off (the model refuses each):", "",
              "| drawing | past | Magic (taps / abutment) | KLayout |", "|---|---|---|---|"]
    for n, (case, kw, m_rule, k_rule) in PAST.items():
        r = past[n]
        what = (f"W {', '.join(f'{d} {w / 1000:.3f}' for d, w in kw['widths'].items())}" if "widths" in kw
                else f"gap {', '.join(f'{g} {nm} nm narrower' for g, nm in kw['closer'].items())}")
        kl = {**r.klayout_abut, **r.klayout_taps}
        lines.append(f"| {n} ({case}) | {what} | {r.magic_taps} / {r.magic_abut} | "
                     f"{kl or '{} (the deck has no ' + m_rule.split()[0] + ')'} |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m amrail.proof.channels")
    ap.add_argument("--out", type=Path, default=Path("build/channels"))
    ap.add_argument("--report", type=Path, default=None)
    ap.add_argument("--head", default="", help="a line under the report's title (the command and commit)")
    a = ap.parse_args(argv)
    at, past, built = run(a.out.resolve())
    text = report(at, past, built, a.head)
    print(text)
    if a.report:
        a.report.write_text(text)
    ok = all(not r.failures() for r in at.values()) and all(flagged(past[n], n) for n in PAST)
    return 0 if ok else 1


if __name__ == "__main__":
    import sys
    sys.exit(main())
