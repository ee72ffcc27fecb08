"""Pin shapes against the drawing, and the drawing alone for Magic.

A cell's pin is a shape on the ``.pin`` purpose (datatype 16) over the drawing of its layer
(datatype 20), with its label on the ``.label`` purpose (datatype 5).  The masks are made from the
drawing shapes alone, but the kit's Magic technology reads a pin shape as metal of its layer
(``layer m1 MET1,MET1TXT,MET1PIN``): a drawing shape moved or deleted under a pin would be
invisible to Magic's DRC and to its extraction.  So:

- :func:`pin_problems` finds every pin shape that is not inside drawing shapes of its layer;
- :func:`drawn_copy` writes the copy of a GDS that Magic reads for DRC and LVS: the pin shapes
  of the metal and well layers left out, and each label that lies on one of them moved to the pin
  purpose, where the technology makes it a port (``labels MET1PIN port``) on the drawing under it.

The p-well pin (122/16) has no drawing layer (Magic grows the p-well from the diffusion and that
pin); it is left as it is.
"""
from __future__ import annotations

from pathlib import Path

# GDS layer number -> the kit's layer name, for the layers whose pins stand on a drawing layer
PIN_LAYERS = {64: "nwell", 67: "li1", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}
DRAWING, PIN, LABEL = 20, 16, 5


def _read(gds: str | Path):
    import klayout.db as kdb

    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"GDS file not found: {gds}")
    ly = kdb.Layout()
    ly.read(str(gds))
    return ly


def pin_problems(gds: str | Path, cells: list[str] | None = None) -> dict[str, list[str]]:
    """Per cell (``cells``, default every top cell; a name not in the GDS raises KeyError): one
    line per layer whose pin shapes, with the cell's whole hierarchy, reach outside its drawing
    shapes, naming the layer, the uncovered area and one uncovered box (um).  Empty lists: every
    pin stands on its drawing."""
    import klayout.db as kdb

    ly = _read(gds)
    dbu = ly.dbu
    names = cells if cells is not None else [c.name for c in ly.top_cells()]
    out: dict[str, list[str]] = {}
    for name in names:
        cell = ly.cell(name)
        if cell is None:
            raise KeyError(f"{gds}: no cell {name}")
        found = []
        for num, lname in PIN_LAYERS.items():
            pin_li = ly.find_layer(num, PIN)
            if pin_li is None:
                continue
            pins = kdb.Region(cell.begin_shapes_rec(pin_li))
            if pins.is_empty():
                continue
            draw_li = ly.find_layer(num, DRAWING)
            drawn = kdb.Region(cell.begin_shapes_rec(draw_li)) if draw_li is not None else kdb.Region()
            bare = pins - drawn
            if not bare.is_empty():
                b = next(iter(bare.each())).bbox()
                found.append(f"{lname}.pin not on {lname} drawing: {bare.area() * dbu * dbu:.4f} um2 "
                             f"uncovered, e.g. ({b.left * dbu:.3f}, {b.bottom * dbu:.3f}; "
                             f"{b.right * dbu:.3f}, {b.top * dbu:.3f})")
        out[name] = found
    return out


def drawn_copy(gds: str | Path, out: str | Path) -> Path:
    """Write ``out``: ``gds`` without the pin shapes of :data:`PIN_LAYERS`, each text label of
    such a layer's label purpose that lies on one of its pin shapes moved to the pin purpose.
    Everything else is copied as it is, the labels in their order (Magic numbers a cell's ports
    in the order of its labels)."""
    import gdstk

    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"GDS file not found: {gds}")
    lib = gdstk.read_gds(str(gds))
    for cell in lib.cells:
        pins = [p for p in cell.polygons if p.layer in PIN_LAYERS and p.datatype == PIN]
        if not pins:
            continue
        for lb in cell.labels:
            if lb.layer in PIN_LAYERS and lb.texttype == LABEL and any(
                    p.layer == lb.layer and gdstk.inside([lb.origin], p)[0] for p in pins):
                lb.texttype = PIN
        cell.remove(*pins)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return out
