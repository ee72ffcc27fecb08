"""CDL / SPICE subcircuit reader for the placement engine.

Reads ``.subckt`` blocks with ``M`` or ``X`` device cards on the SKY130
models ``sky130_fd_pr__nfet_01v8``, ``sky130_fd_pr__pfet_01v8`` and
``sky130_fd_pr__special_nfet_01v8`` (the kit's name for an nfet narrower
than difftap.2 inside a standard cell).  Understands ``W``, ``L``, ``nf``,
``m`` (alias ``mult``), ``.param`` (global, in the subcircuit, or as
defaults on the ``.subckt`` line), ``+`` continuation lines, ``$`` end of
line comments and ``*.PININFO``.

Units: a number may carry a SPICE scale suffix (``0.42u``, ``150n``,
``1meg``).  A W or L whose value is below 1e-3 is taken as metres (the
plain SPICE unit: ``0.42u``, ``4.2e-7``), anything larger as micrometres
(the SKY130 ``scale=1e-6`` convention: ``w=0.42``).  No transistor size is
valid in both readings, so the two cannot be confused.

``W`` is the total width of the device; each of its ``nf`` fingers is
``W/nf`` wide (the BSIM convention the SKY130 models use); ``m`` copies
stand in parallel.

Every problem is a :class:`CdlError` whose ``str`` is ``file:line: message``.
"""
from __future__ import annotations

import ast
import math
import operator
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..pcell.fet import L_MAX_UM
from ..rules import GRID_NM, um

MODELS = {
    # model name -> device kind
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__special_nfet_01v8": "n",
    "sky130_fd_pr__pfet_01v8": "p",
}
PREFIX = "sky130_fd_pr__"
DIRECTIONS = {"I": "input", "O": "output", "B": "inout", "P": "power", "G": "ground"}
SUPPLY_NAMES = {"VPWR", "VGND", "VPB", "VNB", "VDD", "VSS", "GND", "VCC"}
IGNORED_DEVICE_PARAMS = {"ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd", "topography",
                         "area", "perim"}
_SUFFIX = [("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3),
           ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18)]
_NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)$")


class CdlError(ValueError):
    """A problem in a CDL file; ``str(e)`` is ``file:line: message``."""

    def __init__(self, file: str, line: int, message: str):
        self.file, self.line, self.message = str(file), line, message
        super().__init__(f"{self.file}:{line}: {message}")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str            # 'n' or 'p'
    model: str           # full model name, e.g. sky130_fd_pr__nfet_01v8
    d: str
    g: str
    s: str
    b: str
    w: float             # total width, um
    l: float             # gate length, um
    nf: int = 1
    m: int = 1
    line: int = 0        # source line of the card

    @property
    def w_nm(self) -> int:
        return round(self.w * 1000)

    @property
    def l_nm(self) -> int:
        return round(self.l * 1000)

    @property
    def finger_w(self) -> float:
        return self.w / self.nf

    @property
    def fingers(self) -> int:
        """Fingers as written (nf times m), before any folding."""
        return self.nf * self.m


@dataclass
class Netlist:
    name: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]
    directions: dict[str, str] = field(default_factory=dict)   # port -> input/output/...
    file: str = ""
    line: int = 0
    params: dict[str, float] = field(default_factory=dict)

    def nets(self) -> list[str]:
        seen: dict[str, None] = {}
        for p in self.ports:
            seen[p] = None
        for dv in self.devices:
            for n in (dv.d, dv.g, dv.s, dv.b):
                seen[n] = None
        return list(seen)

    def supplies(self) -> set[str]:
        """Nets that run on the rails: ports marked P/G in PININFO, else by name,
        plus every bulk net."""
        out = {p for p, d in self.directions.items() if d in ("power", "ground")}
        out |= {n for n in self.nets() if n.upper() in SUPPLY_NAMES}
        out |= {dv.b for dv in self.devices}
        return out

    def summary(self) -> str:
        nn = sum(1 for d in self.devices if d.kind == "n")
        lines = [f"{self.name}: {len(self.devices)} devices ({nn} nfet, "
                 f"{len(self.devices) - nn} pfet), {len(self.ports)} ports, "
                 f"{len(self.nets())} nets  [{self.file}:{self.line}]"]
        lines.append("  ports: " + " ".join(
            f"{p}:{self.directions.get(p, '?')}" for p in self.ports))
        for d in self.devices:
            lines.append(f"  {d.name:<8} {d.kind} d={d.d} g={d.g} s={d.s} b={d.b} "
                         f"W={d.w:g} L={d.l:g} nf={d.nf} m={d.m} {d.model}")
        return "\n".join(lines)


