"""Which (layer, datatype) pairs of a GDS are not sky130 layers.

The known set is parsed at run time from the kit's KLayout layer properties
``libs.tech/klayout/tech/sky130A.lyp`` (never copied). A DRC zero means nothing when shapes sit on
layers no deck knows (e.g. ORFS sky130hs streams with routing on 1/0..12/0).
"""

from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path

from .tools import ToolError, kit_file

_SOURCE = re.compile(r"<source>\s*(?:[^<>]*?\s)?(\d+)/(\d+)(?:@\d+)?\s*</source>")


@lru_cache(maxsize=None)
def _known_from(lyp: str) -> frozenset[tuple[int, int]]:
    pairs = frozenset((int(a), int(b)) for a, b in _SOURCE.findall(Path(lyp).read_text()))
    if not pairs:
        raise ToolError("layers", f"no layer sources found in {lyp}")
    return pairs


def known_layers() -> frozenset[tuple[int, int]]:
    """All (layer, datatype) pairs listed in the kit's sky130A.lyp."""
    return _known_from(str(kit_file("klayout", "tech", "sky130A.lyp")))


def used_layers(gds: str | Path) -> set[tuple[int, int]]:
    """(layer, datatype) of every polygon, path and label (layer, texttype) in ``gds``.
    ToolError naming the file when it is missing, does not read (cut short, not GDS) or holds
    no shape at all (an empty file knows no unknown layer, and says nothing)."""
    import gdstk

    if not Path(gds).is_file():
        raise ToolError("layers", f"GDS file not found: {gds}")
    try:
        lib = gdstk.read_gds(str(gds))
    except (OSError, RuntimeError) as e:
        raise ToolError("layers", f"GDS {gds} does not read: {e}") from None
    used: set[tuple[int, int]] = set()
    for cell in lib.cells:
        used.update((p.layer, p.datatype) for p in cell.polygons)
        used.update((lb.layer, lb.texttype) for lb in cell.labels)
        for path in cell.paths:
            used.update(zip(path.layers, path.datatypes))
    if not used:
        raise ToolError("layers", f"GDS {gds} holds no shape")
    return used


def unknown_layers(gds: str | Path) -> set[tuple[int, int]]:
    """Pairs used in ``gds`` that the kit does not define (empty set: all layers known)."""
    return used_layers(gds) - known_layers()
