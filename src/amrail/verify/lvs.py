"""netgen LVS with the kit setup ``libs.tech/netgen/sky130A_setup.tcl``.

Magic's ``ext2spice lvs`` writes devices as subcircuit instances
(``X0 d g s b sky130_fd_pr__nfet_01v8 w=0.74 l=0.15``, um without suffix). netgen reads a
schematic ``M`` card as a built-in MOSFET with pins drain/gate/source/bulk, which never matches
those instances (measured: "Top level cell failed pin matching"). Both netlists are therefore
normalised into ``workdir`` before the comparison: ``M`` cards of ``sky130_fd_pr__*`` models become
``X`` instances, CDL ``/`` separators are dropped, and ``w``/``l`` given with a unit suffix
(``0.74u``, ``740n``) or in metres (``7.4e-07``) are rewritten in um; plain numbers >= 1e-3 are
taken as um already. The files you pass are not
modified.

``ok`` requires the final "Circuits match uniquely" and no line that mentions property errors, in
any case and form: netgen prints the final match even when W/L differ, and how it says so depends
on the comparison (a flat cell: "Property errors were found"; a subcircuit of a hierarchical
block: "Netlists match uniquely with property errors." and "The following cells had property
errors:", never the flat form).

``ok`` also requires, unless ``port_order=False``, that the two top cells list the same ports in
the same order on their ``.subckt`` lines.  netgen matches a top cell's pins by name, so two ports
swapped on a schematic's ``.SUBCKT`` line pass netgen; yet every consumer of the schematic (a
block's netlist, a user's) instantiates the cell by position.  Magic writes a cell's ports in the
order of its labels, and the library draws its labels in the order of the cell's ``.SUBCKT`` line.
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..cdl import CdlError, subckt_ports
from .tools import ToolError, kit_file, run, workdir

TOOL = "netgen"
_SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
       "f": 1e-15, "a": 1e-18}
_NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)
_LENGTH_PARAMS = {"w", "l"}
_DEVICE_PREFIX = "sky130_fd_pr__"
_PROPERTY_ERRORS = re.compile(r"property errors", re.I)


@dataclass(frozen=True)
class LvsResult:
    match: bool             # final result "Circuits match uniquely" (topology)
    property_errors: bool   # a line mentioning property errors anywhere in the report
    ok: bool                # match and not property_errors
    report: Path
    summary: str            # the final-result line(s) of the report
    seconds: float = 0.0
    port_order: str = ""    # "" when both top cells list the same ports in the same order


def _um(value: str) -> str:
    """A w/l value in um, as a plain number string.

    With a suffix the value is in metres (``0.74u``); a plain number is taken as metres when it is
    below 1e-3 (``7.4e-07``) and as um otherwise (``0.74``) -- the magnitudes cannot be confused
    for a real device, so M and X cards are treated alike.
    """
    m = _NUM.match(value.strip())
    if not m:
        return value  # an expression or parameter: leave it to netgen
    number = float(m.group(1))
    suffix = (m.group(2) or "").lower()
    if suffix:
        um = number * _SI[suffix] / 1e-6
    elif abs(number) < 1e-3:
        um = number / 1e-6
    else:
        um = number
    return f"{um:.6g}"


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def normalize_netlist(text: str) -> str:
    """Rewrite a SPICE/CDL netlist so its sky130 devices look like Magic's ``ext2spice lvs`` output."""
    lines = []
    for line in _logical_lines(text):
        tokens = line.split()
        if not tokens or tokens[0][0] not in "MmXx":
            lines.append(line)
            continue
        tokens = [t for t in tokens if t != "/"]  # CDL: "XI0 a b / cell"
        is_m = tokens[0][0] in "Mm"
        # instance name, nodes..., model, params...: model is the last token without '='
        plain = [i for i, t in enumerate(tokens) if "=" not in t]
        if len(plain) < 2:
            lines.append(line)
            continue
        model_at = plain[-1]
        model = tokens[model_at]
        if not model.lower().startswith(_DEVICE_PREFIX):
            lines.append(" ".join(tokens))
            continue
        out = []
        for i, tok in enumerate(tokens):
            if i > model_at and "=" in tok:
                key, _, val = tok.partition("=")
                if key.lower() in _LENGTH_PARAMS:
                    tok = f"{key}={_um(val)}"
            out.append(tok)
        if is_m:
            out[0] = "X" + out[0]
        lines.append(" ".join(out))
    return "\n".join(lines) + "\n"