# ------------------------------------------------------------------ tokens and numbers

@dataclass
class _Tok:
    text: str
    line: int


def _logical_lines(text: str, file: str) -> list[list[_Tok]]:
    """Join '+' continuations, drop comments; each token keeps its own line.
    *.PININFO comment lines come back as a logical line starting '*.PININFO'."""
    out: list[list[_Tok]] = []
    for no, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if not s:
            continue
        if s.startswith("*"):
            if s.upper().startswith("*.PININFO"):
                out.append([_Tok(t, no) for t in s.split()])
            continue
        s = s.split("$", 1)[0].strip()
        if not s:
            continue
        if s.startswith("+"):
            if not out:
                raise CdlError(file, no, "continuation line '+' with no card before it")
            out[-1].extend(_Tok(t, no) for t in _split(s[1:], file, no))
            continue
        out.append([_Tok(t, no) for t in _split(s, file, no)])
    return out


def _split(s: str, file: str, no: int) -> list[str]:
    """Split on blanks, keeping '{...}' and '...' expressions whole and
    'name = value' together as 'name=value'."""
    toks, i, cur = [], 0, ""
    while i < len(s):
        c = s[i]
        if c in "{'\"":
            close = {"{": "}", "'": "'", '"': '"'}[c]
            j = s.find(close, i + 1)
            if j < 0:
                raise CdlError(file, no, f"unclosed {c} in expression")
            cur += s[i:j + 1]
            i = j + 1
            continue
        if c.isspace():
            if cur:
                toks.append(cur)
                cur = ""
            i += 1
            continue
        cur += c
        i += 1
    if cur:
        toks.append(cur)
    # glue 'w = 1' and 'w= 1' and 'w =1'
    out: list[str] = []
    k = 0
    while k < len(toks):
        t = toks[k]
        if t == "=" and out and k + 1 < len(toks):
            out[-1] += "=" + toks[k + 1]
            k += 2
            continue
        if t.endswith("=") and k + 1 < len(toks):
            out.append(t + toks[k + 1])
            k += 2
            continue
        if t.startswith("=") and out:
            out[-1] += t
            k += 1
            continue
        out.append(t)
        k += 1
    return out


def parse_number(text: str) -> float:
    """SPICE number with optional scale suffix; ValueError if it is not one."""
    m = _NUM.match(text.strip())
    if not m:
        raise ValueError(text)
    v = float(m.group(1))
    suf = m.group(2).lower()
    for s, mult in _SUFFIX:
        if suf.startswith(s):
            return v * mult
    return v      # no suffix, or unit letters only (e.g. 'V')


_OPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
        ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg,
        ast.UAdd: operator.pos}


def _eval(expr: str, params: dict[str, float]) -> float:
    """A number, a parameter name, or an arithmetic expression in {} or ''."""
    e = expr.strip()
    if len(e) >= 2 and (e[0], e[-1]) in (("{", "}"), ("'", "'"), ('"', '"')):
        e = e[1:-1].strip()
    try:
        return parse_number(e)
    except ValueError:
        pass
    if e.lower() in params:
        return params[e.lower()]
    # numbers with suffixes inside expressions: replace them by plain floats
    def num(m):
        return repr(parse_number(m.group(0)))
    e2 = re.sub(r"(?<![A-Za-z_\d.])(\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?[a-zA-Z]*", num, e)
    try:
        tree = ast.parse(e2, mode="eval")
    except SyntaxError:
        raise ValueError(f"bad number or expression {expr!r}") from None

    def ev(n):
        if isinstance(n, ast.Expression):
            return ev(n.body)
        if isinstance(n, ast.Constant) and isinstance(n.value, (int, float)):
            return float(n.value)
        if isinstance(n, ast.Name):
            if n.id.lower() in params:
                return params[n.id.lower()]
            raise ValueError(f"unknown parameter {n.id!r} in {expr!r}")
        if isinstance(n, ast.BinOp) and type(n.op) in _OPS:
            return _OPS[type(n.op)](ev(n.left), ev(n.right))
        if isinstance(n, ast.UnaryOp) and type(n.op) in _OPS:
            return _OPS[type(n.op)](ev(n.operand))
        raise ValueError(f"bad number or expression {expr!r}")
    try:
        v = ev(tree)
    except ZeroDivisionError:
        raise ValueError(f"division by zero in {expr!r}") from None
    if not math.isfinite(v):
        raise ValueError(f"bad number or expression {expr!r}")
    return v


