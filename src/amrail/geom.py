"""A small geometry container in integer nanometres, independent of any
file format.  Drawing functions return a :class:`Drawing`; writers turn it
into GDS or Magic views."""
from __future__ import annotations

from dataclasses import dataclass, field

from .layers import gds
from .rules import GRID_NM


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty or inverted rectangle {self}")

    @property
    def w(self) -> int:
        return self.x1 - self.x0

    @property
    def h(self) -> int:
        return self.y1 - self.y0

    @property
    def cx(self) -> float:
        return (self.x0 + self.x1) / 2

    @property
    def cy(self) -> float:
        return (self.y0 + self.y1) / 2

    def moved(self, dx: int, dy: int) -> "Rect":
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, d: int, dy: int | None = None) -> "Rect":
        dy = d if dy is None else dy
        return Rect(self.x0 - d, self.y0 - dy, self.x1 + d, self.y1 + dy)

    def mirrored_x(self, axis2: int) -> "Rect":
        """Mirror about the vertical line x = axis2/2."""
        return Rect(axis2 - self.x1, self.y0, axis2 - self.x0, self.y1)

    def mirrored_y(self, axis2: int) -> "Rect":
        return Rect(self.x0, axis2 - self.y1, self.x1, axis2 - self.y0)

    def union_bbox(self, o: "Rect") -> "Rect":
        return Rect(min(self.x0, o.x0), min(self.y0, o.y0),
                    max(self.x1, o.x1), max(self.y1, o.y1))


@dataclass(frozen=True)
class Label:
    layer: str
    text: str
    x: int
    y: int


@dataclass
class Drawing:
    """Named cell geometry: rectangles per layer, text labels, pin rects."""
    name: str
    shapes: list[tuple[str, Rect]] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)
    boundary: Rect | None = None
    # pin name -> list of (layer, rect); filled by cell builders for LEF
    pins: dict[str, list[tuple[str, Rect]]] = field(default_factory=dict)
    # extra facts a PCell reports (e.g. terminal positions)
    info: dict = field(default_factory=dict)

    def add(self, layer: str, r: Rect) -> Rect:
        gds(layer)  # validates the name
        for v in (r.x0, r.y0, r.x1, r.y1):
            if v % GRID_NM:
                raise ValueError(f"{self.name}: {layer} {r} is off the {GRID_NM} nm grid")
        self.shapes.append((layer, r))
        return r

    def label(self, layer: str, text: str, x: int, y: int) -> None:
        gds(layer)
        self.labels.append(Label(layer, text, x, y))

    def pin(self, name: str, layer: str, r: Rect, label_layer: str | None = None) -> None:
        """A pin shape on ``layer.pin`` plus the drawing and a label."""
        self.add(layer, r)
        self.add(layer + ".pin", r)
        x, y = int(round(r.cx)), int(round(r.cy))
        x -= x % GRID_NM
        y -= y % GRID_NM
        self.label(label_layer or (layer + ".label"), name, x, y)
        self.pins.setdefault(name, []).append((layer, r))

    def order_labels(self, ports) -> None:
        """Put the labels of ``ports`` first, in the order of ``ports`` (a cell's ``.SUBCKT``
        line), the other labels after them as they were.  Magic numbers a cell's ports in the
        order of its labels, and so writes its extracted ``.subckt`` line in that order."""
        rank = {p: i for i, p in enumerate(ports)}
        self.labels.sort(key=lambda lb: rank.get(lb.text, len(rank)))

    def extend(self, other: "Drawing", dx: int = 0, dy: int = 0) -> None:
        """Flatten ``other`` into self, moved by (dx, dy)."""
        for layer, r in other.shapes:
            self.shapes.append((layer, r.moved(dx, dy)))
        for lb in other.labels:
            self.labels.append(Label(lb.layer, lb.text, lb.x + dx, lb.y + dy))

    def on(self, layer: str) -> list[Rect]:
        return [r for l, r in self.shapes if l == layer]

    def bbox(self, layers: set[str] | None = None) -> Rect:
        rs = [r for l, r in self.shapes if layers is None or l in layers]
        if not rs:
            raise ValueError(f"{self.name}: nothing drawn")
        b = rs[0]
        for r in rs[1:]:
            b = b.union_bbox(r)
        return b


def um_to_nm(v: float, what: str) -> int:
    n = v * 1000
    if abs(n - round(n)) > 1e-6 or round(n) % GRID_NM:
        raise ValueError(f"{what}={v} um is not on the {GRID_NM / 1000} um grid")
    return round(n)
