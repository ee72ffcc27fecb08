"""The one rules table: every width, spacing, enclosure, extension and area
that drawing code uses, named by the SKY130 rule name (periphery rules).

Values are in um as written in the kit's rule manual and decks; drawing code
reads them in integer nanometres through :func:`nm` (or ``R[...]``), never
types a number of its own.  Where Magic's deck (sky130A.tech) states a rule
under another label, ``magic`` gives that label so a test can find it.
"""
from __future__ import annotations

from dataclasses import dataclass

GRID_NM = 5          # manufacturing grid, 0.005 um (x.1b "OFFGRID")


@dataclass(frozen=True)
class Rule:
    name: str
    value: float       # um, or um^2 for areas
    kind: str          # width | space | enclosure | extension | area | length
    text: str
    magic: str = ""    # label in Magic's sky130A.tech when it differs


_TABLE = [
    # --- n-well ---------------------------------------------------------
    Rule("nwell.1", 0.84, "width", "min. nwell width"),
    Rule("nwell.2a", 1.27, "space", "min. nwell spacing"),
    # --- diffusion and tap ------------------------------------------------
    Rule("difftap.1", 0.15, "width", "min. diff/tap width", "diff/tap.1"),
    Rule("difftap.2", 0.42, "width", "min. transistor width (periphery)", "diff/tap.2"),
    Rule("difftap.2.sc", 0.36, "width",
         "min. transistor width inside areaid.standardc (Magic: 'Transistor in standard cell width')",
         "diff/tap.2"),
    Rule("difftap.3", 0.27, "space", "min. diff/tap spacing", "diff/tap.3"),
    Rule("difftap.8", 0.18, "enclosure", "nwell enclosure of p-diff", "diff/tap.8"),
    Rule("difftap.9", 0.34, "space", "n-diff to nwell spacing", "diff/tap.9"),
    Rule("difftap.10", 0.18, "enclosure", "nwell enclosure of n-tap", "diff/tap.10"),
    Rule("difftap.11", 0.13, "space", "p-tap to nwell spacing", "diff/tap.11"),
    Rule("nsd.10b", 0.07011, "area", "min. n-tap (nsdm tap) area"),
    Rule("psd.10b", 0.07011, "area", "min. p-tap (psdm tap) area"),
    # --- implants ---------------------------------------------------------
    Rule("nsd.1", 0.38, "width", "min. nsdm width", "nsdm.2"),
    Rule("nsd.2", 0.38, "space", "min. nsdm spacing", "nsdm.1"),
    Rule("nsd.5a", 0.125, "enclosure", "nsdm enclosure of diff/tap"),
    Rule("psd.5a", 0.125, "enclosure", "psdm enclosure of diff/tap"),
    # --- poly ---------------------------------------------------------------
    Rule("poly.1a", 0.15, "width", "min. poly width (gate length)"),
    Rule("poly.2", 0.21, "space", "min. poly spacing"),
    Rule("poly.4", 0.075, "space", "poly (not gate) to diff spacing"),
    Rule("poly.5", 0.055, "space", "poly to tap spacing"),
    Rule("poly.7", 0.25, "extension", "diff extension beyond gate"),
    Rule("poly.8", 0.13, "extension", "poly extension beyond diff (end cap)"),
    # --- licon ---------------------------------------------------------------
    Rule("licon.1", 0.17, "width", "licon size (exact square)"),
    Rule("licon.2", 0.17, "space", "licon spacing"),
    Rule("licon.4", 0.09, "space", "licon on diff to npc"),
    Rule("licon.5a", 0.04, "enclosure", "diff enclosure of licon"),
    Rule("licon.5c", 0.06, "enclosure", "diff enclosure of licon, one direction"),
    Rule("licon.7", 0.12, "enclosure", "tap enclosure of licon, one direction"),
    Rule("licon.8", 0.05, "enclosure", "poly enclosure of licon"),
    Rule("licon.8a", 0.08, "enclosure", "poly enclosure of licon, one direction"),
    Rule("licon.11", 0.055, "space", "diff licon to gate"),
    Rule("licon.14", 0.19, "space", "poly licon to diff"),
    Rule("licon.9", 0.235, "space",
         "poly licon to p-diff (Magic: licon.9 + psdm.5a)"),
    Rule("licon.15", 0.10, "enclosure", "npc enclosure of poly licon"),
    Rule("npc.1", 0.27, "width", "min. npc width"),
    Rule("npc.2", 0.27, "space", "min. npc spacing"),
    # --- li1 -----------------------------------------------------------------
    Rule("li.1", 0.17, "width", "min. li1 width"),
    Rule("li.3", 0.17, "space", "min. li1 spacing"),
    Rule("li.5", 0.08, "enclosure", "li1 enclosure of licon, one direction"),
    Rule("li.6", 0.0561, "area", "min. li1 area"),
    # --- mcon / met1 -------------------------------------------------------------
    Rule("ct.1", 0.17, "width", "mcon size (exact square)", "mcon.1"),
    Rule("ct.2", 0.19, "space", "mcon spacing", "mcon.2"),
    Rule("ct.4", 0.0, "enclosure", "li1 enclosure of mcon"),
    Rule("m1.1", 0.14, "width", "min. met1 width", "met1.1"),
    Rule("m1.2", 0.14, "space", "min. met1 spacing", "met1.2"),
    Rule("m1.4", 0.03, "enclosure", "met1 enclosure of mcon", "met1.4"),
    Rule("m1.5", 0.06, "enclosure", "met1 enclosure of mcon, one direction", "met1.5"),
    Rule("m1.6", 0.083, "area", "min. met1 area", "met1.6"),
    # --- via / met2 -------------------------------------------------------------
    Rule("via.1a", 0.15, "width", "via size (exact square)"),
    Rule("via.2", 0.17, "space", "via spacing"),
    Rule("via.4a", 0.055, "enclosure", "met1 enclosure of via"),
    Rule("via.5a", 0.085, "enclosure", "met1 enclosure of via, one direction"),
    Rule("m2.1", 0.14, "width", "min. met2 width", "met2.1"),
    Rule("m2.2", 0.14, "space", "min. met2 spacing", "met2.2"),
    Rule("m2.4", 0.055, "enclosure", "met2 enclosure of via", "met2.4"),
    Rule("m2.5", 0.085, "enclosure", "met2 enclosure of via, one direction", "met2.5"),
    Rule("m2.6", 0.0676, "area", "min. met2 area", "met2.6"),
    # --- latch-up ---------------------------------------------------------------
    Rule("LU.2", 15.0, "length", "n-diff to p-tap distance must be below"),
    Rule("LU.3", 15.0, "length", "p-diff to n-tap distance must be below"),
]