# ------------------------------------------------------------------ cards

def _assign(tok: _Tok, file: str) -> tuple[str, str]:
    k, _, v = tok.text.partition("=")
    if not k or not v:
        raise CdlError(file, tok.line, f"bad parameter {tok.text!r}: expected name=value")
    return k.lower(), v


def _length_um(v: float) -> float:
    return v * 1e6 if abs(v) < 1e-3 else v


def _on_grid(v_um: float) -> bool:
    n = v_um * 1000 / GRID_NM
    return abs(n - round(n)) < 1e-6


def _device(card: list[_Tok], params: dict, file: str) -> Device:
    head = card[0]
    name = head.text
    letter = name[0].upper()
    pos = [t for t in card[1:] if "=" not in t.text]
    kv = [t for t in card[1:] if "=" in t.text]
    # positional tokens after the first name=value are an error
    first_kv = next((i for i, t in enumerate(card) if "=" in t.text), len(card))
    for t in card[first_kv:]:
        if "=" not in t.text:
            raise CdlError(file, t.line, f"{name}: {t.text!r} after the parameters; "
                           "expected name=value")
    if len(pos) < 5:
        raise CdlError(file, head.line, f"{name}: {len(pos)} fields after the name; a transistor "
                       "needs drain gate source bulk model")
    if len(pos) > 5:
        what = "M card" if letter == "M" else "X card"
        raise CdlError(file, pos[5].line, f"{name}: {len(pos) - 1} nets on the {what}; a "
                       "transistor has 4 (drain gate source bulk) before the model")
    d, g, s, b = (t.text for t in pos[:4])
    mtok = pos[4]
    model = mtok.text
    full = model if model.lower().startswith(PREFIX) else PREFIX + model
    full = full.lower()
    if full not in MODELS:
        raise CdlError(file, mtok.line, f"{name}: unknown model {model!r}; known: "
                       + ", ".join(sorted(MODELS)))
    kind = MODELS[full]
    vals: dict[str, tuple[float, _Tok]] = {}
    for t in kv:
        k, v = _assign(t, file)
        if k == "mult":
            k = "m"
        if k in vals:
            raise CdlError(file, t.line, f"{name}: parameter {k} given twice")
        try:
            vals[k] = (_eval(v, params), t)
        except ValueError as e:
            raise CdlError(file, t.line, f"{name}: {k}={v}: {e}") from None
    for k, (_, t) in vals.items():
        if k not in ("w", "l", "nf", "m") and k not in IGNORED_DEVICE_PARAMS:
            raise CdlError(file, t.line, f"{name}: unknown device parameter {k!r}")
    for k in ("w", "l"):
        if k not in vals:
            raise CdlError(file, head.line, f"{name}: no {k.upper()} given")
    ints = {}
    for k in ("nf", "m"):
        v, t = vals.get(k, (1.0, head))
        if abs(v - round(v)) > 1e-9 or round(v) < 1:
            raise CdlError(file, t.line, f"{name}: {k}={v:g}: must be a whole number >= 1")
        ints[k] = int(round(v))
    (w, wt), (l, lt) = vals["w"], vals["l"]
    w, l = _length_um(w), _length_um(l)
    nf = ints["nf"]
    wf = w / nf
    for what, v, t in (("W", w, wt), ("L", l, lt)):
        if v <= 0:
            raise CdlError(file, t.line, f"{name}: {what}={v:g} um must be positive")
    if not _on_grid(wf):
        per = f"W/nf = {wf:.6g}" if nf > 1 else f"W={wf:.6g}"
        raise CdlError(file, wt.line, f"{name}: {per} um is not on the "
                       f"{GRID_NM / 1000} um grid (rule x.1b)")
    if not _on_grid(l):
        raise CdlError(file, lt.line, f"{name}: L={l:.6g} um is not on the "
                       f"{GRID_NM / 1000} um grid (rule x.1b)")
    rule = "difftap.2.sc" if kind == "n" else "difftap.2"
    if wf < um(rule) - 1e-9:
        hint = " (a bare W is read in um; write 0.42u or 0.42)" if wf < 1e-3 else ""
        per = f"W/nf = {wf:g}" if nf > 1 else f"W={wf:g}"
        raise CdlError(file, wt.line, f"{name}: {per} um is below the minimum transistor width "
                       f"{um(rule)} um of rule {rule} for a {kind}fet{hint}")
    if l < um("poly.1a") - 1e-9:
        raise CdlError(file, lt.line, f"{name}: L={l:g} um is below the minimum gate length "
                       f"{um('poly.1a')} um (rule poly.1a)")
    if l > L_MAX_UM + 1e-9:
        raise CdlError(file, lt.line, f"{name}: L={l:g} um is longer than the {L_MAX_UM} um the "
                       "FET PCell draws")
    return Device(name, kind, full, d, g, s, b, round(w, 6), round(l, 6), nf, ints["m"],
                  head.line)


