"""Magic (sky130A tech) in batch mode: GDS -> .mag, full DRC, extraction to SPICE.

Magic is run as ``magic -dnull -noconsole -rcfile <kit magicrc>`` with the Tcl script on stdin
(given as an argument the script would be read as layout). The kit's magicrc sets
``ext2spice scale off``, so extracted W/L are in um and devices are named
``sky130_fd_pr__nfet_01v8`` etc.

``path`` arguments accept a ``.gds`` file (``gds read``) or ``.mag`` data: a ``.mag`` file or a
directory holding ``<top>.mag`` and its subcells.
"""

from __future__ import annotations

import re
from pathlib import Path

from .results import DrcResult
from .tools import ToolError, kit_file, run, workdir

TOOL = "magic"
_MARK = "AMRAIL"
# Log lines that mean the layout Magic holds is not the layout on disk.
_LOAD_FAILURES = re.compile(
    r"couldn't be read|Failure to read|could not be found|Cannot open|"
    r"No such file|not a valid cell|Error while reading", re.I)
_SUSPICIOUS = re.compile(r"Unknown layer/datatype|Unknown layer", re.I)
_RULE_ID = re.compile(r"\(([^()]+)\)\s*$")


def _tcl_word(value: str | Path) -> str:
    text = str(value)
    if any(c in text for c in "{}\\\n"):
        raise ValueError(f"cannot pass {text!r} to Magic (braces, backslashes or newlines)")
    return "{" + text + "}"


def _cmd() -> list[str]:
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(kit_file("magic", "sky130A.magicrc"))]


def _load_script(path: Path, top: str) -> str:
    """Tcl that reads ``path`` (GDS or .mag), loads ``top`` and fails loudly if it is absent/empty."""
    path = Path(path).resolve()
    fail = f'puts "{_MARK}_FAIL: %s"; quit -noprompt'
    lines: list[str] = []
    if path.suffix.lower() in (".gds", ".gds2", ".gdsii"):
        if not path.is_file():
            raise ToolError(TOOL, f"GDS file not found: {path}")
        lines.append(f"gds read {_tcl_word(path)}")
        lines.append(f"if {{[lsearch -exact [cellname list allcells] {_tcl_word(top)}] < 0}} "
                     f"{{ {fail % ('cell ' + top + ' is not in the GDS')} }}")
        lines.append(f"load {_tcl_word(top)}")
    else:
        magdir = path if path.is_dir() else path.parent
        magfile = magdir / f"{top}.mag"
        if not magfile.is_file():
            raise ToolError(TOOL, f".mag file not found: {magfile}")
        lines.append(f"addpath {_tcl_word(magdir)}")
        lines.append(f"load {_tcl_word(magfile.with_suffix(''))}")
    lines += [
        "select top cell",
        f'if {{[cellname list self] ne {_tcl_word(top)}}} '
        f'{{ {fail % ("loaded cell is not " + top)} }}',
        "set _bb [box values]",
        f'if {{[lindex $_bb 0] >= [lindex $_bb 2] || [lindex $_bb 1] >= [lindex $_bb 3]}} '
        f'{{ {fail % ("cell " + top + " is empty")} }}',
    ]
    return "\n".join(lines) + "\n"


def _run_magic(script: str, wd: Path, name: str, timeout: float):
    (wd / f"{name}.tcl").write_text(script)
    res = run(TOOL, _cmd(), wd / f"{name}.log", cwd=wd, stdin_text=script, timeout=timeout)
    text = res.text()
    for line in text.splitlines():
        if line.startswith(f"{_MARK}_FAIL:"):
            raise ToolError(TOOL, line.split(":", 1)[1].strip(), res.cmd + ["<", str(wd / f"{name}.tcl")],
                            res.log, res.tail())
        if _LOAD_FAILURES.search(line):
            raise ToolError(TOOL, f"layout did not load cleanly: {line.strip()}",
                            res.cmd + ["<", str(wd / f"{name}.tcl")], res.log, res.tail())
    if f"{_MARK}_DONE" not in text:
        raise ToolError(TOOL, "script did not run to completion", res.cmd + ["<", str(wd / f"{name}.tcl")],
                        res.log, res.tail())
    return res, text


def gds_to_mag(gds: str | Path, top: str, outdir: str | Path, *, timeout: float = 600) -> list[Path]:
    """Read ``gds`` and write ``outdir/<cell>.mag`` for ``top`` and every cell below it.

    Returns the written files (top first). Cells of the GDS not used by ``top`` are not written.
    """
    return gds_to_mag_many(gds, [top], outdir, timeout=timeout)[top]