def _summary(text: str) -> str:
    keep = [ln.strip() for ln in text.splitlines()
            if ln.startswith("Final result") or _PROPERTY_ERRORS.search(ln)
            or ln.startswith("Netlists do not match") or ln.startswith("Netlists match")]
    return "\n".join(dict.fromkeys(keep))


def port_order_problem(layout_ports: list[str], sch_ports: list[str]) -> str:
    """'' when both lists are equal; else a line naming the first position where they differ."""
    if layout_ports == sch_ports:
        return ""
    if sorted(layout_ports) != sorted(sch_ports):
        only_l = sorted(set(layout_ports) - set(sch_ports))
        only_s = sorted(set(sch_ports) - set(layout_ports))
        return (f"ports differ: layout only {only_l}, schematic only {only_s} "
                f"(layout {' '.join(layout_ports)}; schematic {' '.join(sch_ports)})")
    k = next(i for i, (a, b) in enumerate(zip(layout_ports, sch_ports)) if a != b)
    return (f"port order differs at position {k + 1}: layout {layout_ports[k]}, schematic "
            f"{sch_ports[k]} (layout {' '.join(layout_ports)}; schematic {' '.join(sch_ports)})")


def has_property_errors(report_text: str) -> bool:
    """Whether a netgen report mentions property errors, in any of its forms."""
    return any(_PROPERTY_ERRORS.search(ln) for ln in report_text.splitlines())


def lvs(layout_spice: str | Path, layout_cell: str, sch_spice: str | Path, sch_cell: str,
        workdir_: str | Path, *, port_order: bool = True, timeout: float = 600) -> LvsResult:
    """Compare ``layout_cell`` of ``layout_spice`` with ``sch_cell`` of ``sch_spice``.

    The report is ``workdir_/<layout_cell>_lvs.out``; ToolError if netgen fails or prints no
    final result, or if either netlist lacks its cell's ``.subckt`` line.  ``port_order``: also
    compare the order of the two top cells' ports (see the module's text).
    """
    wd = workdir(workdir_)
    inputs = []
    for tag, src in (("lay", Path(layout_spice)), ("sch", Path(sch_spice))):
        if not src.is_file():
            raise ToolError(TOOL, f"netlist not found: {src}")
        dst = wd / f"{tag}_{src.stem}.spice"
        dst.write_text(normalize_netlist(src.read_text()))
        inputs.append(dst)
    report = wd / f"{layout_cell}_lvs.out"
    report.unlink(missing_ok=True)
    setup = kit_file("netgen", "sky130A_setup.tcl")
    cmd = ["netgen", "-batch", "lvs", f"{inputs[0]} {layout_cell}", f"{inputs[1]} {sch_cell}",
           str(setup), str(report)]
    res = run(TOOL, cmd, wd / f"{layout_cell}_netgen.log", cwd=wd, timeout=timeout)
    if not report.is_file():
        raise ToolError(TOOL, f"no report written to {report}", res.cmd, res.log, res.tail())
    text = report.read_text(errors="replace")
    finals = [ln for ln in text.splitlines() if ln.startswith("Final result")]
    if not finals:
        raise ToolError(TOOL, "no 'Final result' in the report (cell names wrong?)",
                        res.cmd, res.log, res.tail())
    match = finals[-1].strip().rstrip(".").endswith("Circuits match uniquely")
    property_errors = has_property_errors(text)
    order = ""
    if port_order:
        try:
            order = port_order_problem(list(subckt_ports(layout_spice, layout_cell)),
                                       list(subckt_ports(sch_spice, sch_cell)))
        except CdlError as e:
            raise ToolError(TOOL, f"port order: {e}", res.cmd, res.log, res.tail()) from None
    summary = _summary(text) + (f"\n{order}" if order else "")
    return LvsResult(match, property_errors, match and not property_errors and not order, report,
                     summary, res.seconds, order)
