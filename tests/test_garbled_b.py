"""Every gate of docs/gates.md from "Tap distance" to "The static hs anchor" fails when its input
is removed or garbled: the file missing, its text empty or a section of it gone (``*_removed``),
and the text cut in the middle of a line, a number written as text, or a header line dropped
(``*_garbled``).  Each damaged input must give a finding or an error that names what it read
(the file, and the line where the reader knows it); never a pass, never a count of zero.

The inputs are copies of committed files (lef/amrail.lef, lib/*.lib, spec.toml, block/*,
reports/*.md, cells/*.cdl, unmet.toml, the fault patches) damaged in a temporary folder, or
small texts written here in the form the tools print (OpenROAD's pin-access summary, ORFS's
route metrics, a DEF's components, ngspice's raw header and measures, an OpenSTA report).  No
tool runs here but tclsh (the SDC), make (the flow config), pytest (one subrun without the
terminal reporter) and iverilog (a netlist cut in half, which stops at its compile)."""
from __future__ import annotations

import os
import re
from pathlib import Path
from types import SimpleNamespace

import gdstk
import pytest

from amrail import cdl
from amrail import pytest_policy
from amrail import spec as S
from amrail import spec_check as C
from amrail import unmet
from amrail.block import adder as A
from amrail.block import adder_bench as B
from amrail.block import adder_recheck as R
from amrail.block import hs_adder as H
from amrail.block import region as region_mod
from amrail.block.check import drt_problems, orfs_logs, orfs_metrics, pin_access, pin_access_problems
from amrail.cells import domino as CD
from amrail.cells.registry import all_cells
from amrail.char import prelayout as P
from amrail.char import sharing as SH
from amrail.char import switch as SW
from amrail.engine_report import read_results
from amrail.geom import Drawing
from amrail.verify import density, rows
from amrail.verify.lef_check import check_lef, obs_against_gds, parse_lef
from amrail.verify.pin_access import macro_block
from amrail.verify.tools import ToolError
from amrail.writer.gds import write_gds

import test_adder_bench as TAB
import test_adder_recheck as TAR
import test_engine_cases as TEC
import test_layers as TL
import test_mission as TM
import test_policy as TPO
import test_prelayout as TP
import test_project_files as TPF
import test_signal_met1 as TSM
import test_spec as TS

REPO = Path(__file__).resolve().parents[1]
CELLS = {c.name: c for c in all_cells()}
LEF = (REPO / "lef" / "amrail.lef").read_text()
MACRO = "amrail__clkbuf_2"
CLKBUF = macro_block(LEF, MACRO)           # one macro of the committed LEF: A, X, the supplies, OBS


def _fails(call, *errors, names=()):
    """The text by which ``call()`` fails on a damaged input: its findings (there must be some)
    or the message of an error of the types ``errors`` (``ValueError`` when none is given).
    Every string of ``names`` must stand in that text."""
    errors = errors or (ValueError,)
    try:
        out = call()
    except errors as e:
        text = str(e)
    else:
        assert out, "the damaged input passes"
        text = "\n".join(map(str, out))
    lack = [n for n in names if n not in text]
    assert not lack, f"{lack} not named in: {text[:2000]}"
    return text


def _replace(text: str, old: str, new: str, count: int = 1) -> str:
    """``text`` with ``old`` (which must be there) replaced by ``new``."""
    assert old in text, old
    return text.replace(old, new, count)


def _cut(text: str, at: str, keep: int = 0) -> str:
    """``text`` cut inside the line that starts at the first ``at``: ``keep`` characters of it
    stay (a write stopped in the middle of a line)."""
    i = text.index(at)
    return text[:i + keep]


def _drop_lines(text: str, pattern: str) -> str:
    """``text`` without its lines matching ``pattern`` (there must be one)."""
    out, n = re.subn(rf"^(?:{pattern})[^\n]*\n", "", text, flags=re.M)
    assert n, pattern
    return out