def gds_to_mag_many(gds: str | Path, tops, outdir: str | Path, *, timeout: float = 600
                    ) -> dict[str, list[Path]]:
    """One Magic run that reads ``gds`` once and writes ``outdir/<cell>.mag`` for every cell of
    ``tops`` and every cell below each; each top is loaded first and must be in the GDS and not
    be empty.  Returns, per top, its written files (the top first).  Cells of the GDS used by
    no top are not written."""
    tops = list(dict.fromkeys(tops))
    if not tops:
        return {}
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ToolError(TOOL, f"GDS file not found: {gds}")
    out = workdir(outdir)
    fail = f'puts "{_MARK}_FAIL: %s"; quit -noprompt'
    lines = [f"gds read {_tcl_word(gds)}",
             f"""proc _amrail_tree {{c}} {{
    set r [list $c]
    foreach k [cellname list children $c] {{ lappend r {{*}}[_amrail_tree $k] }}
    return $r
}}""",
             "set _all [list]"]
    for top in tops:
        t = _tcl_word(top)
        lines += [f"if {{[lsearch -exact [cellname list allcells] {t}] < 0}} "
                  f"{{ {fail % ('cell ' + top + ' is not in the GDS')} }}",
                  f"load {t}",
                  "select top cell",
                  f'if {{[cellname list self] ne {t}}} {{ {fail % ("loaded cell is not " + top)} }}',
                  "set _bb [box values]",
                  f'if {{[lindex $_bb 0] >= [lindex $_bb 2] || [lindex $_bb 1] >= [lindex $_bb 3]}} '
                  f'{{ {fail % ("cell " + top + " is empty")} }}',
                  f"set _tree [lsort -unique [_amrail_tree {t}]]",
                  f'foreach c $_tree {{ puts "{_MARK}_CELL {top} $c" }}',
                  "lappend _all {*}$_tree"]
    lines += ["writeall force {*}[lsort -unique $_all]", f'puts "{_MARK}_DONE"', "quit -noprompt"]
    script = "\n".join(lines) + "\n"
    # Run inside outdir: cells read from GDS have no file yet and are written to the cwd.  One
    # script and log per run, named for its top (or its GDS when it has several): runs into one
    # folder may go in parallel.
    logs = workdir(out.parent / f".{out.name}.magic")
    name = f"gds_to_mag_{tops[0]}" if len(tops) == 1 else f"gds_to_mag_{gds.stem}_all"
    (logs / f"{name}.tcl").write_text(script)
    res = run(TOOL, _cmd(), logs / f"{name}.log", cwd=out, stdin_text=script, timeout=timeout)
    text = res.text()
    if f"{_MARK}_DONE" not in text or f"{_MARK}_FAIL" in text:
        raise ToolError(TOOL, "GDS to .mag conversion failed", res.cmd, res.log, res.tail())
    got: dict[str, list[str]] = {t: [] for t in tops}
    for ln in text.splitlines():
        if ln.startswith(f"{_MARK}_CELL "):
            _, top, cell = ln.split(None, 2)
            got[top].append(cell)
    files = {}
    for top, cells in got.items():
        cells.sort(key=lambda c: c != top)
        files[top] = [out / f"{c}.mag" for c in cells]
    missing = [f for fs in files.values() for f in fs if not f.is_file()]
    if missing or any(not fs for fs in files.values()):
        raise ToolError(TOOL, f"writeall did not write {missing or 'every top'}", res.cmd, res.log, res.tail())
    return files


def _drc_section(cell: str | None = None) -> str:
    """Tcl printing the ``drc listall why`` section of a log: one ``AMRAIL_RULE`` line per rule
    (boxes, Magic's text), then ``AMRAIL_RULES_END`` with the number of rules; ``cell``: each
    line names it after the mark (a batch of cells).  ``_why`` is unset first, so that a failing
    ``drc listall`` leaves no end line instead of another cell's rules."""
    tag = "" if cell is None else f"{cell}\\t"
    return (f"unset -nocomplain _why\nset _why [drc listall why]\n"
            f"foreach {{why boxes}} $_why {{ puts \"{_MARK}_RULE\\t{tag}[llength $boxes]\\t$why\" }}\n"
            f"puts \"{_MARK}_RULES_END\\t{tag}[expr {{[llength $_why] / 2}}]\"")


