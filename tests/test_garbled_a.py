"""Every gate fails when its input is removed or garbled (docs/gates.md, the rows from "DRC,
every rule of the rules table" to "Solver width").

Each gate's input -- a tool's log or report, a waveform file, a netlist, a GDS, a Liberty or
LEF file, a stored solution -- is removed (no file, an empty text, a section left out) and,
separately, cut short or garbled (a line cut in half, a number turned to text, a line
dropped).  The gate's reader must then raise a clear error (naming the file, and the line
where there is one) or give a failing verdict: never a pass, never a zero count.  The
undamaged input is read too and passes (in the same test, or in a ``..._read_as_..._writes_it``
test of the same reader), so that the damage is what fails.

Tool output is written here in the form the tools print it (as seen in Magic 8.3, netgen and
ngspice 45 runs of small layouts and decks made while writing these tests; KLayout's report
as its own ``klayout.rdb`` module writes one, its log lines as ``verify.klayout_drc`` looks for
them); the tool itself is replaced by a stand-in that writes that output (``fake_tool``), so
that these tests run no tool.  The
exceptions run a tool for the one input only it reads: Magic on a truncated GDS (about two
seconds) and netgen on damaged netlists (a tenth of a second each).  CP-SAT runs once, stopped
before it decides."""
from __future__ import annotations

import pickle
import re
from pathlib import Path
from types import SimpleNamespace

import gdstk
import numpy as np
import pytest

from amrail import cdl
from amrail.cells import solved
from amrail.char import beside_hs as H
from amrail.char import check as CK
from amrail.char import clkdrive, skew
from amrail.char import domino as D
from amrail.char import domino_check as K
from amrail.char import domino_library as DL
from amrail.char import domino_sizing as S
from amrail.char import keeper as KP
from amrail.char import libparse as L
from amrail.char.netlists import HS_LIB_REL, HS_PREFIX, parse_subckt
from amrail.layers import gds as gds_layer
from amrail.place import check as place_check
from amrail.sim import functional, ngspice
from amrail.verify import abutment, chain, cuts, klayout_drc, layers, lvs, magic, magic_batch, rows
from amrail.verify.tools import RunResult, ToolError
from amrail.writer import stale_lines

ROOT = Path(__file__).resolve().parents[1]
TT, SS = "tt_025C_1v80", "ss_100C_1v60"
MAGIC_NOT_DONE = "did not run to completion"


# ------------------------------------------------------------------ helpers

def fake_tool(monkeypatch, module, log, files=None):
    """``module.run`` (the tool runner it calls) replaced by a stand-in that runs nothing: it
    writes ``log`` (a text, or a function of the command and its folder giving one) as the
    tool's log and ``files`` (name -> text, or a function of the folder giving that) into the
    tool's folder, and returns status 0."""
    def run(tool, cmd, logfile, *, cwd=None, stdin_text=None, timeout=None, check=True, cpu=None):
        cmd = [str(c) for c in cmd]
        logfile = Path(logfile)
        logfile.parent.mkdir(parents=True, exist_ok=True)
        logfile.write_text(log(cmd, cwd) if callable(log) else log)
        extra = files(Path(cwd)) if callable(files) else (files or {})
        for name, text in extra.items():
            (Path(cwd) / name).write_text(text)
        return RunResult(cmd, 0, logfile, 0.0)
    monkeypatch.setattr(module, "run", run)


def damaged(text: str, how: str, at: str) -> str:
    """``text`` with the first line holding ``at`` damaged: ``drop`` (the line left out),
    ``cut`` (the line cut in half, inside its value when it has ``= value``), ``text`` (its last number turned to text) or ``tail``
    (everything from that line on left out)."""
    lines = text.splitlines(keepends=True)
    k = next(i for i, ln in enumerate(lines) if at in ln)
    ln = lines[k]
    if how == "drop":
        lines[k] = ""
    elif how == "cut":
        value = re.search(r"=\s*([-+]?\d\S*)", ln)
        end = (value.start(1) + len(value.group(1)) // 2) if value else len(ln.rstrip()) // 2 + 1
        lines[k] = ln[:end] + "\n"
    elif how == "text":
        nums = list(re.finditer(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", ln))
        m = nums[-1]
        lines[k] = ln[:m.start()] + "abc" + ln[m.end():]
    elif how == "tail":
        lines = lines[:k]
    else:
        raise ValueError(how)
    assert "".join(lines) != text, (how, at)
    return "".join(lines)


def ngspice_log(values: dict[str, float]) -> str:
    """An ngspice log printing ``values`` as ngspice prints measures (``name = value``)."""
    head = ["", "Circuit: * amrail bench", "", "Doing analysis at TEMP = 25.000000 and TNOM = 25.000000",
            "", " Reference value :  0.00000e+00", "No. of Data Rows : 4026"]
    return "\n".join(head + [f"{k:<20}=  {v:.6e}" for k, v in values.items()]
                     + ["Note: Simulation executed from .control section ", ""])


_MEAS_CARD = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\S+)", re.M | re.I)


def fake_ngspice(monkeypatch, answer, damage=lambda text: text):
    """ngspice replaced: every measure of the deck it is given is answered ``answer(name,
    deck)`` (name lower-case, deck the deck's text; None: not printed, as a failed measure),
    and the log so written passes through ``damage`` before it is read.  The kit's model
    library is left out of the deck (nothing simulates it)."""
    def log(cmd, cwd):
        deck = (Path(cwd) / cmd[-1]).read_text()
        vals = {n.lower(): answer(n.lower(), deck) for n in _MEAS_CARD.findall(deck)}
        return damage(ngspice_log({k: v for k, v in vals.items() if v is not None}))
    fake_tool(monkeypatch, ngspice, log)
    monkeypatch.setattr(ngspice, "model_lines", lambda corner: "")


def deck_vdd(deck: str) -> float:
    return float(re.search(r"^VPWR\S*\s+vpwr\S*\s+0\s+(\S+)", deck, re.M | re.I).group(1))


def tiny_gds(path: Path, cells: dict[str, list[tuple[str, tuple]]]) -> Path:
    """A GDS of ``cells`` (name -> (layer name, (x0, y0, x1, y1) um) boxes)."""
    lib = gdstk.Library()
    for name, boxes in cells.items():
        c = lib.new_cell(name)
        for layer, (x0, y0, x1, y1) in boxes:
            ly, dt = gds_layer(layer)
            c.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ly, datatype=dt))
    lib.write_gds(str(path))
    return path