def _pininfo(card: list[_Tok], file: str) -> dict[str, tuple[str, int]]:
    out = {}
    for t in card[1:]:
        pin, sep, d = t.text.rpartition(":")
        if not sep or not pin or d.upper() not in DIRECTIONS:
            raise CdlError(file, t.line, f"*.PININFO entry {t.text!r}: expected pin:DIR with DIR "
                           "one of " + "/".join(DIRECTIONS))
        out[pin] = (DIRECTIONS[d.upper()], t.line)
    return out


def parse(text: str, file: str = "<string>") -> list[Netlist]:
    """Every subcircuit in ``text``, in file order."""
    file = str(file)
    gparams: dict[str, float] = {}
    cells: list[Netlist] = []
    cur = None            # dict while inside .subckt
    pending_pininfo: list[list[_Tok]] = []
    for card in _logical_lines(text, file):
        key = card[0].text.lower()
        line = card[0].line
        if key == "*.pininfo":
            if cur is not None:
                cur["pininfo"].append(card)
            else:
                pending_pininfo.append(card)
            continue
        if key == ".subckt":
            if cur is not None:
                raise CdlError(file, line, f".subckt inside .subckt {cur['name']} (opened on line "
                               f"{cur['line']}); nested subcircuits are not supported")
            if len(card) < 2:
                raise CdlError(file, line, ".subckt without a name")
            ports, defaults = [], dict(gparams)
            for t in card[2:]:
                if "=" in t.text:
                    k, v = _assign(t, file)
                    try:
                        defaults[k] = _eval(v, defaults)
                    except ValueError as e:
                        raise CdlError(file, t.line, f".subckt parameter {k}: {e}") from None
                elif t.text.lower() == "params:":
                    continue
                else:
                    if t.text in ports:
                        raise CdlError(file, t.line, f"port {t.text} listed twice")
                    ports.append(t.text)
            cur = dict(name=card[1].text, line=line, ports=ports, params=defaults,
                       devices=[], pininfo=pending_pininfo, port_lines={t.text: t.line for t in card[2:]})
            pending_pininfo = []
            continue
        if key == ".ends":
            if cur is None:
                raise CdlError(file, line, ".ends without .subckt")
            cells.append(_finish(cur, file))
            cur = None
            continue
        if key == ".param":
            target = cur["params"] if cur is not None else gparams
            if len(card) < 2:
                raise CdlError(file, line, ".param without an assignment")
            for t in card[1:]:
                k, v = _assign(t, file)
                try:
                    target[k] = _eval(v, target)
                except ValueError as e:
                    raise CdlError(file, t.line, f".param {k}: {e}") from None
            continue
        if key in (".end", ".global"):
            continue
        if key.startswith("."):
            raise CdlError(file, line, f"unsupported card {card[0].text}")
        if cur is None:
            raise CdlError(file, line, f"device {card[0].text} outside a .subckt")
        if key[0] not in "mx":
            raise CdlError(file, line, f"{card[0].text}: only M and X transistor cards are "
                           f"supported, not {card[0].text[0].upper()}")
        cur["devices"].append(_device(card, cur["params"], file))
    if cur is not None:
        raise CdlError(file, cur["line"], f".subckt {cur['name']} has no .ends")
    if not cells:
        raise CdlError(file, 1, "no .subckt in the file")
    return cells


