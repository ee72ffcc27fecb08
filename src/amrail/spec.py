"""amrail's spec (``spec.toml`` at the repository root): corners with their model corner,
temperature, voltage and RC corner; sign-off derates; design limits; block constraints.

Everything that names a corner, a derate, a limit or a block constraint takes it from here
(sim.ngspice.CORNERS, block.flow); tests/test_spec.py holds every SDC, flow config and
Liberty header of the repository against it.
"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

PATH = Path(__file__).resolve().parents[2] / "spec.toml"
RC_CORNERS = ("min", "nom", "max")


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    model: str            # sky130.lib.spice section: tt, ss, ff, sf, fs
    temperature: float    # C
    voltage: float        # V
    rc: str               # min / nom / max

    def rc_rules(self, pdk_root: Path) -> Path:
        """The kit's OpenRCX rules of this corner's RC (used where they lie, never copied)."""
        return Path(pdk_root) / "sky130A" / "libs.tech" / "openlane" / f"rules.openrcx.sky130A.{self.rc}.calibre"


@dataclass(frozen=True)
class Block:
    corner: str
    clock_port: str
    clock_period_ns: float
    input_delay_ns: float
    output_delay_ns: float


@dataclass(frozen=True)
class Cells:
    met1_small_transistors: int
    met1_share_max: float


@dataclass(frozen=True)
class Spec:
    corners: dict[str, Corner]
    derate_early: float
    derate_late: float
    max_transition_ns: float
    block: Block
    cells: Cells


def parse(text: str, where: str = "spec.toml") -> Spec:
    """The spec in ``text``; text that is not TOML, a section or key missing, or a value that is
    not a number where one is wanted is a :class:`SpecError` naming ``where`` (the file)."""
    try:
        d = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise SpecError(f"{where}: not TOML: {e}") from None
    try:
        corners = {}
        for name, c in d["corners"].items():
            corners[name] = Corner(name, c["model"], float(c["temperature"]), float(c["voltage"]), c["rc"])
            if c["rc"] not in RC_CORNERS:
                raise SpecError(f"corner {name}: rc {c['rc']!r} is not one of {RC_CORNERS}")
        b = d["block"]
        block = Block(b["corner"], b["clock_port"], float(b["clock_period_ns"]),
                      float(b["input_delay_ns"]), float(b["output_delay_ns"]))
        c = d["cells"]
        cells = Cells(int(c["met1_small_transistors"]), float(c["met1_share_max"]))
        spec = Spec(corners, float(d["derates"]["early"]), float(d["derates"]["late"]),
                    float(d["limits"]["max_transition_ns"]), block, cells)
    except SpecError:
        raise
    except KeyError as e:
        raise SpecError(f"{where}: spec lacks {e}") from None
    except (ValueError, TypeError, AttributeError) as e:
        raise SpecError(f"{where}: a value of the spec is unreadable: {e}") from None
    if block.corner not in corners:
        raise SpecError(f"block corner {block.corner} is not a spec corner")
    return spec


@lru_cache(maxsize=None)
def load(path: Path = PATH) -> Spec:
    if not Path(path).is_file():
        raise SpecError(f"{path}: no spec file")
    return parse(Path(path).read_text(), str(path))