def truncated(src: Path, dst: Path) -> Path:
    dst.write_bytes(src.read_bytes()[: len(src.read_bytes()) // 2])
    return dst


GDS_DAMAGE = ["missing", "empty", "truncated"]


def damaged_gds(kind: str, good: Path, tmp_path: Path) -> Path:
    if kind == "missing":
        return tmp_path / "none.gds"
    if kind == "empty":
        (tmp_path / "empty.gds").write_bytes(b"")
        return tmp_path / "empty.gds"
    return truncated(good, tmp_path / "cut.gds")


# ------------------------------------------------------------------ Magic drc(full) (one cell)

MAGIC_GOOD = ("Magic 8.3 revision 0 - Compiled on ...\nLoading \"drc.tcl\" from command line.\n"
              "AMRAIL_RULE\t2\tLocal interconnect width < 0.17um (li.1)\n"
              "AMRAIL_RULE\t1\tCore local interconnect width < 0.14um (li.c1)\n"
              "AMRAIL_RULES_END\t2\nAMRAIL_DONE\n")
MAGIC_CLEAN = "Magic 8.3\nAMRAIL_RULES_END\t0\nAMRAIL_DONE\n"


def _magic_drc(monkeypatch, tmp_path, log):
    monkeypatch.setattr(magic, "_cmd", lambda: ["magic"])
    fake_tool(monkeypatch, magic, log)
    gds = tmp_path / "x.gds"
    gds.write_bytes(b"GDS")          # Magic is not run: the file only has to be there
    return magic.drc(gds, "TOP", tmp_path / "drc")


def test_magic_drc_log_read_as_magic_writes_it(monkeypatch, tmp_path):
    r = _magic_drc(monkeypatch, tmp_path, MAGIC_GOOD)
    assert (r.count, r.by_rule) == (3, {"li.1": 2, "li.c1": 1})
    assert _magic_drc(monkeypatch, tmp_path, MAGIC_CLEAN).count == 0


MAGIC_REMOVED = {
    "empty-log": ("", MAGIC_NOT_DONE),
    "rule-section-left-out": ("Magic 8.3\nAMRAIL_DONE\n", "no end line"),
    "rule-lines-left-out": ("Magic 8.3\nAMRAIL_RULES_END\t2\nAMRAIL_DONE\n", "end line counts 2"),
}


@pytest.mark.parametrize("case", MAGIC_REMOVED)
def test_magic_drc_log_removed_fails(monkeypatch, tmp_path, case):
    log, says = MAGIC_REMOVED[case]
    with pytest.raises(ToolError, match=says):
        _magic_drc(monkeypatch, tmp_path, log)


def test_magic_drc_gds_removed_fails(tmp_path):
    with pytest.raises(ToolError, match="GDS file not found"):
        magic.drc(tmp_path / "none.gds", "TOP", tmp_path / "drc")


MAGIC_GARBLED = {
    "count-turned-to-text": (lambda t: t.replace("AMRAIL_RULE\t2\t", "AMRAIL_RULE\tabc\t"),
                             r"drc\.log:3: DRC count 'abc'"),
    "rule-line-cut-after-its-count": (lambda t: t.replace("\tLocal interconnect width < 0.17um (li.1)", ""),
                                      r"drc\.log:3: cannot read"),
    "rule-line-dropped": (lambda t: damaged(t, "drop", "(li.c1)"), "1 rule line.*counts 2"),
    "end-line-cut-after-its-tab": (lambda t: t.replace("AMRAIL_RULES_END\t2", "AMRAIL_RULES_END\t"),
                                   r"drc\.log:5: DRC count ''"),
    "end-line-cut-in-half": (lambda t: damaged(t, "cut", "AMRAIL_RULES_END"), "no end line"),
    "log-cut-before-its-end": (lambda t: damaged(t, "tail", "(li.c1)"), MAGIC_NOT_DONE),
}


@pytest.mark.parametrize("case", MAGIC_GARBLED)
def test_magic_drc_log_garbled_fails(monkeypatch, tmp_path, case):
    damage, says = MAGIC_GARBLED[case]
    with pytest.raises(ToolError, match=says):
        _magic_drc(monkeypatch, tmp_path, damage(MAGIC_GOOD))


@pytest.mark.needs("magic", "$PDK_ROOT")
def test_magic_drc_truncated_gds_fails(tmp_path):
    """Magic itself on a GDS cut in half (the only reader of a DRC's layout): a ToolError
    saying the layout did not load, never a count.  (The whole file is not run through Magic
    here, to save its start-up: the error names the load as the cause.)"""
    good = tiny_gds(tmp_path / "good.gds", {"TOP": [("li1", (0, 0, 1, 1))]})
    with pytest.raises(ToolError, match="did not load cleanly|not in the GDS"):
        magic.drc(truncated(good, tmp_path / "cut.gds"), "TOP", tmp_path / "cut")


# ------------------------------------------------------------------ Magic batch (many cells)

BATCH_GOOD = ("Magic 8.3\n"
              "AMRAIL_RULES_END\tA\t0\nAMRAIL_CELL A\n"
              "AMRAIL_RULE\tB\t4\tLocal interconnect spacing < 0.17um (li.3)\n"
              "AMRAIL_RULES_END\tB\t1\nAMRAIL_CELL B\nAMRAIL_DONE\n")


def _batch(monkeypatch, tmp_path, log):
    monkeypatch.setattr(magic_batch, "_cmd", lambda: ["magic"])
    fake_tool(monkeypatch, magic_batch, log)
    (tmp_path / "mag").mkdir(exist_ok=True)          # a .mag folder: no GDS to read first
    return magic_batch.run_batch(tmp_path / "mag", ["A", "B"], tmp_path / "out", extract=False)


def test_magic_batch_log_read_as_magic_writes_it(monkeypatch, tmp_path):
    r = _batch(monkeypatch, tmp_path, BATCH_GOOD)
    assert (r["A"].drc_count, r["B"].drc_by_rule) == (0, {"li.3": 4})


BATCH_REMOVED = {
    "empty-log": ("", "batch did not complete"),
    "one-cells-section-left-out": (BATCH_GOOD.replace("AMRAIL_RULES_END\tA\t0\n", ""), "of A has no end line"),
    "rule-lines-left-out": (BATCH_GOOD.replace("AMRAIL_RULE\tB\t4\tLocal interconnect spacing < 0.17um (li.3)\n", ""),
                            "of B has 0 rule line"),
}


@pytest.mark.parametrize("case", BATCH_REMOVED)
def test_magic_batch_log_removed_fails(monkeypatch, tmp_path, case):
    log, says = BATCH_REMOVED[case]
    with pytest.raises(ToolError, match=says):
        _batch(monkeypatch, tmp_path, log)


BATCH_GARBLED = {
    "count-turned-to-text": (lambda t: t.replace("AMRAIL_RULE\tB\t4", "AMRAIL_RULE\tB\tabc"),
                             r"batch\.log:4: DRC count 'abc'"),
    "rule-line-cut-after-its-count": (lambda t: t.replace("\tLocal interconnect spacing < 0.17um (li.3)", ""),
                                      r"batch\.log:4: cannot read"),
    "cell-name-garbled": (lambda t: t.replace("AMRAIL_RULE\tB", "AMRAIL_RULE\tX"),
                          r"batch\.log:4: DRC line of cell 'X'"),
    "log-cut-before-its-end": (lambda t: damaged(t, "tail", "AMRAIL_RULES_END\tB"), "batch did not complete"),
}


@pytest.mark.parametrize("case", BATCH_GARBLED)
def test_magic_batch_log_garbled_fails(monkeypatch, tmp_path, case):
    damage, says = BATCH_GARBLED[case]
    with pytest.raises(ToolError, match=says):
        _batch(monkeypatch, tmp_path, damage(BATCH_GOOD))


@pytest.mark.parametrize("kind", GDS_DAMAGE)
def test_magic_batch_gds_removed_or_truncated_fails(tmp_path, kind):
    """A GDS source is read here before Magic runs (its pin shapes): missing, empty or cut in
    half, it fails naming the file."""
    good = tiny_gds(tmp_path / "good.gds", {"A": [("li1", (0, 0, 1, 1))]})
    gds = damaged_gds(kind, good, tmp_path)
    with pytest.raises((ToolError, FileNotFoundError, RuntimeError), match=re.escape(gds.name)):
        magic_batch.run_batch(gds, ["A"], tmp_path / "out")


# ------------------------------------------------------------------ KLayout deck (report and log)

KLAYOUT_LOG = ("\"input\" in: sky130A_mr.drc:1\nFEOL section\nBEOL section\nOFFGRID-ANGLES section\n"
               "Writing report database: TOP.lyrdb ..\nTotal elapsed: 1.2s\n")


def lyrdb(items: int = 1, top: str = "TOP") -> str:
    """A report as KLayout writes it: ``items`` li.1 markers in cell ``top``."""
    import klayout.db as kdb
    import klayout.rdb as rdb
    import tempfile

    db = rdb.ReportDatabase("DRC")
    db.top_cell_name = top
    cell = db.create_cell(top)
    cat = db.create_category("li.1")
    cat.description = "li.1 : min. li1 width : 0.17um"
    for k in range(items):
        it = db.create_item(cell.rdb_id(), cat.rdb_id())
        it.add_value(kdb.DBox(k, 0, k + 0.1, 1))
    with tempfile.TemporaryDirectory() as d:
        db.save(str(Path(d) / "r.lyrdb"))
        return (Path(d) / "r.lyrdb").read_text()


def _klayout(monkeypatch, tmp_path, report: str | None, log: str = KLAYOUT_LOG):
    monkeypatch.setattr(klayout_drc, "kit_file", lambda *parts: Path("sky130A_mr.drc"))
    fake_tool(monkeypatch, klayout_drc, log, {} if report is None else {"TOP.lyrdb": report})
    gds = tmp_path / "x.gds"
    gds.write_bytes(b"GDS")
    return klayout_drc.drc(gds, "TOP", tmp_path / "kl")


def test_klayout_report_read_as_klayout_writes_it(monkeypatch, tmp_path):
    assert _klayout(monkeypatch, tmp_path, lyrdb(2)).by_rule == {"li.1": 2}
    assert _klayout(monkeypatch, tmp_path, lyrdb(0)).count == 0


KLAYOUT_REMOVED = {
    "no-report": (None, KLAYOUT_LOG, "no report written"),
    "empty-report": ("", KLAYOUT_LOG, "no <items> section"),
    "items-section-left-out": (re.sub(r"<items>.*</items>", "", lyrdb(2), flags=re.S), KLAYOUT_LOG,
                               "no <items> section"),
    "top-cell-left-out": (re.sub(r"<top-cell>.*?</top-cell>", "", lyrdb(0)), KLAYOUT_LOG, "none named"),
    "empty-log": (lyrdb(0), "", "did not run"),
    "log-section-left-out": (lyrdb(0), KLAYOUT_LOG.replace("BEOL section\n", ""), "beol did not run"),
}


@pytest.mark.parametrize("case", KLAYOUT_REMOVED)
def test_klayout_report_removed_fails(monkeypatch, tmp_path, case):
    report, log, says = KLAYOUT_REMOVED[case]
    with pytest.raises(ToolError, match=says):
        _klayout(monkeypatch, tmp_path, report, log)


def test_klayout_gds_removed_fails(tmp_path):
    with pytest.raises(ToolError, match="GDS file not found"):
        klayout_drc.drc(tmp_path / "none.gds", "TOP", tmp_path / "kl")


KLAYOUT_GARBLED = {
    "report-cut-in-half": (lambda r: r[: len(r) // 2], KLAYOUT_LOG, r"does not load: .*line"),
    "marker-value-cut": (lambda r: r.replace("box: (1,0;1.1,1)", "box: (1,0;1"), KLAYOUT_LOG, r"does not load: .*line"),
    "category-garbled": (lambda r: r.replace("<category>'li.1'</category>", "<category>'li.x'</category>", 1),
                         KLAYOUT_LOG, r"does not load: .*line"),
    "top-cell-garbled": (lambda r: r.replace("<top-cell>TOP</top-cell>", "<top-cell>TUP</top-cell>"), KLAYOUT_LOG,
                         "is for cell 'TUP'"),
    "log-error-line": (lambda r: r, KLAYOUT_LOG + "ERROR: In /deck.drc:12: syntax error\n", "the deck reported"),
}


@pytest.mark.parametrize("case", KLAYOUT_GARBLED)
def test_klayout_report_garbled_fails(monkeypatch, tmp_path, case):
    damage, log, says = KLAYOUT_GARBLED[case]
    with pytest.raises(ToolError, match=says):
        _klayout(monkeypatch, tmp_path, damage(lyrdb(2)), log)


# ------------------------------------------------------------------ cuts (verify.cuts)

CUT_CELLS = {"C": [("licon1", (0, 0, 0.17, 0.17)), ("li1", (-0.1, -0.1, 0.3, 0.3))]}


@pytest.mark.parametrize("kind", GDS_DAMAGE + ["cell-left-out"])
def test_cuts_gds_removed_or_truncated_fails(tmp_path, kind):
    good = tiny_gds(tmp_path / "good.gds", CUT_CELLS)
    assert cuts.cut_problems(good, ["C"]) == {}
    if kind == "cell-left-out":
        gds = tiny_gds(tmp_path / "other.gds", {"D": CUT_CELLS["C"]})
    else:
        gds = damaged_gds(kind, good, tmp_path)
    with pytest.raises(ValueError, match=re.escape(gds.name)):
        cuts.cut_problems(gds, ["C"])


# ------------------------------------------------------------------ unknown layers (verify.layers)

@pytest.mark.parametrize("kind", GDS_DAMAGE + ["no-shape"])
def test_unknown_layers_gds_removed_or_truncated_fails(tmp_path, kind):
    good = tiny_gds(tmp_path / "good.gds", CUT_CELLS)
    assert layers.used_layers(good) == {gds_layer("licon1"), gds_layer("li1")}
    gds = tiny_gds(tmp_path / "blank.gds", {"C": []}) if kind == "no-shape" else damaged_gds(kind, good, tmp_path)
    with pytest.raises(ToolError, match=re.escape(gds.name)):
        layers.unknown_layers(gds)


@pytest.mark.needs("$PDK_ROOT")
@pytest.mark.parametrize("kind", ["empty", "no-layer-source", "cut-in-half"])
def test_unknown_layers_lyp_removed_or_garbled_fails(monkeypatch, tmp_path, kind):
    """The kit's sky130A.lyp, the list of known layers: empty or without a layer source it
    fails naming the file; cut in half it knows fewer layers, and a GDS on a layer of the lost
    half has an unknown layer (never one fewer)."""
    from amrail.verify.tools import kit_file
    real = kit_file("klayout", "tech", "sky130A.lyp").read_text()
    pairs = [tuple(map(int, m)) for m in re.findall(r"<source>\s*(?:[^<>]*?\s)?(\d+)/(\d+)", real)]
    lyp = tmp_path / f"{kind}.lyp"
    lyp.write_text({"empty": "", "no-layer-source": re.sub(r"<source>.*?</source>", "", real),
                    "cut-in-half": real[: len(real) // 2]}[kind])
    monkeypatch.setattr(layers, "kit_file", lambda *parts: lyp)
    last = pairs[-1]
    gds = tmp_path / "late.gds"
    lib = gdstk.Library()
    lib.new_cell("C").add(gdstk.rectangle((0, 0), (1, 1), layer=last[0], datatype=last[1]))
    lib.write_gds(str(gds))
    if kind == "cut-in-half":
        assert last in layers.unknown_layers(gds)
    else:
        with pytest.raises(ToolError, match=re.escape(lyp.name)):
            layers.unknown_layers(gds)


# ------------------------------------------------------------------ hs neighbours (abutment)

@pytest.mark.parametrize("kind", GDS_DAMAGE + ["no-shape"])
def test_abutment_hs_gds_removed_or_truncated_fails(tmp_path, kind):
    """The hs GDS the abutment arrays and the implant heights are read from: missing, empty,
    cut in half or without a shape it fails naming the file (never zero neighbours)."""
    good = tiny_gds(tmp_path / "good.gds", {HS_PREFIX + "inv_1": [("li1", (0, 0, 1, 1))]})
    assert abutment.hs_with_layout(rows.load_hs(good)) == [HS_PREFIX + "inv_1"]
    gds = (tiny_gds(tmp_path / "blank.gds", {HS_PREFIX + "inv_1": []}) if kind == "no-shape"
           else damaged_gds(kind, good, tmp_path))
    with pytest.raises(ToolError, match=re.escape(gds.name)):
        rows.load_hs(gds)


def test_abutment_no_hs_cell_with_a_layout_fails():
    with pytest.raises(ValueError, match="no sky130_fd_sc_hs__"):
        abutment.hs_with_layout({"other": gdstk.Cell("other")})


# ------------------------------------------------------------------ netgen LVS

NETLIST = """.subckt sub A Y VGND VPWR
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
.subckt top A Y VGND VPWR
X1 A M VGND VPWR sub
X2 M Y VGND VPWR sub
.ends
"""
NETGEN_REPORT = """Subcircuit summary:
Circuit 1: sub                             |Circuit 2: sub
Number of devices: 2                       |Number of devices: 2
Netlists match uniquely.

Subcircuit summary:
Circuit 1: top                             |Circuit 2: top
Netlists match uniquely.
Cell pin lists are equivalent.
Device classes top and top are equivalent.

Final result: Circuits match uniquely.
.
"""


def _lvs_fake(monkeypatch, tmp_path, report):
    monkeypatch.setattr(lvs, "kit_file", lambda *parts: Path("sky130A_setup.tcl"))
    fake_tool(monkeypatch, lvs, "netgen 1.5\n", {} if report is None else {"top_lvs.out": report})
    (tmp_path / "lay.spice").write_text(NETLIST)
    return lvs.lvs(tmp_path / "lay.spice", "top", tmp_path / "lay.spice", "top", tmp_path / "lvs")


def test_lvs_report_read_as_netgen_writes_it(monkeypatch, tmp_path):
    assert _lvs_fake(monkeypatch, tmp_path, NETGEN_REPORT).ok


@pytest.mark.parametrize("case", ["no-report", "empty-report", "final-result-left-out"])
def test_lvs_report_removed_fails(monkeypatch, tmp_path, case):
    report = {"no-report": None, "empty-report": "",
              "final-result-left-out": NETGEN_REPORT.replace("Final result: Circuits match uniquely.\n", "")}[case]
    with pytest.raises(ToolError, match="no report written|no 'Final result'"):
        _lvs_fake(monkeypatch, tmp_path, report)


LVS_GARBLED = {
    "final-line-cut-in-half": lambda r: damaged(r, "cut", "Final result"),
    "report-cut-in-half": lambda r: r[: len(r) // 2],
    "property-errors-line": lambda r: r.replace("Netlists match uniquely.\n",
                                                "Netlists match uniquely with property errors.\n", 1),
}


@pytest.mark.parametrize("case", LVS_GARBLED)
def test_lvs_report_garbled_fails(monkeypatch, tmp_path, case):
    try:
        r = _lvs_fake(monkeypatch, tmp_path, LVS_GARBLED[case](NETGEN_REPORT))
    except ToolError as e:
        assert "Final result" in str(e)
        return
    assert not r.ok, r.summary


@pytest.mark.needs("netgen", "$PDK_ROOT")
@pytest.mark.parametrize("case", ["file-missing", "empty", "cut-in-half", "subckt-line-left-out"])
def test_lvs_netlist_removed_fails(tmp_path, case):
    """netgen itself on a layout netlist that is missing, empty, cut in half or without its
    top cell's .subckt line: a ToolError, never a match."""
    sch = tmp_path / "sch.spice"
    sch.write_text(NETLIST)
    assert lvs.lvs(sch, "top", sch, "top", tmp_path / "good").ok
    lay = tmp_path / "lay.spice"
    if case != "file-missing":
        lay.write_text({"empty": "", "cut-in-half": NETLIST[: len(NETLIST) // 2],
                        "subckt-line-left-out": NETLIST.replace(".subckt top A Y VGND VPWR\n", "")}[case])
    with pytest.raises(ToolError):
        lvs.lvs(lay, "top", sch, "top", tmp_path / "lvs")


@pytest.mark.needs("netgen", "$PDK_ROOT")
@pytest.mark.parametrize("case", ["device-line-dropped", "width-turned-to-text", "width-off-by-2pct",
                                  "port-order-garbled"])
def test_lvs_netlist_garbled_fails(tmp_path, case):
    """netgen on a layout netlist with a device line dropped (topology), a W turned to text or
    2 % off (properties, tolerance 1 %), two ports swapped on the top cell's line: not ok."""
    sch = tmp_path / "sch.spice"
    sch.write_text(NETLIST)
    lay = tmp_path / "lay.spice"
    lay.write_text({
        "device-line-dropped": NETLIST.replace("X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15\n", ""),
        "width-turned-to-text": NETLIST.replace("w=0.65", "w=abc"),
        "width-off-by-2pct": NETLIST.replace("w=1.0 ", "w=1.02 "),
        "port-order-garbled": NETLIST.replace(".subckt top A Y VGND VPWR", ".subckt top Y A VGND VPWR"),
    }[case])
    r = lvs.lvs(lay, "top", sch, "top", tmp_path / "lvs")
    assert not r.ok, r.summary


TAP_EXT = """timestamp 0
version 8.3
tech sky130A
style ngspice()
port "VPWR" 4 0 0 0 0 met1 0
port "VPB" 3 0 0 0 0 nwell 0
port "VGND" 1 0 0 0 0 met1 0
port "VNB" 2 0 0 0 0 pwell 0
equiv "VPWR" "VPB"
equiv "VGND" "VNB"
"""


@pytest.mark.parametrize("case", ["ext-missing", "ext-empty", "equiv-line-cut", "equiv-line-dropped"])
def test_stated_connectivity_ext_removed_or_garbled_fails(tmp_path, case):
    """The tap's stated test (instead of LVS) reads Magic's .ext: missing it raises, empty or
    with a line cut or dropped the tap fails."""
    spice = tmp_path / "tap.spice"
    spice.write_text(".subckt amrail__tap VPWR VGND VPB VNB\n.ends\n")
    ext = tmp_path / "tap.ext"
    ext.write_text(TAP_EXT)
    sch = tmp_path / "tap.cdl"
    sch.write_text(".SUBCKT tap VGND VNB VPB VPWR\n.ENDS\n")
    assert chain.stated_test("tap", ext, spice, sch) == (True, [])
    if case == "ext-missing":
        with pytest.raises(FileNotFoundError):
            chain.stated_test("tap", tmp_path / "none.ext", spice, sch)
        return
    ext.write_text({"ext-empty": "", "equiv-line-cut": damaged(TAP_EXT, "cut", 'equiv "VPWR"'),
                    "equiv-line-dropped": damaged(TAP_EXT, "drop", 'equiv "VGND"')}[case])
    ok, notes = chain.stated_test("tap", ext, spice, sch)
    assert not ok and notes


# ------------------------------------------------------------------ ngspice logs (sim.ngspice)

@pytest.mark.parametrize("case", ["value-cut-in-exponent", "digit-garbled", "sign-alone",
                                  "space-in-the-value"])
def test_ngspice_log_garbled_value_names_file_and_line(case):
    line = {"value-cut-in-exponent": "s0_y                =  1.79e",
            "digit-garbled": "s0_y                =  1.7x9870e+00",
            "sign-alone": "s0_y                =  -",
            "space-in-the-value": "s0_y                =  1.8 00000e+00"}[case]
    good = ngspice_log({"s0_y": 1.8, "s1_y": 0.0})
    assert ngspice.read_measures(good, "x.log") == {"s0_y": 1.8, "s1_y": 0.0}
    # ngspice's memory figures, printed with their units, are not measures
    assert ngspice.read_measures(good + "Stack = 0 bytes.\n", "x.log") == {"s0_y": 1.8, "s1_y": 0.0}
    with pytest.raises(ToolError, match=r"x\.log:8: cannot read the value of s0_y"):
        ngspice.read_measures(good.replace("s0_y                =  1.800000e+00", line), "x.log")


# ------------------------------------------------------------------ functional levels, ties

INV = SimpleNamespace(name="garb_inv", kind="logic", inputs=("A",), outputs=("Y",), function={"Y": "!A"})
TIE = SimpleNamespace(name="garb_tie", kind="tie", inputs=(), outputs=("HI",), function={"HI": "1"})


def _functional(monkeypatch, tmp_path, c, answer, damage=lambda t: t):
    fake_ngspice(monkeypatch, answer, damage)
    net = tmp_path / f"{c.name}.spice"
    net.write_text(f".subckt amrail__{c.name} {' '.join(c.inputs + c.outputs)} VGND VNB VPB VPWR\n.ends\n")
    return functional.check(c, TT, net, tmp_path / "sim")


def _inv_answer(name, deck):
    v = deck_vdd(deck)
    m = re.fullmatch(r"s(\d+)_y", name)
    return (v if int(m.group(1)) % 2 == 0 else 0.0) if m else 20e-12


def _tie_answer(name, deck):
    return deck_vdd(deck) - 0.001


FUNCTIONAL_DAMAGE = {
    "empty-log": lambda t: "",
    "level-line-dropped": lambda t: damaged(t, "drop", "s1_y"),
    "level-turned-to-text": lambda t: damaged(t, "text", "s1_y"),
}


def test_functional_log_read_as_ngspice_writes_it(monkeypatch, tmp_path):
    r = _functional(monkeypatch, tmp_path, INV, _inv_answer)
    assert r.ok and len(r.vectors) == 3, r.summary()


@pytest.mark.parametrize("case", FUNCTIONAL_DAMAGE)
def test_functional_levels_removed_or_garbled_fail(monkeypatch, tmp_path, case):
    r = _functional(monkeypatch, tmp_path, INV, _inv_answer, FUNCTIONAL_DAMAGE[case])
    assert not r.ok and r.mismatches, r.summary()


def test_functional_level_cut_in_half_names_the_log(monkeypatch, tmp_path):
    with pytest.raises(ToolError, match=r"garb_inv_tt_025C_1v80\.log:\d+: cannot read the value of s1_y"):
        _functional(monkeypatch, tmp_path, INV, _inv_answer, lambda t: damaged(t, "cut", "s1_y"))


@pytest.mark.parametrize("case", ["empty-log", "loaded-level-dropped", "unloaded-level-turned-to-text",
                                  "unloaded-level-cut"])
def test_tie_levels_removed_or_garbled_fail(monkeypatch, tmp_path, case):
    assert _functional(monkeypatch, tmp_path, TIE, _tie_answer).ok
    damage = {"empty-log": lambda t: "", "loaded-level-dropped": lambda t: damaged(t, "drop", "lvl_i"),
              "unloaded-level-turned-to-text": lambda t: damaged(t, "text", "lvl_u"),
              "unloaded-level-cut": lambda t: damaged(t, "cut", "lvl_u")}[case]
    try:
        r = _functional(monkeypatch, tmp_path, TIE, _tie_answer, damage)
    except ToolError as e:
        assert case == "unloaded-level-cut" and "lvl_u" in str(e)
        return
    assert not r.ok and r.mismatches, r.summary()


# ------------------------------------------------------------------ the domino bench

AND2 = "and2_d1"


@pytest.fixture
def and2(tmp_path):
    """(subcircuit, logic) of the library's and2_d1 from its hand CDL (no extraction)."""
    return D.prepare(ROOT / "cells" / f"{AND2}.cdl", f"amrail__{AND2}", tmp_path), DL.logic_of(AND2)


def domino_answer(cell):
    """Each measure of the domino bench as a working cell gives it: outputs low in precharge
    and at the model's level in evaluate, 50 ps delays, no noise flip."""
    cycles = D.codes(cell) + D.codes(cell)[:1]

    def answer(name, deck):
        v = deck_vdd(deck)
        m = re.fullmatch(r"(sp|se|te|tp|q|z|nm)(\d+)(?:_(.+))?", name)
        if not m:
            return None
        kind, k, o = m.group(1), int(m.group(2)), m.group(3)
        return {"sp": 0.0, "se": D.model(cell, cycles[k], 1).get(o, 0) * v if kind == "se" else 0.0,
                "te": 50e-12, "tp": 60e-12, "q": -1e-14, "z": 0.0, "nm": None}[kind]
    return answer


DOMINO_DAMAGE = {
    "empty-log": lambda t: "",
    "evaluate-level-dropped": lambda t: damaged(t, "drop", "se1_"),
    "evaluate-level-turned-to-text": lambda t: damaged(t, "text", "se1_"),
    "t_eval-dropped": lambda t: damaged(t, "drop", "te0_"),
    "log-cut-short": lambda t: damaged(t, "tail", "se2_"),
}


def _domino(monkeypatch, tmp_path, and2, damage=lambda t: t, corner=TT):
    sub, cell = and2
    fake_ngspice(monkeypatch, domino_answer(cell), damage)
    return D.run(sub, cell, corner, tmp_path / "bench")


def test_domino_log_read_as_ngspice_writes_it(monkeypatch, tmp_path, and2):
    r = _domino(monkeypatch, tmp_path, and2)
    assert r.functional and D.noise_margin_ok(r.noise_margin), r.summary()
    assert DL.CellRun(AND2, and2[0], bench={TT: r}).function_problems() == []


@pytest.mark.parametrize("case", DOMINO_DAMAGE)
def test_domino_function_removed_or_garbled_fails(monkeypatch, tmp_path, and2, case):
    """The first bench (char.domino) and the library's verdict on it (CellRun.function_problems)."""
    r = _domino(monkeypatch, tmp_path, and2, DOMINO_DAMAGE[case])
    assert not r.functional and r.failures(), r.summary()
    assert DL.CellRun(AND2, and2[0], bench={TT: r}).function_problems()


def test_domino_level_cut_in_half_names_the_log(monkeypatch, tmp_path, and2):
    with pytest.raises(ToolError, match=r"\.log:\d+: cannot read the value of se1_"):
        _domino(monkeypatch, tmp_path, and2, lambda t: damaged(t, "cut", "se1_"))


def test_domino_library_without_a_bench_result_fails(and2):
    assert DL.CellRun(AND2, and2[0]).function_problems() == [f"{AND2}: no bench result"]


@pytest.mark.parametrize("case", ["empty-log", "noise-start-dropped", "noise-start-turned-to-text"])
def test_domino_keeper_noise_margin_removed_or_garbled_fails(monkeypatch, tmp_path, and2, case):
    damage = {"empty-log": lambda t: "", "noise-start-dropped": lambda t: damaged(t, "drop", "z0_"),
              "noise-start-turned-to-text": lambda t: damaged(t, "text", "z0_")}[case]
    r = _domino(monkeypatch, tmp_path, and2, damage)
    assert not D.noise_margin_ok(r.noise_margin), r.summary()


@pytest.mark.parametrize("case", ["empty-log", "evaluate-level-turned-to-text"])
def test_engine_domino_function_removed_or_garbled_fails(monkeypatch, tmp_path, case):
    """The engine's domino cells go through verify.engine_cells.simulate (both corners)."""
    from amrail.verify import engine_cells
    cell = DL.logic_of(AND2)
    cdl_path = ROOT / "cells" / f"{AND2}.cdl"
    fake_ngspice(monkeypatch, domino_answer(cell))
    good = engine_cells.simulate(AND2, f"amrail__{AND2}", cdl_path, cdl_path, cell, tmp_path / "good")
    assert all(ok for ok, _ in good.values()), good
    fake_ngspice(monkeypatch, domino_answer(cell), DOMINO_DAMAGE[case])
    bad = engine_cells.simulate(AND2, f"amrail__{AND2}", cdl_path, cdl_path, cell, tmp_path / "bad")
    assert not any(ok for ok, _ in bad.values()), bad


def test_domino_sizing_figures_removed_or_garbled_fail(monkeypatch, tmp_path, and2):
    """The sizing rule's figures (domino_sizing.checks): none at all, a corner's noise margin
    or verdict left out, and the figures of a bench whose log is empty, each fail."""
    good = S.figures_of(_domino(monkeypatch, tmp_path, and2), {}, 0.0)
    assert S.checks({TT: good}) == []
    assert S.checks({}) == ["no figures at any corner"]
    assert S.checks({TT: {k: v for k, v in good.items() if k != "nm"}})
    assert S.checks({TT: {k: v for k, v in good.items() if k != "functional"}})
    empty = S.figures_of(_domino(monkeypatch, tmp_path / "e", and2, lambda t: ""), {}, 0.0)
    assert len(S.checks({TT: empty})) == 2


# ------------------------------------------------------------------ the second bench, clk capacitance

def _wave(path: Path, v: float = 1.8, c: float = 2e-15) -> Path:
    """A wrdata file as ngspice writes it: the clk source's current drawing ``c * v`` over the
    second cycle's rise and giving it back over its fall."""
    t = np.linspace(0, 5e-9, 501)
    rise, fall = K._edges(K.CAP_CYCLES - 1)
    i = np.where((t >= rise) & (t < rise + 0.1e-9), -c * v / 0.1e-9, 0.0)
    i += np.where((t >= fall) & (t < fall + 0.1e-9), c * v / 0.1e-9, 0.0)
    rows_ = [" time            i(vq0)          "] + [f" {a:.8e}  {b:.8e} " for a, b in zip(t, i)]
    path.write_text("\n".join(rows_) + "\n")
    return path


WAVE_DAMAGE = {
    "file-missing": None,
    "empty-file": lambda t: "",
    "header-only": lambda t: t.splitlines()[0] + "\n",
    "header-dropped": lambda t: "\n".join(t.splitlines()[1:]),
    "row-cut-in-half": lambda t: "\n".join(t.splitlines()[:200] + [t.splitlines()[200][:20]]),
    "value-turned-to-text": lambda t: t.replace(t.splitlines()[100].split()[1], "abc", 1),
}


@pytest.mark.parametrize("case", WAVE_DAMAGE)
def test_second_bench_waveform_removed_or_garbled_fails(tmp_path, case):
    good = _wave(tmp_path / "good.dat")
    w = K.read_wrdata(good)
    c = K.clk_cap(TT, w, {}, 0)[0].value
    assert K.cap_compare(K.clk_cap(TT, w, {f"cac0_{k}": c for k in range(K.AC_LEVELS)}, 0)[0]) == []
    bad = tmp_path / "bad.dat"
    if WAVE_DAMAGE[case] is not None:
        bad.write_text(WAVE_DAMAGE[case](good.read_text()))
    with pytest.raises(ToolError, match=r"bad\.dat"):
        K.read_wrdata(bad)


def test_second_bench_waveform_not_written_fails(monkeypatch, tmp_path, and2):
    """ngspice leaving no waveform file: the second bench raises, naming it."""
    fake_ngspice(monkeypatch, lambda name, deck: None)
    with pytest.raises(ToolError, match=r"waveform file not found: .*_delay\.dat"):
        K.run(*and2, TT, tmp_path / "second")


def test_second_bench_delays_removed_fail(monkeypatch, tmp_path, and2):
    """Two benches' delays compared (domino_check.compare): a side with no delay is a
    disagreement, the first bench's too, never an agreement over nothing."""
    first = K.timing_of(_domino(monkeypatch, tmp_path, and2))
    assert K.compare(first, first) == []
    none = K.Timing(first.cell, TT)
    assert K.compare(first, none) and K.compare(none, first) and K.compare(none, none)
    dropped = K.Timing(first.cell, TT, dict(list(first.t_eval.items())[1:]), dict(first.t_precharge))
    assert K.compare(first, dropped)


@pytest.mark.parametrize("case", ["none-printed", "one-level-dropped", "one-level-turned-to-text", "level-cut"])
def test_clk_capacitance_removed_or_garbled_fails(tmp_path, case):
    w = K.read_wrdata(_wave(tmp_path / "w.dat"))
    c = K.clk_cap(TT, w, {}, 0)[0].value
    log = ngspice_log({f"cac0_{k}": c for k in range(K.AC_LEVELS)})
    damage = {"none-printed": lambda t: "", "one-level-dropped": lambda t: damaged(t, "drop", "cac0_4"),
              "one-level-turned-to-text": lambda t: damaged(t, "text", "cac0_4"),
              "level-cut": lambda t: damaged(t, "cut", "cac0_4")}[case]
    good, problems = K.clk_cap(TT, w, ngspice.read_measures(log, "cap.log"), 0)
    assert not problems and K.cap_compare(good) == []
    try:
        printed = ngspice.read_measures(damage(log), "cap.log")
    except ToolError as e:
        assert case == "level-cut" and "cap.log" in str(e)
        return
    cap, problems = K.clk_cap(TT, w, printed, 0)
    assert problems and (case != "none-printed" or K.cap_compare(cap)), problems


# ------------------------------------------------------------------ hs cells beside the domino cells

@pytest.fixture(scope="module")
def hs_and2_lib():
    """The hs Liberty's and2_1 cell text (cut from the platform's tt Liberty)."""
    from amrail.char.netlists import hs_lib
    return L.cut_cell(hs_lib(TT).read_text(), HS_PREFIX + "and2_1")


def _hs_lib(monkeypatch, tmp_path, text: str | None):
    """$FLOW_HOME pointed at a folder whose tt hs Liberty is ``text`` (None: no file)."""
    folder = tmp_path.joinpath("flow", *HS_LIB_REL)
    folder.mkdir(parents=True)
    if text is not None:
        (folder / f"{HS_PREFIX}{TT}.lib").write_text(text)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    return folder / f"{HS_PREFIX}{TT}.lib"


@pytest.mark.needs("$FLOW_HOME")
@pytest.mark.parametrize("case", ["liberty-missing", "cell-left-out", "cell-cut-in-half", "value-turned-to-text",
                                  "cell_rise-left-out"])
def test_hs_liberty_removed_or_garbled_fails(monkeypatch, tmp_path, hs_and2_lib, case):
    head = "library (sky130_fd_sc_hs__tt_025C_1v80) {\n  time_unit : \"1ns\" ;\n"
    good = head + hs_and2_lib + "\n}\n"
    path = _hs_lib(monkeypatch, tmp_path / "good", good)
    lib = H.liberty_delays("and2_1", TT)
    fig = H.HsFigures("and2_1", TT, 1.8, delays=dict(lib))
    assert H.lib_compare(fig, lib) == []
    if case == "liberty-missing":
        _hs_lib(monkeypatch, tmp_path / "bad", None)
        assert H.lib_compare(fig, H.liberty_delays("and2_1", TT)) != []
        return
    text = {"cell-left-out": head + "}\n",
            "cell-cut-in-half": head + hs_and2_lib[: len(hs_and2_lib) // 2],
            "value-turned-to-text": re.sub(r'(cell_rise[^{]*\{[^}]*?values\s*\(\s*"\s*)[\d.]+', r"\1abc", good, count=1),
            "cell_rise-left-out": re.sub(r"cell_rise\s*\(", "cell_rize (", good)}[case]
    path = _hs_lib(monkeypatch, tmp_path / "bad", text)
    assert text != good
    try:
        lib = H.liberty_delays("and2_1", TT)
    except (ValueError, KeyError) as e:
        assert str(path) in str(e), e
        return
    assert H.lib_compare(fig, lib) != [], case


def test_hs_simulated_delays_removed_fail():
    lib = {"A[B=1]->X rise": 100e-12, "A[B=1]->X fall": 110e-12}
    assert H.lib_compare(H.HsFigures("and2_1", TT, 1.8, delays=dict(lib)), lib) == []
    assert H.lib_compare(H.HsFigures("and2_1", TT, 1.8), lib)
    assert H.lib_compare(H.HsFigures("and2_1", TT, 1.8), {})
    assert H.lib_compare(H.HsFigures("and2_1", TT, 1.8, delays=dict(lib)), None)


# ------------------------------------------------------------------ keeper tests (char.keeper)

def keeper_answer(name, deck):
    """Each keeper measure as a kept cell gives it: V_M mid-rail, nodes and fired outputs at
    VDD, outputs that must stay low at 0, no pulse flips, no noise crossing."""
    v = deck_vdd(deck)
    m = re.match(r"k\d+([a-z]+?)(?:\d|_)", name)
    return {"vm": v / 2, "n": v, "y": 0.0, "f": v, "he": v, "hn": v - 0.01, "hy": 0.0, "p": 0.0,
            "z": 0.0}.get(m.group(1)) if m else None


@pytest.fixture
def target(and2):
    return [KP.Target(*and2, AND2)]


KEEPER_DAMAGE = {
    "empty-log": lambda t: "",
    "line-dropped": lambda t: damaged(t, "drop", "=  "),
    "value-turned-to-text": lambda t: damaged(t, "text", "=  "),
}


def _keeper(monkeypatch, tmp_path, target, test: str, damage=lambda t: t):
    fake_ngspice(monkeypatch, keeper_answer, damage)
    cell = target[0].cell
    codes = D.codes(cell)
    wd = tmp_path / test
    if test == "threshold":
        return KP.switching_threshold(target, TT, wd)[0]
    if test == "sharing":
        return KP.charge_sharing(target, TT, wd, [{o: 0.9 for o in cell.outputs}])[0]
    if test == "hold":
        return KP.stopped_clock(target, TT, wd, [[(codes[0], codes[1]), (codes[1], codes[0])]])[0]
    cfg = D.noise_configs(cell)[0]
    grid = KP.PulseGrid(0.6, (100e-12,), (D.SLEW,))
    return KP.noise_pulse(target, TT, wd, [[(cfg, 1.8, False)]], grid=grid)[0]


@pytest.mark.parametrize("test", ["threshold", "sharing", "hold", "pulse"])
def test_keeper_logs_read_as_ngspice_writes_them(monkeypatch, tmp_path, target, test):
    r = _keeper(monkeypatch, tmp_path, target, test)
    assert r.failures() == [], r.failures()


@pytest.mark.parametrize("case", KEEPER_DAMAGE)
@pytest.mark.parametrize("test", ["threshold", "sharing", "hold", "pulse"])
def test_keeper_measures_removed_or_garbled_fail(monkeypatch, tmp_path, target, test, case):
    """V_M (threshold), charge sharing, the stopped clock and the noise pulses, each on a log
    that is empty, lost its first measure or had it turned to text."""
    r = _keeper(monkeypatch, tmp_path, target, test, KEEPER_DAMAGE[case])
    assert r.failures(), (test, case)


@pytest.mark.parametrize("test", ["threshold", "sharing", "hold", "pulse"])
def test_keeper_measure_cut_in_half_names_the_log(monkeypatch, tmp_path, target, test):
    with pytest.raises(ToolError, match=r"\.log:\d+: cannot read the value of k0"):
        _keeper(monkeypatch, tmp_path, target, test, lambda t: damaged(t, "cut", "=  "))


def test_keeper_library_without_a_keeper_result_fails(and2):
    assert DL.CellRun(AND2, and2[0]).keeper_problems() == [f"{AND2}: no keeper test result"]
    assert DL.CellRun(AND2, and2[0]).second_bench_problems() == [f"{AND2}: no second bench result"]


# ------------------------------------------------------------------ clock-buffer drive, skew

@pytest.fixture
def clkbufs(tmp_path):
    out = {}
    for c in clkdrive.CELLS:
        p = tmp_path / f"{c}.spice"
        p.write_text(f".subckt amrail__{c} A VGND VNB VPB VPWR X\n.ends\n")
        out[c] = parse_subckt(p)
    return out


def drive_answer(name, deck):
    """The bench's measures of a buffer whose transition grows 20 ps per grid load (0.1 ns
    at the fifth) and is 0.1 ns in the re-simulation."""
    v = deck_vdd_bench(deck)
    m = re.fullmatch(r"c(\d)l(\d+)_(\w+?)(\d?)", name)
    kind, w = m.group(3), m.group(4)
    if kind in ("trise", "tfall"):
        return 0.1e-9 if "check" in deck.splitlines()[0] else 0.02e-9 * (int(m.group(2)) + 1)
    if kind == "v":
        return v if w == "1" else 0.0
    return {"drise": 50e-12, "dfall": 50e-12, "q": -1e-14, "qi": -1e-15, "i": 0.0}[kind]


def deck_vdd_bench(deck: str) -> float:
    return float(re.search(r"^Vhi_side hi_side 0 (\S+)", deck, re.M).group(1))


def test_clock_drive_log_read_as_ngspice_writes_it(monkeypatch, tmp_path, clkbufs):
    fake_ngspice(monkeypatch, drive_answer)
    drives = clkdrive.drive_one_corner(clkbufs, TT, tmp_path)
    assert [d.load for d in drives] == [pytest.approx(clkdrive.GRID[4], rel=1e-3)] * 2
    assert all(abs(max(d.check_rise, d.check_fall) - clkdrive.TARGET_SLEW) < 1e-9 for d in drives)


@pytest.mark.parametrize("case", ["empty-log", "transition-dropped", "transition-turned-to-text",
                                  "transition-cut"])
def test_clock_drive_removed_or_garbled_fails(monkeypatch, tmp_path, clkbufs, case):
    damage = {"empty-log": lambda t: "", "transition-dropped": lambda t: damaged(t, "drop", "_trise"),
              "transition-turned-to-text": lambda t: damaged(t, "text", "_trise"),
              "transition-cut": lambda t: damaged(t, "cut", "_trise")}[case]
    fake_ngspice(monkeypatch, drive_answer, damage)
    with pytest.raises(ToolError, match=r"missing|cannot read the value"):
        clkdrive.drive_one_corner(clkbufs, TT, tmp_path)


def test_clock_drive_records_removed_fail():
    assert clkdrive.drive_failures([]) == ["no drive records"]
    d = clkdrive.Drive("clkbuf_2", TT, float("nan"), float("nan"), float("nan"), 0.05, 0.05, 0.002)
    assert clkdrive.drive_failures([d])


@pytest.fixture
def inverters(tmp_path):
    out = []
    for c in skew.CELLS:
        p = tmp_path / f"{c}.spice"
        p.write_text(f".subckt amrail__{c} A VGND VNB VPB VPWR Y\n.ends\n")
        out.append(parse_subckt(p))
    return out


@pytest.mark.parametrize("case", ["empty-log", "threshold-dropped", "threshold-turned-to-text", "threshold-cut"])
def test_skew_thresholds_removed_or_garbled_fail(monkeypatch, tmp_path, inverters, case):
    fake_ngspice(monkeypatch, lambda name, deck: 0.9 if name.startswith("vm") else None)
    assert skew.switching_thresholds(inverters, TT, tmp_path / "good", "vm") == [0.9] * 3
    damage = {"empty-log": lambda t: "", "threshold-dropped": lambda t: damaged(t, "drop", "vm1"),
              "threshold-turned-to-text": lambda t: damaged(t, "text", "vm1"),
              "threshold-cut": lambda t: damaged(t, "cut", "vm1")}[case]
    fake_ngspice(monkeypatch, lambda name, deck: 0.9 if name.startswith("vm") else None, damage)
    with pytest.raises(ToolError, match=r"'vm\d' not measured|cannot read the value of vm1"):
        skew.switching_thresholds(inverters, TT, tmp_path / "bad", "vm")


def test_skew_rows_removed_fail():
    assert skew.skew_failures([])
    nan = float("nan")
    rows_ = [skew.SkewRow(n, 0.5, 0.7, nan, nan, nan, 0.002) for n in skew.CELLS]
    assert len(skew.skew_failures(rows_)) == 4


# ------------------------------------------------------------------ Liberty re-simulation

@pytest.fixture(scope="module")
def tt_lib():
    path = ROOT / "lib" / f"amrail__{TT}.lib"
    text = path.read_text()
    points = CK.arc_points(text, str(path))
    lib = L.parse(text)
    sims = {}
    for p in points:
        tabs = L.arc_tables(lib.one("cell", f"amrail__{p.cell}"), p.out, p.pin, p.when)
        sims |= {(p.cell, t): tabs[t].at(p.slew, p.load) for t in CK.TABLES}
    return path, text, points, sims


LIBERTY_DAMAGE = {
    "empty-file": lambda t: "",
    "cut-in-half": lambda t: t[: len(t) // 2],
    "value-turned-to-text": lambda t: re.sub(r'(values\s*\(\s*"\s*)[\d.]+', r"\1abc", t, count=1),
    "row-cut-short": lambda t: re.sub(r'(values\s*\(\s*"[^"]*?),\s*[\d.]+"', r'\1"', t, count=1),
    "every-timing-left-out": lambda t: re.sub(r"\btiming\s*\(", "timinx (", t),
}


@pytest.mark.parametrize("case", LIBERTY_DAMAGE)
def test_liberty_resimulation_lib_removed_or_garbled_fails(tt_lib, tmp_path, case):
    """The Liberty file read by the re-simulation gate (char.check): empty, cut in half, a
    value turned to text or a table row cut short fail naming the file and line; a file whose
    timing groups are all gone has nothing to compare, and fails too."""
    path, text, points, sims = tt_lib
    found, bad = CK.compare(text, sims, where=str(path))
    assert found and not bad
    damaged_path = tmp_path / path.name
    damaged_path.write_text(LIBERTY_DAMAGE[case](text))
    with pytest.raises(ValueError, match=re.escape(str(damaged_path))):
        CK.compare(damaged_path.read_text(), sims, where=str(damaged_path))


def test_liberty_resimulation_values_removed_fail(tt_lib):
    path, text, points, sims = tt_lib
    with pytest.raises(KeyError, match="no simulated value"):
        CK.compare(text, {}, points=points)
    with pytest.raises(KeyError, match="no simulated value"):
        CK.compare(text, dict(list(sims.items())[1:]), points=points)


@pytest.mark.parametrize("case", ["empty-log", "measure-dropped", "measure-turned-to-text", "measure-cut"])
def test_liberty_resimulation_log_removed_or_garbled_fails(monkeypatch, tmp_path, tt_lib, case):
    path, text, points, sims = tt_lib
    subs = {}
    for p in points[:2]:
        net = tmp_path / f"{p.cell}.spice"
        pins = sorted({p.pin, p.out} | {s for s, _ in p.side})
        net.write_text(f".subckt amrail__{p.cell} {' '.join(pins)} VGND VNB VPB VPWR\n.ends\n")
        subs[p.cell] = parse_subckt(net)
    answer = lambda name, deck: 0.05e-9
    fake_ngspice(monkeypatch, answer)
    assert len(CK.simulate_points(points[:2], subs, TT, tmp_path / "good")) == 8
    damage = {"empty-log": lambda t: "", "measure-dropped": lambda t: damaged(t, "drop", "c1_"),
              "measure-turned-to-text": lambda t: damaged(t, "text", "c1_"),
              "measure-cut": lambda t: damaged(t, "cut", "c1_")}[case]
    fake_ngspice(monkeypatch, answer, damage)
    with pytest.raises(ToolError, match=r"missing|cannot read the value"):
        CK.simulate_points(points[:2], subs, TT, tmp_path / "bad")


# ------------------------------------------------------------------ committed views

VIEWS = ["lef/amrail.lef", f"lib/amrail__{TT}.lib", f"lib/amrail__{SS}.lib", "verilog/amrail.v"]
VIEW_DAMAGE = {
    "empty": lambda t: "",
    "cut-in-half": lambda t: t[: len(t) // 2],
    "last-line-dropped": lambda t: "".join(t.splitlines(keepends=True)[:-1]),
    "final-newline-dropped": lambda t: t[:-1],
    "number-turned-to-text": lambda t: re.sub(r"\d", "x", t, count=1),
}


@pytest.mark.parametrize("case", VIEW_DAMAGE)
@pytest.mark.parametrize("view", VIEWS, ids=["lef", "lib-tt", "lib-ss", "verilog"])
def test_committed_view_removed_or_garbled_is_stale(view, case):
    """The regeneration gate (writer.stale_lines) between a damaged committed view and the
    view it should equal (the committed file itself stands for the regenerated one here)."""
    text = (ROOT / view).read_text()
    assert stale_lines(text, text) == []
    assert stale_lines(VIEW_DAMAGE[case](text), text) != []


# ------------------------------------------------------------------ the committed domino report

def test_committed_domino_report_removed_or_garbled_differs():
    """report_differences of tests/test_domino_library.py (the gate's comparison) between the
    committed report and damaged copies of it: empty, a table row dropped, a number turned to
    text, a corner heading dropped, cut in half.  Each differs; the copy itself does not."""
    from test_domino_library import report_differences
    text = (ROOT / "reports" / "domino.md").read_text()
    assert report_differences(text, text) == []
    row = next(ln for ln in text.splitlines() if ln.startswith("| and2_d1 | "))
    heading = next(ln for ln in text.splitlines() if ln.startswith("## "))
    copies = {"empty": "", "row-dropped": text.replace(row + "\n", "", 1),
              "number-turned-to-text": text.replace(row, re.sub(r"\d+\.\d+", "abc", row, count=1), 1),
              "corner-heading-dropped": text.replace(heading + "\n", "", 1),
              "cut-in-half": text[: len(text) // 2]}
    for name, bad in copies.items():
        assert bad != text, name
        assert report_differences(text, bad) != [], name


# ------------------------------------------------------------------ solved cells (cells.solved)

@pytest.fixture(scope="module")
def and2_key():
    return solved.key(solved.cdl_path(AND2))


@pytest.mark.parametrize("case", ["empty", "cut-in-half", "garbled", "another-key", "not-a-solution"])
def test_solved_store_removed_or_garbled_fails(monkeypatch, tmp_path, and2_key, case):
    """A stored solution under and2_d1's current key that is empty, cut short, garbled, of
    another key or not a solution at all: solve() raises naming the file, and never returns it.
    (The key, a hash of the CDL and the engine's source, is made once for the module.)"""
    monkeypatch.setenv("AMRAIL_SOLVED", str(tmp_path))
    k = and2_key
    monkeypatch.setattr(solved, "key", lambda path: k)
    good = pickle.dumps(solved.Solved(None, 7, 10, "line", k))
    data = {"empty": b"", "cut-in-half": good[: len(good) // 2], "garbled": b"x" + good[1:],
            "another-key": pickle.dumps(solved.Solved(None, 7, 10, "line", "0" * 20)),
            "not-a-solution": pickle.dumps({"sites": 7})}[case]
    store = tmp_path / f"{AND2}.{k}.pickle"
    store.write_bytes(good)
    assert solved.solve(AND2).sites == 7
    store.write_bytes(data)
    with pytest.raises(ValueError, match=re.escape(str(store))):
        solved.solve(AND2)


def test_solved_cdl_removed_or_garbled_is_not_reused(monkeypatch, tmp_path):
    """The CDL a solution is keyed by: missing, the key cannot be made (the error names it);
    garbled, its key is another one (the stored solution is not reused) and reading it fails
    naming the file and line."""
    src = solved.cdl_path(AND2)
    monkeypatch.setattr(solved, "CDL_DIR", tmp_path)
    with pytest.raises(FileNotFoundError, match=re.escape(f"{AND2}.cdl")):
        solved.key(solved.cdl_path(AND2))
    text = src.read_text()
    dev = next(ln for ln in text.splitlines() if ln.upper().startswith("M"))
    (tmp_path / f"{AND2}.cdl").write_text(text.replace(dev, dev[: len(dev) // 3], 1))
    assert solved.key(solved.cdl_path(AND2)) != solved.key(src)
    with pytest.raises(cdl.CdlError, match=rf"{AND2}\.cdl:\d+"):
        cdl.read(solved.cdl_path(AND2))


# ------------------------------------------------------------------ solver width

def test_solver_width_input_removed_or_garbled_fails(tmp_path):
    """The width gate's input, the cell's CDL: missing, or with a device line cut in half, it
    fails naming the file (and the line)."""
    src = ROOT / "tests" / "cases" / "ao21.cdl"
    assert cdl.read(src).devices
    with pytest.raises(cdl.CdlError, match="none.cdl"):
        cdl.read(tmp_path / "none.cdl")
    text = src.read_text()
    dev = next(ln for ln in text.splitlines() if ln.upper().startswith("M"))
    bad = tmp_path / "ao21.cdl"
    bad.write_text(text.replace(dev, dev[: len(dev) // 3], 1))
    with pytest.raises(cdl.CdlError, match=r"ao21\.cdl:\d+"):
        cdl.read(bad)
    g = SimpleNamespace(sites=9)
    assert place_check.no_wider_than(g, g) == []


def test_solver_width_undecided_solve_fails():
    """CP-SAT stopped before it decides anything (a deterministic-time limit of 1 us): the
    placer raises, and no width is compared."""
    from amrail.place import cpsat
    from amrail.place.model import PlaceError
    with pytest.raises(PlaceError, match="UNKNOWN"):
        cpsat.place(cdl.read(ROOT / "tests" / "cases" / "ao21.cdl"), dtime=1e-6)