def _finish(cur: dict, file: str) -> Netlist:
    name, devices, ports = cur["name"], cur["devices"], cur["ports"]
    seen: dict[str, Device] = {}
    for d in devices:
        k = d.name.lower()
        if k in seen:
            raise CdlError(file, d.line, f"duplicate device name {d.name} (first on line "
                           f"{seen[k].line})")
        seen[k] = d
    if not devices:
        raise CdlError(file, cur["line"], f".subckt {name} has no transistors")
    directions: dict[str, str] = {}
    for card in cur["pininfo"]:
        for pin, (dirn, ln) in _pininfo(card, file).items():
            if pin not in ports:
                raise CdlError(file, ln, f"*.PININFO names {pin}, which is not a port of {name}")
            directions[pin] = dirn
    touched = {n for d in devices for n in (d.d, d.g, d.s, d.b)}
    for p in ports:
        if p not in touched:
            raise CdlError(file, cur["port_lines"].get(p, cur["line"]),
                           f"pin {p} of {name} is not connected to any device")
    driven = {n for d in devices for n in (d.d, d.s)} | set(ports)
    for d in devices:
        if d.g not in driven:
            raise CdlError(file, d.line, f"{d.name}: floating gate: net {d.g} is not a port and "
                           "no source or drain drives it")
    for kind, label in (("n", "nfet"), ("p", "pfet")):
        bulks = sorted({d.b for d in devices if d.kind == kind})
        if len(bulks) > 1:
            d = next(d for d in devices if d.kind == kind and d.b == bulks[1])
            raise CdlError(file, d.line, f"{d.name}: {label} bulks on several nets "
                           f"({', '.join(bulks)}); the row has one {'p-well' if kind == 'n' else 'n-well'}")
    return Netlist(name, tuple(ports), tuple(devices), directions, file, cur["line"],
                   dict(cur["params"]))


def read(path, cell: str | None = None) -> Netlist:
    """The subcircuit ``cell`` (default: the only, or else the last, one) of a CDL file."""
    p = Path(path)
    try:
        text = p.read_text()
    except OSError as e:
        raise CdlError(str(path), 0, f"cannot read: {e.strerror or e}") from None
    except UnicodeDecodeError as e:
        raise CdlError(str(path), 0, f"not a text file ({e.reason})") from None
    cells = parse(text, str(path))
    if cell is None:
        return cells[-1]
    for c in cells:
        if c.name == cell:
            return c
    raise CdlError(str(path), 0, f"no .subckt named {cell}; the file has "
                   + ", ".join(c.name for c in cells))


def subckt_ports(path, cell: str) -> tuple[str, ...]:
    """The ports on the ``.SUBCKT cell`` line of a CDL file, in their order (continuation lines
    joined, ``name=value`` parameters left out), whatever the cell holds (a tap or a fill has no
    transistor, which :func:`read` refuses).  CdlError naming file and line when the cell is not
    defined exactly once."""
    p = Path(path)
    try:
        text = p.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise CdlError(str(path), 0, f"cannot read: {e}") from None
    found, cur, at = [], None, 0
    for n, raw in enumerate(text.splitlines() + [""], 1):
        if raw.startswith("+") and cur is not None:
            cur += raw[1:].split()
            continue
        if cur is not None:
            found.append((at, cur))
            cur = None
        tok = raw.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
            cur, at = tok[2:], n
    if len(found) != 1:
        raise CdlError(str(path), found[1][0] if found else 0,
                       f".subckt {cell} defined {len(found)} times, not once")
    return tuple(t for t in found[0][1] if "=" not in t)