def drc_rules(text: str, source: str | Path = "Magic log",
              cells: list[str] | None = None) -> dict[str | None, tuple[dict[str, int], dict[str, str]]]:
    """The DRC sections (:func:`_drc_section`) of a Magic log: per cell (``None`` for a run of
    one cell, ``cells`` None) the boxes per rule id (the text in parentheses, e.g. ``li.1``) and
    Magic's text per rule id.  ValueError naming ``source`` and the line when a line does not
    parse (cut in half, a count that is not a number, a cell not run), and when a cell's
    section has no end line or another number of rules than its end line counts (a log cut
    short, a line lost, ``drc listall`` failed): a damaged log is never read as fewer errors."""
    keys = [None] if cells is None else list(cells)
    out: dict = {c: ({}, {}) for c in keys}
    seen = dict.fromkeys(keys, 0)
    ended: dict = {}
    named = cells is not None
    for k, line in enumerate(text.splitlines(), 1):
        end = line.startswith(f"{_MARK}_RULES_END\t")
        if not end and not line.startswith(f"{_MARK}_RULE\t"):
            continue
        where = f"{source}:{k}"
        parts = line.split("\t", (1 if end else 2) + named)
        if len(parts) != (2 if end else 3) + named:
            raise ValueError(f"{where}: cannot read the DRC line {line!r}")
        cell = parts[1] if named else None
        n = parts[-1] if end else parts[-2]
        if cell not in out:
            raise ValueError(f"{where}: DRC line of cell {cell!r}, which this run did not check")
        if not n.isdigit():
            raise ValueError(f"{where}: DRC count {n!r} is not a number in {line!r}")
        if cell in ended:
            raise ValueError(f"{where}: DRC line after the end of the section in {line!r}")
        if end:
            ended[cell] = int(n)
            continue
        why = parts[-1].strip()
        if not why:
            raise ValueError(f"{where}: DRC line without the rule's text in {line!r}")
        m = _RULE_ID.search(why)
        rule = m.group(1) if m else why
        by_rule, messages = out[cell]
        by_rule[rule] = by_rule.get(rule, 0) + int(n)
        messages[rule] = why
        seen[cell] += 1
    for c in keys:
        of = "" if c is None else f" of {c}"
        if c not in ended:
            raise ValueError(f"{source}: the DRC section{of} has no end line (the log is cut "
                             "short, or drc listall failed)")
        if ended[c] != seen[c]:
            raise ValueError(f"{source}: the DRC section{of} has {seen[c]} rule line(s), its end "
                             f"line counts {ended[c]}")
    return out


def drc(path: str | Path, top: str, workdir_: str | Path, *, timeout: float = 600) -> DrcResult:
    """Full-style Magic DRC (``drc(full)``) of ``top`` and its hierarchy.

    ``count`` is the number of error boxes of ``drc listall why`` (violations of the whole
    hierarchy, in context, in top-cell coordinates); ``by_rule`` splits them per rule id (the text in
    parentheses, e.g. ``li.1``). ``drc count``/``drc list count total`` are not used: measured, they
    report 0 for errors that lie inside subcells (a lone cell's nwell.4), and ``drc listall count``
    counts each subcell out of context (a clean tap|inv|nand|tap row gives 7).
    """
    wd = workdir(workdir_)
    script = "drc style drc(full)\n" + _load_script(Path(path), top) + f"""
drc check
drc catchup
{_drc_section()}
puts "{_MARK}_DONE"
quit -noprompt
"""
    res, text = _run_magic(script, wd, "drc", timeout)
    try:
        by_rule, messages = drc_rules(text, res.log)[None]
    except ValueError as e:
        raise ToolError(TOOL, str(e), res.cmd, res.log, res.tail()) from None
    count = sum(by_rule.values())
    warnings = tuple(sorted({ln.strip() for ln in text.splitlines() if _SUSPICIOUS.search(ln)}))
    return DrcResult(TOOL, count, by_rule, messages, warnings, res.log, res.seconds)


def _extract_script(path: Path, top: str, wd: Path) -> str:
    return _load_script(path, top) + f"extract path {_tcl_word(wd)}\n"