def _write(path: Path, text: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ------------------------------------------------------------------ Tap distance (verify.rows)

def _outline_cell(name: str, w: float, datatype: int = rows.STDC[1]) -> gdstk.Cell:
    c = gdstk.Cell(name)
    c.add(gdstk.rectangle((0, 0), (w, rows.ROW_H), layer=rows.STDC[0], datatype=datatype))
    return c


def _tap_row(case: str) -> list:
    tap, filler = _outline_cell(rows.TAP, 0.48), _outline_cell("amrail__filler", 6.0)
    it = rows.Item
    return {
        "empty row": [],
        "tap without its outline": [it(gdstk.Cell(rows.TAP)), it(filler), it(tap)],
        "closing tap cut off": [it(tap), it(filler)],
        "outline on another datatype": [it(tap), it(filler), it(_outline_cell(rows.TAP, 0.48, 5))],
    }[case]


def test_tap_distance_reads_a_good_row():
    tap, filler = _outline_cell(rows.TAP, 0.48), _outline_cell("amrail__filler", 6.0)
    assert rows.tap_problems([rows.Item(tap), rows.Item(filler), rows.Item(tap)]) == []


@pytest.mark.parametrize("case", ["empty row", "tap without its outline"])
def test_tap_distance_removed(case):
    _fails(lambda: rows.tap_problems(_tap_row(case)),
           names=() if case == "empty row" else (rows.TAP,))


@pytest.mark.parametrize("case", ["closing tap cut off", "outline on another datatype"])
def test_tap_distance_garbled(case):
    _fails(lambda: rows.tap_problems(_tap_row(case)), names=(() if "cut" in case else (rows.TAP,)))


# ------------------------------------------------------------------ Signal met1 (verify.density)

def _inv_drawing(keep) -> Drawing:
    d = CELLS["inv_1"].draw()
    out = Drawing(d.name, boundary=d.boundary)
    for layer, r in d.shapes:
        if keep(layer):
            out.add(layer, r)
    return out


def _spec_copy(tmp_path: Path, text: str) -> Path:
    return _write(tmp_path / "spec.toml", text)


SPEC_TEXT = (REPO / "spec.toml").read_text()


def test_signal_met1_reads_the_drawing():
    c = CELLS["inv_1"]
    assert TSM.verdict(c, density.drawing_met1(_inv_drawing(lambda layer: True))) == []


@pytest.mark.parametrize("case", ["nothing drawn", "spec [cells] removed"])
def test_signal_met1_removed(case, tmp_path):
    if case == "nothing drawn":
        _fails(lambda: TSM.verdict(CELLS["inv_1"], density.drawing_met1(_inv_drawing(lambda layer: False))),
               names=("inv_1",))
    else:
        bad = re.sub(r"^\[cells\]\n(?:(?!\[).*\n)*", "", SPEC_TEXT, flags=re.M)
        assert bad != SPEC_TEXT
        _fails(lambda: S.load(_spec_copy(tmp_path, bad)), names=("cells", "spec.toml"))


@pytest.mark.parametrize("case", ["poly removed", "share limit as text"])
def test_signal_met1_garbled(case, tmp_path):
    if case == "poly removed":
        _fails(lambda: TSM.verdict(CELLS["inv_1"],
                                   density.drawing_met1(_inv_drawing(lambda layer: layer != "poly"))),
               names=("inv_1",))
    else:
        bad = _replace(SPEC_TEXT, "met1_share_max = 0.10", 'met1_share_max = "ten percent"')
        _fails(lambda: S.load(_spec_copy(tmp_path, bad)), names=("spec.toml", "ten percent"))


# ------------------------------------------------------------------ LEF of one macro (verify.lef_check)

def _lef(text: str) -> list[str]:
    return check_lef(text, [CELLS["clkbuf_2"]])


def _without_block(text: str, head: str, end: str) -> str:
    """``text`` without the lines from ``head`` to ``end`` (inclusive), which must be there."""
    i = text.index(head)
    j = text.index(end, i) + len(end)
    return text[:i] + text[j:]


def test_the_lef_of_one_macro_reads_clean():
    assert _lef(CLKBUF) == []


# Signal pin holds an access point: the signal pins' li1 ports
ACCESS_REMOVED = {
    "LEF empty": ("", (MACRO,)),
    "pin A's port removed": (lambda t: _without_block(t, "  PIN A\n", "  END A\n").replace(
        "  PIN X\n", "  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n  END A\n  PIN X\n", 1), (MACRO, "pin A")),
}
ACCESS_GARBLED = {
    "A's RECT cut in half": (lambda t: _replace(t, "RECT 0.155 1.580 0.325 1.750 ;", "RECT 0.155 1.580 ;"),
                             (MACRO, "pin A")),
    "A's RECT number as text": (lambda t: _replace(t, "RECT 0.155 1.580 0.325 1.750", "RECT 0.155 1.580 0.3z5 1.750"),
                                (MACRO, "pin A")),
    "PIN line without its name": (lambda t: _replace(t, "  PIN A\n", "  PIN\n"), (MACRO,)),
}


def _apply(edit, text: str) -> str:
    return edit if isinstance(edit, str) else edit(text)


def _lef_case(table: dict, case: str) -> None:
    """The LEF check on clkbuf_2's macro with ``table[case]``'s edit fails, naming its names."""
    edit, names = table[case]
    _fails(lambda: _lef(_apply(edit, CLKBUF)), names=names)


@pytest.mark.parametrize("case", list(ACCESS_REMOVED))
def test_signal_pin_access_point_removed(case):
    _lef_case(ACCESS_REMOVED, case)


@pytest.mark.parametrize("case", list(ACCESS_GARBLED))
def test_signal_pin_access_point_garbled(case):
    _lef_case(ACCESS_GARBLED, case)


# Pins on tracks: every pin of the macro, the rails and body pins too
TRACKS_REMOVED = {
    "pin X removed": (lambda t: _without_block(t, "  PIN X\n", "  END X\n"), (MACRO, "pin X")),
    "A's DIRECTION and USE removed": (lambda t: _replace(t, "    DIRECTION INPUT ;\n    USE SIGNAL ;\n", ""),
                                      (MACRO, "pin A")),
    "VPWR's port removed": (lambda t: _replace(t, "        RECT 0.000 3.085 2.400 3.575 ;\n", ""),
                            (MACRO, "pin VPWR")),
}
TRACKS_GARBLED = {
    "X's RECT cut in half": (lambda t: _replace(t, "RECT 1.595 1.580 1.765 1.750 ;", "RECT 1.595 1.5"),
                             (MACRO,)),
    "A's DIRECTION misspelt": (lambda t: _replace(t, "DIRECTION INPUT ;", "DIRECTION INPT ;"), (MACRO, "pin A")),
    "SIZE number as text": (lambda t: _replace(t, "SIZE 2.400 BY 3.330 ;", "SIZE 2.400 BY 3.3x0 ;"), (MACRO,)),
    "DIRECTION without its value": (lambda t: _replace(t, "DIRECTION INPUT ;", "DIRECTION ;"), (MACRO,)),
}


@pytest.mark.parametrize("case", list(TRACKS_REMOVED))
def test_pins_on_tracks_removed(case):
    _lef_case(TRACKS_REMOVED, case)


@pytest.mark.parametrize("case", list(TRACKS_GARBLED))
def test_pins_on_tracks_garbled(case):
    _lef_case(TRACKS_GARBLED, case)


# LEF obstructions are the drawn shapes: the OBS against the cell in a GDS

@pytest.fixture(scope="module")
def clkbuf_gds(tmp_path_factory) -> Path:
    path = tmp_path_factory.mktemp("obs") / "clkbuf_2.gds"
    write_gds([CELLS["clkbuf_2"].draw()], path)
    return path


def _obs(gds: Path, lef_text: str) -> list[str]:
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(str(gds))
    return obs_against_gds(parse_lef(lef_text)[0][MACRO], layout)


def test_obs_reads_the_gds(clkbuf_gds):
    assert _obs(clkbuf_gds, CLKBUF) == []


@pytest.mark.parametrize("case", ["GDS missing", "cell missing from the GDS", "OBS removed"])
def test_lef_obstructions_removed(case, clkbuf_gds, tmp_path):
    if case == "GDS missing":
        gds = tmp_path / "none.gds"
        _fails(lambda: _obs(gds, CLKBUF), RuntimeError, names=("none.gds",))
    elif case == "cell missing from the GDS":
        gds = tmp_path / "inv_1.gds"
        write_gds([CELLS["inv_1"].draw()], gds)
        _fails(lambda: _obs(gds, CLKBUF), KeyError, names=(MACRO,))
    else:
        _fails(lambda: _obs(clkbuf_gds, _without_block(CLKBUF, "  OBS\n", "  END\n")),
               names=(MACRO, "not covered by OBS"))


@pytest.mark.parametrize("case", ["GDS cut in half", "OBS RECT cut in half", "OBS LAYER line dropped"])
def test_lef_obstructions_garbled(case, clkbuf_gds, tmp_path):
    if case == "GDS cut in half":
        gds = tmp_path / "cut.gds"
        data = clkbuf_gds.read_bytes()
        gds.write_bytes(data[:len(data) // 2])
        _fails(lambda: _obs(gds, CLKBUF), RuntimeError, names=(str(gds),))
    elif case == "OBS RECT cut in half":
        _fails(lambda: _obs(clkbuf_gds, _replace(CLKBUF, "      RECT 0.180 0.085 0.350 1.225 ;",
                                                  "      RECT 0.180 0.0")),
               names=(MACRO, "li1"))
    else:
        obs = CLKBUF.index("  OBS\n")
        bad = CLKBUF[:obs] + _replace(CLKBUF[obs:], "    LAYER li1 ;\n", "")
        _fails(lambda: _obs(clkbuf_gds, bad), names=(MACRO, "li1"))


# ------------------------------------------------------------------ The engine's larger cases (engine_report)

def _engine_report(tmp_path: Path, text: str) -> Path:
    return _write(tmp_path / "engine.md", text)


def _engine_verdict(path: Path) -> list[str]:
    return TEC.verdict(read_results(path), "c")


def test_engine_report_reads_a_clean_row(tmp_path):
    assert _engine_verdict(TEC._report(tmp_path, TEC.ROW_OK)) == []


@pytest.mark.parametrize("case", ["report missing", "empty report", "the table's rows removed"])
def test_engine_cases_removed(case, tmp_path):
    good = TEC._report(tmp_path, TEC.ROW_OK).read_text()
    path = tmp_path / "bad.md"
    if case == "report missing":
        _fails(lambda: _engine_verdict(path), FileNotFoundError, names=(str(path),))
        return
    _write(path, "" if case == "empty report" else _replace(good, TEC.ROW_OK + "\n", ""))
    _fails(lambda: _engine_verdict(path), names=(() if "rows" in case else (str(path),)))


@pytest.mark.parametrize("case", ["a row cut in half", "the |---| line dropped", "a DRC count as text"])
def test_engine_cases_garbled(case, tmp_path):
    good = TEC._report(tmp_path, TEC.ROW_OK).read_text()
    bad = {"a row cut in half": lambda: _cut(good, TEC.ROW_OK, len(TEC.ROW_OK) // 2),
           "the |---| line dropped": lambda: _replace(good, "|---|\n", ""),
           "a DRC count as text": lambda: _replace(good, "Magic 0/0", "Magic O/0")}[case]()
    path = _engine_report(tmp_path / "bad", bad)
    _fails(lambda: _engine_verdict(path), names=((str(path),) if "text" not in case else ("Magic O/0",)))


# ------------------------------------------------------------------ The engine imports nothing above it

def test_engine_imports_read_a_module():
    assert TL.above(TL.imported(TL.SRC / "route" / "model.py")) == []


def test_engine_imports_removed(tmp_path):
    gone = tmp_path / "amrail" / "route" / "model.py"
    gone.parent.mkdir(parents=True)
    _fails(lambda: TL.imported(gone, tmp_path / "amrail"), FileNotFoundError, names=(str(gone),))


@pytest.mark.parametrize("case", ["an import line cut in half", "a number as text in a statement"])
def test_engine_imports_garbled(case, tmp_path):
    root = tmp_path / "amrail"
    copy = root / "route" / "model.py"
    text = (TL.SRC / "route" / "model.py").read_text()
    if case == "an import line cut in half":
        bad = text + "\n\ndef _f():\n    from ..verify import (density,\n"
    else:
        bad = re.sub(r"^(\w+ = )\d+", r"\1 1 2", text, count=1, flags=re.M)
        assert bad != text
    _write(copy, bad)
    _fails(lambda: TL.imported(copy, root), SyntaxError, names=("model.py", "line"))


# ------------------------------------------------------------------ Pin access in OpenROAD (block logs)

# one pin-access run as OpenROAD prints it (the summary lines verify.pin_access reads)
PA_LOG = """[INFO DRT-0165] Start pin access.
[INFO DRT-0078]   Complete 24 pins.
[INFO DRT-0081]   Complete 4 unique inst patterns.
#scanned instances     = 8
#unique  instances     = 4
#stdCellGenAp          = 96
#stdCellValidPlanarAp  = 12
#stdCellValidViaAp     = 60
#stdCellPinNoAp        = 0
#stdCellPinCnt         = 24
#instTermValidViaApCnt = 0
#macroGenAp            = 0
#macroValidPlanarAp    = 0
#macroValidViaAp       = 0
#macroNoAp             = 0
[INFO DRT-0166] Complete pin access.
"""


def _pin_access(work: Path, grt: str | None, route: str | None) -> list[str]:
    logs = orfs_logs(work)
    logs.mkdir(parents=True, exist_ok=True)
    for name, text in (("5_1_grt.log", grt), ("5_2_route.log", route)):
        if text is not None:
            (logs / name).write_text(text)
    return pin_access_problems(*pin_access(work))


def test_pin_access_reads_both_logs(tmp_path):
    assert _pin_access(tmp_path, PA_LOG, PA_LOG) == []


PA_REMOVED = {
    "both logs missing": ((None, None), ("5_1_grt.log", "5_2_route.log")),
    "the route log missing": ((PA_LOG, None), ("5_2_route.log",)),
    "a log empty": (("", PA_LOG), ("5_1_grt.log",)),
    "the summary removed": ((re.sub(r"^#.*\n", "", PA_LOG, flags=re.M), PA_LOG), ("#stdCellPinCnt",)),
}
PA_GARBLED = {
    "cut before the run completes": ((PA_LOG, _cut(PA_LOG, "#stdCellPinCnt", 10)), ("did not complete",)),
    "a DRT-0073 line cut in half": ((PA_LOG, _replace(PA_LOG, "[INFO DRT-0166] Complete pin access.\n",
                                                      "[ERROR DRT-0073] No access point for u_inva/A (amr")),
                                    ("did not complete",)),
    "#stdCellPinNoAp count as text": ((PA_LOG, _replace(PA_LOG, "#stdCellPinNoAp        = 0",
                                                        "#stdCellPinNoAp        = O")), ("stdCellPinNoAp",)),
}


@pytest.mark.parametrize("case", list(PA_REMOVED))
def test_pin_access_removed(case, tmp_path):
    (grt, route), names = PA_REMOVED[case]
    _fails(lambda: _pin_access(tmp_path, grt, route), names=names)


@pytest.mark.parametrize("case", list(PA_GARBLED))
def test_pin_access_garbled(case, tmp_path):
    (grt, route), names = PA_GARBLED[case]
    _fails(lambda: _pin_access(tmp_path, grt, route), names=names)


# ------------------------------------------------------------------ Detailed routing of the block

ROUTE_JSON = '{\n  "detailedroute__route__wirelength": 12345,\n  "detailedroute__route__drc_errors": 0\n}\n'


def _drt(work: Path, text: str | None) -> list[str]:
    logs = orfs_logs(work)
    logs.mkdir(parents=True, exist_ok=True)
    if text is not None:
        (logs / "5_2_route.json").write_text(text)
    return drt_problems(orfs_metrics(SimpleNamespace(work=work)))


def test_detailed_route_reads_the_metrics(tmp_path):
    assert _drt(tmp_path, ROUTE_JSON) == []


@pytest.mark.parametrize("case", ["no metrics file", "empty metrics file", "the count removed"])
def test_detailed_route_removed(case, tmp_path):
    text = {"no metrics file": None, "empty metrics file": "",
            "the count removed": _replace(ROUTE_JSON, ',\n  "detailedroute__route__drc_errors": 0', "")}[case]
    _fails(lambda: _drt(tmp_path, text), ToolError,
           names=(("5_2_route.json",) if case == "empty metrics file" else ()))


@pytest.mark.parametrize("case", ["cut in half", "count as text", "count as false", "count as empty text",
                                  "count negative"])
def test_detailed_route_garbled(case, tmp_path):
    count = {"count as text": '"none"', "count as false": "false", "count as empty text": '""',
             "count negative": "-1"}
    text = (_cut(ROUTE_JSON, '"detailedroute__route__drc_errors"', 20) if case == "cut in half"
            else _replace(ROUTE_JSON, '"detailedroute__route__drc_errors": 0',
                          f'"detailedroute__route__drc_errors": {count[case]}'))
    _fails(lambda: _drt(tmp_path, text), ToolError,
           names=(("5_2_route.json",) if case == "cut in half" else ("count",)))


# ------------------------------------------------------------------ Dense domino region (block.region)

REGION_LEF = """MACRO amrail__and2_d1
  CLASS CORE ;
  SIZE 2.400 BY 3.330 ;
END amrail__and2_d1
MACRO fill_1
  CLASS CORE SPACER ;
  SIZE 0.480 BY 3.330 ;
END fill_1
"""
REGION_CONFIG = "export AMRAIL_REGION = 0 0 4.8 3.33\nexport AMRAIL_REGION_INSTS = ud_*\nexport FILL_CELLS = fill_1\n"
REGION_DEF = """VERSION 5.8 ;
DESIGN region ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 3 ;
- ud_1 amrail__and2_d1 + PLACED ( 0 0 ) N ;
- ud_2 amrail__and2_d1
    + PLACED ( 2400 0 ) FS ;
- f_1 fill_1 + PLACED ( 4800 0 ) N ;
END COMPONENTS
END DESIGN
"""


def _region(tmp_path: Path, def_text=REGION_DEF, lef_text=REGION_LEF, config_text=REGION_CONFIG) -> list[str]:
    d = _write(tmp_path / "6_final.def", def_text)
    lef = _write(tmp_path / "amrail.lef", lef_text)
    cfg = _write(tmp_path / "config.mk", config_text)
    comps = region_mod.def_components(d, region_mod.macro_sizes([lef]))
    return region_mod.problems(region_mod.measure(comps, region_mod.region_of(cfg)))


def test_region_reads_the_def(tmp_path):
    assert _region(tmp_path) == []


REGION_REMOVED = {
    "COMPONENTS section removed": (dict(def_text=_without_block(REGION_DEF, "COMPONENTS 3", "END COMPONENTS\n")),
                                   ("6_final.def",)),
    "every component removed": (dict(def_text=re.sub(r"COMPONENTS 3 ;.*END COMPONENTS", "COMPONENTS 0 ;\nEND COMPONENTS",
                                                     REGION_DEF, flags=re.S)), ("no instance",)),
    "UNITS line removed": (dict(def_text=_drop_lines(REGION_DEF, "UNITS")), ("6_final.def", "UNITS")),
    "AMRAIL_REGION removed from the config": (dict(config_text=_drop_lines(REGION_CONFIG, "export AMRAIL_REGION ")),
                                              ("config.mk", "AMRAIL_REGION")),
    "the macro removed from the LEF": (dict(lef_text=_without_block(REGION_LEF, "MACRO amrail__and2_d1",
                                                                    "END amrail__and2_d1\n")),
                                       ("6_final.def", "amrail__and2_d1")),
}
REGION_GARBLED = {
    "a component line cut in half": (dict(def_text=_replace(REGION_DEF, "- ud_1 amrail__and2_d1 + PLACED ( 0 0 ) N ;",
                                                            "- ud_1 amrail__and2_d1 + PLA")), ("6_final.def",)),
    "a component line dropped": (dict(def_text=_drop_lines(REGION_DEF, "- f_1")), ("6_final.def", "COMPONENTS 3")),
    "a coordinate as text": (dict(def_text=_replace(REGION_DEF, "( 2400 0 )", "( 24OO 0 )")), ("6_final.def:6",)),
    "an orientation garbled": (dict(def_text=_replace(REGION_DEF, ") FS ;", ") F5 ;")), ("6_final.def:6",)),
    "the region box as text": (dict(config_text=_replace(REGION_CONFIG, "4.8 3.33", "4.8 3.3e")), ("config.mk",)),
    "a LEF SIZE as text": (dict(lef_text=_replace(REGION_LEF, "SIZE 2.400 BY", "SIZE 2.4OO BY")),
                           ("amrail.lef", "amrail__and2_d1")),
}


@pytest.mark.parametrize("case", list(REGION_REMOVED))
def test_dense_region_removed(case, tmp_path):
    kw, names = REGION_REMOVED[case]
    _fails(lambda: _region(tmp_path, **kw), ValueError, KeyError, names=names)


@pytest.mark.parametrize("case", list(REGION_GARBLED))
def test_dense_region_garbled(case, tmp_path):
    kw, names = REGION_GARBLED[case]
    _fails(lambda: _region(tmp_path, **kw), ValueError, KeyError, names=names)


# ------------------------------------------------------------------ Spec: corners (spec.toml)

def _spec_corners(path: Path) -> list[str]:
    return C.check_spec_corners(S.load(path))


def test_spec_corners_read_a_copy(tmp_path):
    assert _spec_corners(_spec_copy(tmp_path, SPEC_TEXT)) == []


SPEC_REMOVED = {
    "spec.toml missing": None,
    "empty spec": "",
    "the corner tables removed": re.sub(r"^\[corners\.[^\n]*\n(?:(?!\[)[^\n]*\n)*", "", SPEC_TEXT, flags=re.M),
}
SPEC_GARBLED = {
    "a corner's header dropped": _drop_lines(SPEC_TEXT, r"\[corners\.ss_100C_1v60\]"),
    "temperature as text": _replace(SPEC_TEXT, "temperature = 100.0", 'temperature = "hot"'),
    "a line cut in half": _replace(SPEC_TEXT, "voltage = 1.60\n", "voltage =\n"),
}


@pytest.mark.parametrize("case", list(SPEC_REMOVED))
def test_spec_corners_removed(case, tmp_path):
    text = SPEC_REMOVED[case]
    path = tmp_path / "spec.toml" if text is None else _spec_copy(tmp_path, text)
    _fails(lambda: _spec_corners(path), S.SpecError, names=(str(path),))


@pytest.mark.parametrize("case", list(SPEC_GARBLED))
def test_spec_corners_garbled(case, tmp_path):
    path = _spec_copy(tmp_path, SPEC_GARBLED[case])
    _fails(lambda: _spec_corners(path), S.SpecError,
           names=(str(path),) + (("line",) if "cut" in case or "header" in case else ()))


# ------------------------------------------------------------------ Spec: SDC (tclsh)

SDC = REPO / "block" / "constraint.sdc"
SDC_TEXT = SDC.read_text()


def _sdc(path: Path) -> list[str]:
    return C.check_sdc(C.read_sdc(path, *TS.BLOCK_PORTS), S.load())


@pytest.mark.needs("tclsh")
def test_sdc_reads_a_copy(tmp_path):
    assert _sdc(_write(tmp_path / "constraint.sdc", SDC_TEXT)) == []


@pytest.mark.needs("tclsh")
@pytest.mark.parametrize("case", ["SDC missing", "empty SDC", "the clock removed"])
def test_spec_sdc_removed(case, tmp_path):
    path = tmp_path / "constraint.sdc"
    if case != "SDC missing":
        _write(path, "" if case == "empty SDC" else _drop_lines(SDC_TEXT, "create_clock"))
    _fails(lambda: _sdc(path), names=(str(path),))


@pytest.mark.needs("tclsh")
@pytest.mark.parametrize("case", ["period as text", "a line cut in half", "a derate as text", "a period of nan"])
def test_spec_sdc_garbled(case, tmp_path):
    bad = {"period as text": lambda: _replace(SDC_TEXT, "set clk_period 10.0", "set clk_period ten"),
           "a line cut in half": lambda: _cut(SDC_TEXT, "set_output_delay", 24),
           "a derate as text": lambda: _replace(SDC_TEXT, "-early 0.95", "-early O.95"),
           "a period of nan": lambda: _replace(SDC_TEXT, "-period $clk_period", "-period nan")}[case]()
    path = _write(tmp_path / "constraint.sdc", bad)
    _fails(lambda: _sdc(path), names=(str(path), "SDC not read"))


# ------------------------------------------------------------------ Spec: flow configs (make)

CONFIG = REPO / "block" / "config.mk"
# the copy stands in for block/config.mk: the paths it takes from its own folder point back
CONFIG_TEXT = CONFIG.read_text().replace("$(abspath $(dir $(DESIGN_CONFIG)))", str(CONFIG.parent))


def _flow(path: Path) -> list[str]:
    from amrail.block.flow import make_overrides, platform_dir
    v = C.flow_vars(path, platform_dir() / "config.mk", make_overrides())
    return C.check_flow(v, S.load(), Path(os.environ["PDK_ROOT"]), str(path))


@pytest.mark.needs("make", "$FLOW_HOME", "$PDK_ROOT")
def test_flow_config_reads_a_copy(tmp_path):
    assert _flow(_write(tmp_path / "config.mk", CONFIG_TEXT)) == []


@pytest.mark.needs("make", "$FLOW_HOME", "$PDK_ROOT")
@pytest.mark.parametrize("case", ["config missing", "empty config", "the RC rules line removed"])
def test_spec_flow_configs_removed(case, tmp_path):
    path = tmp_path / "config.mk"
    if case != "config missing":
        _write(path, "" if case == "empty config" else _drop_lines(CONFIG_TEXT, "override export RCX_RULES"))
    _fails(lambda: _flow(path), RuntimeError, names=(str(path),))


@pytest.mark.needs("make", "$FLOW_HOME", "$PDK_ROOT")
@pytest.mark.parametrize("case", ["the RC rules line cut in half", "a variable reference cut", "the seed as text"])
def test_spec_flow_configs_garbled(case, tmp_path):
    bad = {"the RC rules line cut in half": lambda: _cut(CONFIG_TEXT, "override export RCX_RULES", 40)
           + "\n" + CONFIG_TEXT[CONFIG_TEXT.index("override export RCX_RULES"):].split("\n", 1)[1],
           "a variable reference cut": lambda: _replace(CONFIG_TEXT, "= $(PDK_ROOT)/sky130A", "= $(PDK_ROOT"),
           "the seed as text": lambda: _replace(CONFIG_TEXT, "export OR_SEED = 1", "export OR_SEED = one")}[case]()
    path = _write(tmp_path / "config.mk", bad)
    _fails(lambda: _flow(path), RuntimeError, names=(str(path),))


# ------------------------------------------------------------------ Spec: Liberty headers and limits

LIBS = sorted((REPO / "lib").glob("*.lib"))


def _header(lib: Path, text: str) -> list[str]:
    return C.check_liberty_header(text, S.load(), lib.name)


def _limits(lib: Path, text: str) -> list[str]:
    return C.check_liberty_limits(text, S.load(), lib.name)


HEADER_REMOVED = {
    "empty file": lambda t: "",
    "operating_conditions removed": lambda t: re.sub(r"  operating_conditions \([^)]*\) \{.*?\n  \}\n", "", t,
                                                     count=1, flags=re.S),
    "voltage_map lines removed": lambda t: _drop_lines(t, "  voltage_map"),
}
HEADER_GARBLED = {
    "cut in half": lambda t: t[:len(t) // 2],
    "nom_voltage as text": lambda t: re.sub(r"nom_voltage : [0-9.]+;", "nom_voltage : one;", t, count=1),
    "nom_temperature as nan": lambda t: re.sub(r"nom_temperature : [0-9.]+;", "nom_temperature : nan;", t, count=1),
    "the library line dropped": lambda t: _drop_lines(t, "library "),
}


def test_liberty_header_and_limits_read_the_files():
    for lib in LIBS:
        assert _header(lib, lib.read_text()) == [] and _limits(lib, TS._limits_met(lib.read_text())) == []


@pytest.mark.parametrize("case", list(HEADER_REMOVED))
@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.stem)
def test_spec_liberty_headers_removed(lib, case):
    _fails(lambda: _header(lib, HEADER_REMOVED[case](lib.read_text())), names=(lib.name,))


@pytest.mark.parametrize("case", list(HEADER_GARBLED))
@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.stem)
def test_spec_liberty_headers_garbled(lib, case):
    bad = HEADER_GARBLED[case](lib.read_text())
    assert bad != lib.read_text()
    _fails(lambda: _header(lib, bad), names=(lib.name,) + ((f"{lib.name}:",) if "cut" in case else ()))


LIMITS_REMOVED = {
    "empty file": lambda t: "",
    "default_max_transition removed": lambda t: _drop_lines(t, "  default_max_transition"),
    "a table's index_2 removed": lambda t: re.sub(r'(cell_rise \("delay_template"\) \{\n[^}]*?)\s*index_2\([^)]*\);',
                                                  r"\1", t, count=1),
}
LIMITS_GARBLED = {
    "cut in half": lambda t: t[:len(t) // 2],
    "default_max_transition as text": lambda t: re.sub(r"default_max_transition : [0-9.]+;",
                                                       "default_max_transition : one;", t),
    "a max_capacitance as text": lambda t: re.sub(r"max_capacitance : [0-9.e-]+;", "max_capacitance : O.1;", t, count=1),
    "an index_2 value as text": lambda t: re.sub(r'(cell_rise \("delay_template"\) \{\n[^}]*?index_2\(")[0-9.]+',
                                                 r"\1O.5", t, count=1),
}


@pytest.mark.parametrize("case", list(LIMITS_REMOVED))
@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.stem)
def test_spec_liberty_limits_removed(lib, case):
    good = TS._limits_met(lib.read_text())
    bad = LIMITS_REMOVED[case](good)
    assert bad != good
    _fails(lambda: _limits(lib, bad), names=(lib.name,))


@pytest.mark.parametrize("case", list(LIMITS_GARBLED))
@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.stem)
def test_spec_liberty_limits_garbled(lib, case):
    good = TS._limits_met(lib.read_text())
    bad = LIMITS_GARBLED[case](good)
    assert bad != good
    _fails(lambda: _limits(lib, bad),
           names=(lib.name,) + ((f"{lib.name}:",) if "cut" in case or "index" in case else ()))


# ------------------------------------------------------------------ Mission items built (amrail.mission)

def _views(tmp_path: Path) -> dict:
    """The keyword arguments of mission.cell_view_problems for inv_1 from the committed views,
    its hand CDL copied to a folder of its own."""
    cdl_dir = tmp_path / "cells"
    _write(cdl_dir / "inv_1.cdl", (REPO / "cells" / "inv_1.cdl").read_text())
    v = TM._views()
    return dict(workdir=tmp_path, lef_text=v["lef"], lib_texts=dict(v["libs"]), verilog_text=v["verilog"],
                cdl_dir=cdl_dir, build=False)


def _timing(libs: dict) -> list[str]:
    return TM.M.timing_view_problems(workdir=Path("."), lib_texts=libs, names=["inv_1"], library={"inv_1"})


def _clocked_libs() -> dict:
    return {c: TM._clocked_inv(p.read_text()) for c, p in TM.M.shipped_libs().items()}


def test_mission_checks_read_the_views(tmp_path):
    assert TM.M.cell_view_problems("inv_1", **_views(tmp_path)) == []
    assert _timing(_clocked_libs()) == []


TT_LIB = "tt_025C_1v80"


@pytest.mark.parametrize("case", ["LEF empty", "a corner's Liberty missing", "Verilog models empty",
                                  "hand CDL missing", "timing view: Liberty missing",
                                  "CI block netlist missing", "CI block netlist empty"])
def test_mission_items_removed(case, tmp_path):
    kw = _views(tmp_path)
    if case == "LEF empty":
        kw["lef_text"] = ""
    elif case == "a corner's Liberty missing":
        kw["lib_texts"][TT_LIB] = ""               # a shipped file that is not there reads as ""
    elif case == "Verilog models empty":
        kw["verilog_text"] = ""
    elif case == "hand CDL missing":
        (kw["cdl_dir"] / "inv_1.cdl").unlink()
    elif case == "timing view: Liberty missing":
        libs = _clocked_libs()
        libs[TT_LIB] = ""
        _fails(lambda: _timing(libs), names=(TT_LIB, "amrail__inv_1"))
        return
    else:
        path = tmp_path / "amrail_demo.v"
        if case.endswith("empty"):
            _write(path, "")
        _fails(lambda: TM.M.ci_block_problems(workdir=tmp_path, verilog=path), OSError,
               names=("amrail_demo.v",))
        return
    _fails(lambda: TM.M.cell_view_problems("inv_1", **kw), names=("amrail__inv_1",))


@pytest.mark.parametrize("case", ["a Liberty cut in half", "the LEF MACRO line garbled", "hand CDL cut in half",
                                  "a Verilog module line garbled", "timing view: Liberty cut in half"])
def test_mission_items_garbled(case, tmp_path):
    kw = _views(tmp_path)
    lib = f"lib/amrail__{TT_LIB}.lib"
    names: tuple = ("amrail__inv_1",)
    if case == "a Liberty cut in half":
        kw["lib_texts"][TT_LIB] = kw["lib_texts"][TT_LIB][:len(kw["lib_texts"][TT_LIB]) // 2]
        names = (f"{lib}:",)
    elif case == "the LEF MACRO line garbled":
        kw["lef_text"] = _replace(kw["lef_text"], "MACRO amrail__inv_1\n", "MACRO amrail__inv_l\n")
    elif case == "hand CDL cut in half":
        p = kw["cdl_dir"] / "inv_1.cdl"
        p.write_text(p.read_text()[:len(p.read_text()) // 2])
        names = ("inv_1.cdl:",)
    elif case == "a Verilog module line garbled":
        kw["verilog_text"] = re.sub(r"^module amrail__inv_1 \(", "module amrail__inv_1(", kw["verilog_text"],
                                    count=1, flags=re.M).replace("module amrail__inv_1(", "modul amrail__inv_1(", 1)
    else:
        libs = _clocked_libs()
        libs[TT_LIB] = libs[TT_LIB][:len(libs[TT_LIB]) // 2]
        _fails(lambda: _timing(libs), names=(f"{lib}:",))
        return
    _fails(lambda: TM.M.cell_view_problems("inv_1", **kw), names=names)


# ------------------------------------------------------------------ Project files (tests/test_project_files.py)

def test_project_files_removed(monkeypatch):
    """git lists no tracked file (the listing lost): the checks read nothing and must not pass."""
    monkeypatch.setattr(TPF, "tracked", lambda: [])
    _fails(lambda: TPF._scan(TPF.machine_paths), AssertionError, RuntimeError)


@pytest.mark.parametrize("case", ["bytes that are no UTF-8", "a line cut in half"])
def test_project_files_garbled(case, tmp_path):
    """A tracked file garbled around a machine path is still read, and the path still caught."""
    path = tmp_path / "notes.md"
    machine = TPF._abs("opt", "flow/platforms/x.lef")
    if case == "bytes that are no UTF-8":
        path.write_bytes(b"first line\n\xff\xfe\xfd see " + machine.encode() + b"\n")
    else:
        path.write_bytes(b"first line\nsee " + machine.encode()[:12])
    text = TPF._text(path)
    assert text is not None
    _fails(lambda: TPF.machine_paths("notes.md", text), names=("notes.md:2",))


# ------------------------------------------------------------------ Unmet list (amrail.unmet)

UNMET_TEXT = unmet.DEFAULT.read_text()


def test_unmet_list_reads_a_copy(tmp_path):
    assert len(unmet.load(_write(tmp_path / "unmet.toml", UNMET_TEXT))) == len(unmet.load())


def test_unmet_list_removed_file_missing(tmp_path):
    _fails(lambda: unmet.load(tmp_path / "unmet.toml"), unmet.UnmetError, names=(str(tmp_path / "unmet.toml"),))


def test_unmet_list_removed_rows_emptied(monkeypatch):
    """An emptied list reads as no row (the state of a release); the mission's check then fails
    on every item not built, which the list no longer holds."""
    monkeypatch.setattr(unmet, "load", lambda *a, **k: [])
    with pytest.raises(AssertionError, match="items not built and not in unmet.toml"):
        TM.test_every_item_not_built_stands_in_the_unmet_list()


UNMET_GARBLED = {
    "a line cut in half": lambda t: _cut(t, "[[unmet]]", 0) + "[[unmet]]\nfigure = \"cut\n",
    "a row's header dropped": lambda t: t.replace("[[unmet]]\n", "", 1),
    "a later row's header dropped": lambda t: t[:t.index("[[unmet]]") + 9] + t[t.index("[[unmet]]") + 9:].replace(
        "[[unmet]]\n", "", 1),
    "a release as text": lambda t: re.sub(r'^release = "[^"]*"', 'release = "three"', t, count=1, flags=re.M),
    "the rows as a string": lambda t: 'unmet = "all of them"\n',
}


@pytest.mark.parametrize("case", list(UNMET_GARBLED))
def test_unmet_list_garbled(case, tmp_path):
    bad = UNMET_GARBLED[case](UNMET_TEXT)
    assert bad != UNMET_TEXT
    path = _write(tmp_path / "unmet.toml", bad)
    _fails(lambda: unmet.load(path), unmet.UnmetError,
           names=(str(path),) + (("line",) if case in ("a line cut in half", "a later row's header dropped") else ()))


# ------------------------------------------------------------------ No skips (amrail.pytest_policy)

def test_no_skips_removed_counts_without_a_reporter():
    """The policy's own count of collection skips, the terminal reporter absent."""
    stash = pytest.Stash()
    config = SimpleNamespace(stash=stash, pluginmanager=SimpleNamespace(get_plugin=lambda name: None))
    stash[pytest_policy._SKIPS] = []
    pytest_policy._CollectionSkips(config).pytest_collectreport(SimpleNamespace(skipped=True, nodeid="t.py"))
    session = SimpleNamespace(exitstatus=pytest.ExitCode.OK, config=config)
    pytest_policy.pytest_sessionfinish(session, pytest.ExitCode.OK)
    assert session.exitstatus == pytest.ExitCode.TESTS_FAILED


@pytest.mark.parametrize("longrepr", [None, "Skipped: a reason as plain text", ("t.py", 1)],
                         ids=["no reason", "a reason as text", "a reason cut short"])
def test_no_skips_garbled(longrepr):
    """A skip report whose reason is missing or not in pytest's (file, line, reason) form is
    still reported as a failure."""
    rep = TPO._reported("skipped", longrepr)
    assert rep.outcome == "failed" and pytest_policy.NO_SKIP in str(rep.longrepr), rep.longrepr


# ------------------------------------------------------------------ The adder's cells before layout: the wiring

WIRING = "g70_d1_c0"
WIRING_TEXT = (REPO / "cells" / f"{WIRING}.cdl").read_text()


def _wiring(path: Path) -> list[str]:
    return SW.check(cdl.read(path, f"amrail__{WIRING}"), CD.logic_of(WIRING))


def test_wiring_reads_a_copy(tmp_path):
    assert _wiring(_write(tmp_path / f"{WIRING}.cdl", WIRING_TEXT)) == []


@pytest.mark.parametrize("case", ["CDL missing", "empty CDL", "the .SUBCKT line removed"])
def test_prelayout_wiring_removed(case, tmp_path):
    path = tmp_path / f"{WIRING}.cdl"
    if case != "CDL missing":
        _write(path, "" if case == "empty CDL" else _drop_lines(WIRING_TEXT, r"\.SUBCKT"))
    _fails(lambda: _wiring(path), names=(f"{path}:",))


@pytest.mark.parametrize("case", ["a device line cut in half", "a width as text", "the .ENDS line dropped"])
def test_prelayout_wiring_garbled(case, tmp_path):
    first = next(ln for ln in WIRING_TEXT.splitlines() if ln.startswith("M"))
    bad = {"a device line cut in half": lambda: _replace(WIRING_TEXT, first + "\n", first[:len(first) // 3] + "\n"),
           "a width as text": lambda: re.sub(r"\bW=[0-9.]+", "W=wide", WIRING_TEXT, count=1),
           "the .ENDS line dropped": lambda: _drop_lines(WIRING_TEXT, r"\.ENDS")}[case]()
    path = _write(tmp_path / f"{WIRING}.cdl", bad)
    _fails(lambda: _wiring(path), names=(f"{path}:",))


# ------------------------------------------------------------------ The adder's cells before layout: ngspice (reports/prelayout.md)

PRELAYOUT = (REPO / "reports" / "prelayout.md").read_text()
CORNER_ROW = next(ln for ln in PRELAYOUT.split("\n## ss_100C_1v60\n")[1].splitlines() if ln.startswith("| h4_d1_l |"))
CELL_ROW = next(ln for ln in PRELAYOUT.splitlines() if ln.startswith("| h4_d1_l |") and len(ln.split("|")) == 8)
SWEEP_ROW = next(ln for ln in PRELAYOUT.splitlines() if ln.startswith("| pass nfet | manchester3_d1_h |"))


def test_prelayout_report_reads_clean():
    assert P.report_problems(PRELAYOUT) == []


PRELAYOUT_REMOVED = {
    "empty report": lambda t: "",
    "cut before its first corner section": lambda t: t[:t.index("\n## ")],
    "a corner's table removed": lambda t: re.sub(r"(\n## ss_100C_1v60\n)(?:.*\n)*?(?=\n## )", r"\1\n", t, count=1),
}
PRELAYOUT_GARBLED = {
    "cut in the middle of a row": lambda t: _cut(t, CORNER_ROW, len(CORNER_ROW) // 2),
    "a transistor count as text": lambda t: _replace(t, CELL_ROW, CELL_ROW.replace(" | 18 | ", " | l8 | ", 1)),
    "a corner row cut to its cell name": lambda t: _replace(t, CORNER_ROW, "| h4_d1_l |"),
    "a sweep width as text": lambda t: _replace(t, SWEEP_ROW, re.sub(r"^(\| pass nfet \| manchester3_d1_h \| )[0-9.]+",
                                                                     r"\1O.6", SWEEP_ROW)),
}


@pytest.mark.parametrize("case", list(PRELAYOUT_REMOVED))
def test_prelayout_ngspice_removed(case):
    bad = PRELAYOUT_REMOVED[case](PRELAYOUT)
    assert bad != PRELAYOUT
    _fails(lambda: P.report_problems(bad), names=("reports/prelayout.md",))


@pytest.mark.parametrize("case", list(PRELAYOUT_GARBLED))
def test_prelayout_ngspice_garbled(case):
    bad = PRELAYOUT_GARBLED[case](PRELAYOUT)
    assert bad != PRELAYOUT
    _fails(lambda: P.report_problems(bad), names=("reports/prelayout.md",))


# ------------------------------------------------------------------ Faults of G3H4I4, as patches (tests/test_prelayout.py)

FAULT = TP.FAULTS[0]
FAULT_TEXT = FAULT.read_text()


def test_fault_patch_reads():
    assert TP.load_fault(FAULT).texts


@pytest.mark.parametrize("case", ["patch missing", "its hunks removed"])
def test_fault_patches_removed(case, tmp_path):
    path = tmp_path / FAULT.name
    if case == "its hunks removed":
        _write(path, "".join(ln for ln in FAULT_TEXT.splitlines(keepends=True)
                             if ln.startswith(("#", "--- ", "+++ "))))
    _fails(lambda: TP.load_fault(path), OSError, ValueError, names=(str(path),))


@pytest.mark.parametrize("case", ["a hunk cut short", "a --- line dropped", "a hunk header garbled"])
def test_fault_patches_garbled(case, tmp_path):
    rows_ = FAULT_TEXT.splitlines(keepends=True)
    first = next(i for i, r in enumerate(rows_) if r.startswith("@@"))
    bad = {"a hunk cut short": lambda: "".join(rows_[:first + 3]),
           "a --- line dropped": lambda: FAULT_TEXT.replace(next(r for r in rows_ if r.startswith("--- ")), "", 1),
           "a hunk header garbled": lambda: FAULT_TEXT.replace(rows_[first], "@@ -7,x +7,7 @@\n", 1)}[case]()
    path = _write(tmp_path / FAULT.name, bad)
    _fails(lambda: TP.load_fault(path), names=(str(path),))


# ------------------------------------------------------------------ Charge-sharing method (char.sharing)

SHARING = (REPO / "reports" / "sharing.md").read_text()
SHARING_ROW = next(ln for ln in SHARING.split("## Library cells at ss_100C_1v60\n")[1].splitlines()
                   if ln.startswith("| or2_d1 | y_l |"))
SHARING_CDL = REPO / "tests" / "cases" / "sharing" / "and2_known.cdl"


def test_sharing_report_and_cdl_read():
    assert SH.report_problems(SHARING) == []
    assert SH.analyse_file(SHARING_CDL, "and2_known", TSH_AND2())


def TSH_AND2():
    from amrail.logic.functions import CELLS as LOGIC
    return LOGIC["and2"]


@pytest.mark.parametrize("case", ["empty report", "a library section removed", "CDL missing"])
def test_charge_sharing_removed(case, tmp_path):
    if case == "CDL missing":
        path = tmp_path / "and2_known.cdl"
        _fails(lambda: SH.analyse_file(path, "and2_known", TSH_AND2()), names=(f"{path}:",))
        return
    title = "## Library cells at ss_100C_1v60\n"
    bad = "" if case == "empty report" else re.sub(re.escape(title) + r"(?:.*\n)*?(?=## )", "", SHARING, count=1)
    assert bad != SHARING
    _fails(lambda: SH.report_problems(bad))


@pytest.mark.parametrize("case", ["cut in the middle of a row", "a node voltage as text", "CDL cut in half"])
def test_charge_sharing_garbled(case, tmp_path):
    if case == "CDL cut in half":
        text = SHARING_CDL.read_text()
        path = _write(tmp_path / "and2_known.cdl", text[:len(text) // 2])
        _fails(lambda: SH.analyse_file(path, "and2_known", TSH_AND2()), names=(f"{path}:",))
        return
    if case == "cut in the middle of a row":
        bad = _cut(SHARING, SHARING_ROW, len(SHARING_ROW) // 2)
    else:
        cols = SHARING_ROW.split("|")
        cols[4] = " O.912 "
        bad = _replace(SHARING, SHARING_ROW, "|".join(cols))
    _fails(lambda: SH.report_problems(bad), names=(() if "cut" in case else ("or2_d1 y_l",)))


# ------------------------------------------------------------------ The structural adder in Icarus (block.adder)

ADDER_TEXT = A.NETLIST.read_text()


def test_adder_icarus_removed_netlist_missing(tmp_path):
    gone = tmp_path / "amrail_adder8.v"
    r = A.icarus_run(workdir=tmp_path / "run", netlist=gone, vectors=1)
    assert r.vectors is None and r.right is None
    _fails(lambda: r.problems, names=(str(gone),))


@pytest.mark.needs("iverilog")
def test_adder_icarus_garbled_netlist_cut_in_half(tmp_path):
    bad = _write(tmp_path / "amrail_adder8.v", ADDER_TEXT[:len(ADDER_TEXT) // 2])
    r = A.icarus_run(workdir=tmp_path / "run", netlist=bad, vectors=1)
    assert r.vectors is None and r.right is None
    _fails(lambda: r.problems, names=("compile failed", "amrail_adder8.v"))


# ------------------------------------------------------------------ The structural adder's netlist (block.adder)

def _adder_netlist(tmp_path: Path, text: str) -> list[str]:
    return A.netlist_problems(workdir=tmp_path, netlist=_write(tmp_path / "amrail_adder8.v", text))


def test_adder_netlist_reads_a_copy(tmp_path):
    assert _adder_netlist(tmp_path, ADDER_TEXT) == []


@pytest.mark.parametrize("case", ["empty netlist", "every instance removed"])
def test_adder_netlist_removed(case, tmp_path):
    bad = "" if case == "empty netlist" else re.sub(r"^\s*amrail__\w+\s+\w+\s*\([^;]*;\n", "", ADDER_TEXT, flags=re.M)
    assert bad != ADDER_TEXT
    _fails(lambda: _adder_netlist(tmp_path, bad), names=("amrail_adder8",))


@pytest.mark.parametrize("case", ["cut in half", "the module line dropped", "a port width as text",
                                  "an instance line cut in half"])
def test_adder_netlist_garbled(case, tmp_path):
    inst = re.search(r"^\s*amrail__gpk_d1_g_x4\s+u_gpk1_g\s*\([^;]*;", ADDER_TEXT, re.M).group(0)
    bad = {"cut in half": lambda: ADDER_TEXT[:len(ADDER_TEXT) // 2],
           "the module line dropped": lambda: _drop_lines(ADDER_TEXT, r"module amrail_adder8"),
           "a port width as text": lambda: _replace(ADDER_TEXT, "[7:0] a", "[seven:0] a"),
           "an instance line cut in half": lambda: _replace(ADDER_TEXT, inst, inst[:len(inst) // 2])}[case]()
    _fails(lambda: _adder_netlist(tmp_path, bad), names=(() if "instance" in case else ("amrail_adder8",)))


# ------------------------------------------------------------------ The adder at transistor level before layout (adder_bench)

RAW_HEAD = (b"Title: adder\nDate: now\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
            b"No. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(clk)\tvoltage\nBinary:\n")
RAW_BODY = bytes(__import__("struct").pack("<6d", 0.0, 0.0, 1e-9, 0.9, 2e-9, 1.8))
ADDER_REPORT = (REPO / "reports" / "adder.md").read_text()
SECTION = ADDER_REPORT.split(B.SECTION, 1)[1]
STEP_ROW = "| 1 | a=0x00 b=0xFF cin=0 | longest carry | 579 | s_h_6 | 490 | 4.833 | 1.855 | none |"


def test_transistor_level_reads_raw_and_report(tmp_path):
    raw = tmp_path / "a.raw"
    raw.write_bytes(RAW_HEAD + RAW_BODY)
    w = B.read_raw(raw)
    assert list(w["clk"]) == [0.0, 0.9, 1.8]
    assert len(TAB.step_rows(SECTION, "tt_025C_1v80")) > 4


@pytest.mark.parametrize("case", ["raw file missing", "raw file empty", "the step table removed"])
def test_adder_transistor_level_removed(case, tmp_path):
    raw = tmp_path / "adder.raw"
    if case == "the step table removed":
        head = "#### Every step at tt_025C_1v80"
        bad = re.sub(re.escape(head) + r".*?(?=\n#### )", "", SECTION, count=1, flags=re.S)
        assert bad != SECTION
        _fails(lambda: TAB.step_rows(bad, "tt_025C_1v80"), AssertionError, names=("no step table",))
        return
    if case == "raw file empty":
        raw.write_bytes(b"")
    _fails(lambda: B.read_raw(raw), ToolError, names=(str(raw),))


@pytest.mark.parametrize("case", ["No. Points as text", "the variable list cut", "the time vector renamed",
                                  "a step row cut in half", "a delay as text"])
def test_adder_transistor_level_garbled(case, tmp_path):
    raw = tmp_path / "adder.raw"
    if case == "a step row cut in half":
        _fails(lambda: TAB.step_rows(_replace(SECTION, STEP_ROW, STEP_ROW[:30]), "tt_025C_1v80"), IndexError)
        return
    if case == "a delay as text":
        _fails(lambda: TAB.step_rows(_replace(SECTION, STEP_ROW, STEP_ROW.replace("| 579 |", "| 5T9 |")),
                                     "tt_025C_1v80"), names=("5T9",))
        return
    head = {"No. Points as text": RAW_HEAD.replace(b"No. Points: 3", b"No. Points: three"),
            "the variable list cut": RAW_HEAD.replace(b"\t1\tv(clk)\tvoltage\n", b"\t1\tv(cl\n"),
            "the time vector renamed": RAW_HEAD.replace(b"\t0\ttime\ttime", b"\t0\ttme\ttime")}[case]
    raw.write_bytes(head + RAW_BODY)
    _fails(lambda: B.read_raw(raw), ToolError, names=(str(raw),))


# ------------------------------------------------------------------ The adder's figures against a second bench (adder_recheck)

RECHECK_NETLIST = f".subckt {R.TOP} {' '.join(R.PORTS)}\nXU1 a_0 b_0 cell1\n.ends\n.subckt cell1 x y\nC1 x y 1f\n.ends\n"


def _ngspice_log(monkeypatch, text: str):
    """ngspice's run replaced by one that prints ``text``: the bench reads the log as ngspice wrote it."""
    from amrail.sim import ngspice
    from amrail.verify.tools import RunResult

    def run(tool, cmd, log, **kw):
        Path(log).write_text(text)
        return RunResult([str(c) for c in cmd], 0, Path(log), 0.1)
    monkeypatch.setattr(ngspice, "run", run)


def _recheck(tmp_path: Path, netlist_text: str | None = RECHECK_NETLIST):
    path = tmp_path / "adder.spice"
    if netlist_text is not None:
        _write(path, netlist_text)
    return R.recheck(path, TAR.STEPS[:1], "tt_025C_1v80", 4e-9, tmp_path / "run")


@pytest.mark.needs("$PDK_ROOT")
@pytest.mark.parametrize("case", ["netlist missing", "empty netlist", "no measure printed", "the tt step table removed"])
def test_adder_second_bench_removed(case, tmp_path, monkeypatch):
    if case == "the tt step table removed":
        bad = ADDER_REPORT.replace("#### Every step at tt_025C_1v80", "#### Every step at nokit", 1)
        _fails(lambda: TAR.report_figures(bad), AssertionError, names=("no tt step table",))
        return
    _ngspice_log(monkeypatch, "")
    text = {"netlist missing": None, "empty netlist": "", "no measure printed": RECHECK_NETLIST}[case]
    _fails(lambda: _recheck(tmp_path, text), R.RecheckError, names=(str(tmp_path / "adder.spice"),))


@pytest.mark.needs("$PDK_ROOT")
@pytest.mark.parametrize("case", ["netlist cut before .ends", "an X card's subcircuit garbled",
                                  "a measure cut short", "a measure missing", "a report delay as text"])
def test_adder_second_bench_garbled(case, tmp_path, monkeypatch):
    if case == "a report delay as text":
        row = next(ln for ln in ADDER_REPORT.split("#### Every step at tt_025C_1v80", 1)[1].splitlines()
                   if ln.startswith("| 0 | "))
        bad = _replace(ADDER_REPORT, row, row.replace(row.split("|")[4], " 5T4 ", 1))
        _fails(lambda: TAR.report_figures(bad), names=("5T4",))
        return
    tc0 = "tc0                 =  2.025000e-09\n"
    log = {"netlist cut before .ends": "", "an X card's subcircuit garbled": "",
           "a measure cut short": tc0 + "d0_s_h_0            =  3.1e\n",
           "a measure missing": tc0}[case]
    _ngspice_log(monkeypatch, log)
    netlist = {"netlist cut before .ends": RECHECK_NETLIST[:RECHECK_NETLIST.index(".ends")],
               "an X card's subcircuit garbled": RECHECK_NETLIST.replace("XU1 a_0 b_0 cell1", "XU1 a_0 b_0 ce11")}
    names = (str(tmp_path / "adder.spice"),) if case in netlist else ("measure",) if "missing" in case else ("3.1e",)
    _fails(lambda: _recheck(tmp_path, netlist.get(case, RECHECK_NETLIST)), R.RecheckError, names=names)


# ------------------------------------------------------------------ The adder's speed target (reports/adder.md)

TT_SUMMARY = re.search(r"^\| tt_025C_1v80 \| [\d.]+ \| \d+ of \d+ \| \d+ \| \d+ \|.*$", ADDER_REPORT, re.M).group(0)
SPEED_READINGS = {"9 FO4": TAB.test_adder_evaluate_delay_at_most_9_fo4_at_tt,
                  "5 FO4": TAB.test_adder_evaluate_delay_at_most_5_fo4_at_tt}


def test_speed_target_reads_the_report(tmp_path, monkeypatch):
    """The 9 FO4 step target reads the same row as the 5 FO4 target (unmet today) and passes
    on a copy of the committed report: a failure below comes from the damage."""
    monkeypatch.setattr(TAB, "REPORT", _write(tmp_path / "adder.md", ADDER_REPORT))
    TAB.test_adder_evaluate_delay_at_most_9_fo4_at_tt()


@pytest.mark.parametrize("reading", list(SPEED_READINGS))
@pytest.mark.parametrize("case", ["report missing", "transistor-level section removed"])
def test_adder_speed_target_removed(case, reading, tmp_path, monkeypatch):
    path = tmp_path / "adder.md"
    if case != "report missing":
        _write(path, ADDER_REPORT.replace(B.SECTION, "## Not measured", 1))
    monkeypatch.setattr(TAB, "REPORT", path)
    with pytest.raises(AssertionError):
        SPEED_READINGS[reading]()


@pytest.mark.parametrize("reading", list(SPEED_READINGS))
@pytest.mark.parametrize("case", ["the tt summary row's delay as text", "the tt summary row cut in half"])
def test_adder_speed_target_garbled(case, reading, tmp_path, monkeypatch):
    fields = TT_SUMMARY.split("|")
    bad_row = ("|".join(fields[:4] + [" 5T9 "] + fields[5:]) if "text" in case
               else TT_SUMMARY[:len("| tt_025C_1v80 | 4 | 32 of 32 | 5")])
    monkeypatch.setattr(TAB, "REPORT", _write(tmp_path / "adder.md", _replace(ADDER_REPORT, TT_SUMMARY, bad_row)))
    with pytest.raises(AssertionError):
        SPEED_READINGS[reading]()


# ------------------------------------------------------------------ The static hs anchor (block.hs_adder)

HS_CASES = REPO / "tests" / "cases" / "hs_adder"
# the netlist of tests/cases/hs_adder/unparsed_statement.v without its comment lines and the
# statement it plants (the 'always' line): one inverter and one half adder
HS_NETLIST = "".join(ln for ln in (HS_CASES / "unparsed_statement.v").read_text().splitlines(keepends=True)
                     if not ln.startswith("//") and not ln.lstrip().startswith("always "))
HS_LIB = 'library ("hs") {\n  cell ("sky130_fd_sc_hs__inv_1") {\n    area : 4.7952;\n  }\n}\n'
HS_ENDS = [f"s[{i}]" for i in range(8)] + ["cout"]


def _sta_report() -> str:
    """An OpenSTA report (the form of tests/cases/hs_adder) with one path to each output."""
    path = (HS_CASES / "worse_first.rpt").read_text().split("Startpoint:")[1]
    path = "Startpoint:" + path.split("(Path is unconstrained)")[0] + "(Path is unconstrained)\n\n\n"
    return "".join(path.replace("Endpoint: cout", f"Endpoint: {e}").replace("v cout (out)", f"v {e} (out)")
                   .replace("1.3582   data", f"{1.0 + i / 10:.4f}   data") for i, e in enumerate(HS_ENDS))


def _worst(tmp_path: Path, text: str | None):
    path = tmp_path / "sta_tt.rpt"
    if text is not None:
        _write(path, text)
    return H.worst_path(path, "tt_025C_1v80", HS_ENDS)


def test_hs_anchor_reads_its_inputs(tmp_path):
    assert H.cells(_write(tmp_path / "n.v", HS_NETLIST)) == {"sky130_fd_sc_hs__inv_1": 1, "sky130_fd_sc_hs__ha_1": 1}
    assert _worst(tmp_path, _sta_report()).end == "cout"
    assert H.cell_area({"sky130_fd_sc_hs__inv_1": 2}, _write(tmp_path / "hs.lib", HS_LIB)) == pytest.approx(9.5904)


@pytest.mark.parametrize("case", ["netlist missing", "empty netlist", "every instance removed",
                                  "STA report missing", "empty STA report", "a path removed",
                                  "a cell's area removed"])
def test_hs_anchor_removed(case, tmp_path):
    if case.startswith(("STA", "empty STA", "a path")):
        text = {"STA report missing": None, "empty STA report": "",
                "a path removed": "".join("Startpoint:" + c for c in _sta_report().split("Startpoint:")[1:]
                                          if "Endpoint: s[3] " not in c)}[case]
        _fails(lambda: _worst(tmp_path, text), H.ReadError, names=("sta_tt.rpt",))
        return
    if case == "a cell's area removed":
        lib = _write(tmp_path / "hs.lib", HS_LIB.replace("    area : 4.7952;\n", ""))
        _fails(lambda: H.cell_area({"sky130_fd_sc_hs__inv_1": 1}, lib), H.ReadError, names=(str(lib),))
        return
    path = tmp_path / "hs_adder8.v"
    if case != "netlist missing":
        _write(path, "" if case == "empty netlist" else re.sub(r"  sky130_fd_sc_hs__\w+ _0\d_ \([^;]*;\n", "",
                                                                 HS_NETLIST))
    _fails(lambda: H.cells(path), H.ReadError, names=(str(path),))


@pytest.mark.parametrize("case", ["netlist cut in half", "STA report cut inside a path", "an arrival as text",
                                  "a cell's area as text", "a cell netlist cut before .ends"])
def test_hs_anchor_garbled(case, tmp_path):
    if case == "netlist cut in half":
        path = _write(tmp_path / "hs_adder8.v", HS_NETLIST[:len(HS_NETLIST) // 2])
        _fails(lambda: H.cells(path), H.ReadError, names=(f"{path}:",))
    elif case == "STA report cut inside a path":
        text = _sta_report()
        _fails(lambda: _worst(tmp_path, text[:text.index("Endpoint: s[5]") + 40]), H.ReadError,
               names=("sta_tt.rpt:",))
    elif case == "an arrival as text":
        _fails(lambda: _worst(tmp_path, _sta_report().replace("1.3000   data", "1.3OOO   data")), H.ReadError,
               names=("sta_tt.rpt:",))
    elif case == "a cell's area as text":
        lib = _write(tmp_path / "hs.lib", HS_LIB.replace("4.7952", "4.7g52"))
        _fails(lambda: H.cell_area({"sky130_fd_sc_hs__inv_1": 1}, lib), H.ReadError, names=(str(lib),))
    else:
        text = (HS_CASES / "inverter_m2.cdl").read_text()
        path = _write(tmp_path / "cells.cdl", text.replace(".ENDS", ""))
        _fails(lambda: H.transistors({"sky130_fd_sc_hs__inv_1": 1}, path), H.ReadError, names=(str(path),))