RULES: dict[str, Rule] = {r.name: r for r in _TABLE}
assert len(RULES) == len(_TABLE), "duplicate rule name"


def um(name: str) -> float:
    """Rule value in um (um^2 for areas)."""
    try:
        return RULES[name].value
    except KeyError:
        raise KeyError(f"no rule named {name!r} in amrail.rules") from None


def nm(name: str) -> int:
    """Rule value in integer nm (lengths only)."""
    r = RULES[name] if name in RULES else None
    if r is None:
        raise KeyError(f"no rule named {name!r} in amrail.rules")
    if r.kind == "area":
        raise ValueError(f"{name} is an area; use area_nm2()")
    return round(r.value * 1000)


def area_nm2(name: str) -> int:
    r = RULES[name]
    if r.kind != "area":
        raise ValueError(f"{name} is not an area rule")
    return round(r.value * 1e6)


class _R:
    """``R["poly.1a"]`` -> 150 (nm)."""

    def __getitem__(self, name: str) -> int:
        return nm(name)


R = _R()


def snap_up(v: int) -> int:
    """Round a length in nm up to the manufacturing grid."""
    return -(-v // GRID_NM) * GRID_NM


def on_grid(v_um: float) -> bool:
    n = v_um * 1000 / GRID_NM
    return abs(n - round(n)) < 1e-6
