"""SKY130 GDS layer numbers, by the kit's layer.purpose names."""
LAYERS: dict[str, tuple[int, int]] = {
    "nwell": (64, 20), "nwell.pin": (64, 16), "nwell.label": (64, 5),
    "pwell.label": (64, 59), "pwell.pin": (122, 16),
    "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon1": (66, 44),
    "li1": (67, 20), "li1.pin": (67, 16), "li1.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20), "met1.pin": (68, 16), "met1.label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20), "met2.pin": (69, 16), "met2.label": (69, 5),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "hvtp": (78, 44),
    "areaid.standardc": (81, 4),
    "prBoundary": (235, 4),
}


def gds(name: str) -> tuple[int, int]:
    try:
        return LAYERS[name]
    except KeyError:
        raise KeyError(f"unknown sky130 layer name {name!r}") from None