def _check_netlist(out: Path, top: str, res) -> Path:
    if not out.is_file():
        raise ToolError(TOOL, f"no netlist written to {out}", res.cmd, res.log, res.tail())
    if not re.search(rf"^\.subckt\s+{re.escape(top)}\b", out.read_text(), re.M | re.I):
        raise ToolError(TOOL, f"netlist {out} has no .subckt {top}", res.cmd, res.log, res.tail())
    return out


# The port pairs a cell shorts by design (Magic's "Ports ... are electrically shorted"): the
# library's tap ties each well to its rail.  Every other cell keeps its ports apart.
SHORTED_BY_DESIGN = {"amrail__tap": {("VPB", "VPWR"), ("VGND", "VNB")}}

_EXTRACTING = re.compile(r"^Extracting (\S+) into ")
_SHORTED = re.compile(r'Ports "([^"]+)" and "([^"]+)" are electrically shorted')


def shorted_ports(log_text: str) -> dict[str, set]:
    """Per cell, the (port, port) pairs (sorted) of Magic's "Ports ... are electrically shorted"
    warnings, each under the cell whose "Extracting ... into" line came last.  ValueError on
    such a warning before any cell is named."""
    out: dict[str, set] = {}
    cell = None
    for line in log_text.splitlines():
        m = _EXTRACTING.match(line)
        if m:
            cell = m.group(1)
        m = _SHORTED.search(line)
        if m:
            if cell is None:
                raise ValueError(f"cannot tell which cell this is of: {line.strip()}")
            out.setdefault(cell, set()).add(tuple(sorted(m.groups())))
    return out


_FLOATING = re.compile(r"[ \t]+\*\*FLOATING[ \t]*$", re.M)


def _simulation_ready(out: Path) -> Path:
    """Magic appends `` **FLOATING`` to some capacitor cards of a parasitic
    netlist; ngspice reads that as an unknown parameter and aborts.  It is a
    remark only, so drop it where the netlist is written."""
    out.write_text(_FLOATING.sub("", out.read_text()))
    return out


def extract(path: str | Path, top: str, workdir_: str | Path, parasitics: bool = False, *,
            timeout: float = 600, shorted_by_design=None) -> Path:
    """Extract ``top`` to SPICE; returns the netlist path in ``workdir_``.

    ``parasitics=False``: ``ext2spice lvs`` netlist (``<top>_lvs.spice``) for netgen.
    ``parasitics=True``: netlist with all extracted capacitances (``ext2spice cthresh 0``,
    ``<top>_pex.spice``) for simulation; it does not LVS-match.

    ToolError when Magic finds two ports of ``top`` electrically shorted, unless the pair is in
    ``shorted_by_design`` (default: ``SHORTED_BY_DESIGN`` for ``top``).
    """
    wd = workdir(workdir_)
    out = wd / f"{top}_{'pex' if parasitics else 'lvs'}.spice"
    out.unlink(missing_ok=True)
    spice = "ext2spice subcircuit top on\next2spice cthresh 0\n" if parasitics else "ext2spice lvs\n"
    script = _extract_script(Path(path), top, wd) + f"""extract all
{spice}ext2spice -o {_tcl_word(out)}
puts "{_MARK}_DONE"
quit -noprompt
"""
    res, text = _run_magic(script, wd, f"extract_{'pex' if parasitics else 'lvs'}", timeout)
    allowed = SHORTED_BY_DESIGN.get(top, set()) if shorted_by_design is None else set(shorted_by_design)
    shorted = shorted_ports(text).get(top, set()) - allowed
    if shorted:
        raise ToolError(TOOL, f"ports of {top} electrically shorted: "
                        + ", ".join(f"{a} and {b}" for a, b in sorted(shorted)), res.cmd, res.log, res.tail())
    out = _check_netlist(out, top, res)
    return _simulation_ready(out) if parasitics else out


def extract_rc(path: str | Path, top: str, workdir_: str | Path, *, tolerance: float = 10,
               timeout: float = 900) -> Path:
    """Full R+C extraction (``extresist``); returns ``<top>_rc.spice`` in ``workdir_``."""
    wd = workdir(workdir_)
    out = wd / f"{top}_rc.spice"
    out.unlink(missing_ok=True)
    script = _extract_script(Path(path), top, wd) + f"""extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance {tolerance:g}
extresist all
ext2spice lvs
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {_tcl_word(out)}
puts "{_MARK}_DONE"
quit -noprompt
"""
    res, _ = _run_magic(script, wd, "extract_rc", timeout)
    return _simulation_ready(_check_netlist(out, top, res))
