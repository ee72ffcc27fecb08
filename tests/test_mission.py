"""The whole mission, item by item (amrail.mission): every domino cell with every view, every
proof, every block.  ``test_item_is_built[<item>]`` runs the item's own check; an item that is
not built yet stands in unmet.toml with that test (a strict expected failure), so the list of
unmet figures holds all that is not built.  The checks themselves are tested here on the
primitives, which are built, and on planted copies with one view, one port or one arc missing."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from amrail import mission as M
from amrail import unmet
from amrail.block import adder as A

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "mission"
ITEMS = M.items()


@pytest.mark.parametrize("item", ITEMS, ids=lambda i: i.key)
def test_item_is_built(item, tmp_path):
    problems = M.problems(item, tmp_path)
    assert not problems, f"{item.key} ({item.what}) is not built:\n  " + "\n  ".join(problems)


# ------------------------------------------------------------------ the inventory

def test_every_domino_cell_of_the_adder_has_a_logic_function():
    from amrail.logic.functions import CELLS
    assert {c.logic for c in M.DOMINO_CELLS} == set(CELLS)
    assert set(A.ADDER_LOGIC) <= set(CELLS)


ADDERS_OWN = ["i3", "manchester3or", "carry_select"]


def test_only_the_input_gate_and_the_adders_own_cells_have_no_d2_form_and_domino_md_says_why():
    single = [c.logic for c in M.DOMINO_CELLS if c.forms != ("d1", "d2")]
    assert single == ADDERS_OWN + ["input_gate"]
    assert all(c.forms == ("d1",) for c in M.DOMINO_CELLS if c.logic in single)
    text = (REPO / "docs" / "domino.md").read_text()
    assert re.search(r"input gate[^\n]*\n?[^\n]*no D2|D2[^.]*input gate", text, re.I | re.S), \
        "docs/domino.md must say why the input gate has no D2 form"
    flat = " ".join(text.split())
    assert re.search(r"`i3`, `manchester3or` and `carry_select` \([^)]*\) have no D2 form: the adder is D1 "
                     r"throughout", flat), "docs/domino.md must say why the adder's own cells have no D2 form"


def test_item_keys_are_unique_and_releases_known():
    keys = [i.key for i in ITEMS]
    assert len(keys) == len(set(keys))
    assert {i.release for i in ITEMS} <= set(unmet.RELEASES)
    assert len(M.cell_items()) == 24


def test_every_check_is_written_or_named_in_an_amrail_module():
    for i in ITEMS:
        mod, _, fn = i.check.partition(":")
        assert mod.startswith("amrail.") and fn.isidentifier(), i
    assert M.resolve("amrail.mission:cell_view_problems") is M.cell_view_problems
    assert M.resolve("amrail.mission:nokit_check") is None
    assert M.resolve("amrail.nokit_module:check") is None


def test_an_item_names_cells_it_lacks_and_a_check_not_written(tmp_path):
    item = M.Item("x", "2", "x", "amrail.nokit_module:check", cells=("inv_1", "nokit_d1"))
    got = M.problems(item, tmp_path)
    assert got == ["needs 1 cell(s) the library lacks: nokit_d1",
                   "its check amrail.nokit_module:check is not written yet"], got
    assert M.problems(M.Item("y", "2", "y", "amrail.mission:ci_block_problems", cells=("inv_1",)),
                      tmp_path) == M.ci_block_problems(workdir=tmp_path)


def test_halves_realise_a_dual_rail_cell():
    assert M.realised_by("and2_d1", {"and2_d1"}) == ("and2_d1",)
    assert M.realised_by("and2_d1", {"and2_d1_h", "and2_d1_l"}) == ("and2_d1_h", "and2_d1_l")
    assert M.realised_by("and2_d1", {"and2_d1_h"}) == ()


def test_one_part_per_output_realises_the_gpk():
    parts = {"gpk_d1_g", "gpk_d1_p", "gpk_d1_k"}
    assert M.realised_by("gpk_d1", parts) == ("gpk_d1_g", "gpk_d1_p", "gpk_d1_k")
    for gone in sorted(parts):
        assert M.realised_by("gpk_d1", parts - {gone}) == (), gone
    assert M.realised_by("and2_d1", {"and2_d1_g", "and2_d1_p", "and2_d1_k"}) == ()   # no triple


# ------------------------------------------------------------------ the cell-view check

@pytest.mark.needs("magic", "$PDK_ROOT")
def test_cell_view_check_passes_on_a_primitive(tmp_path):
    assert M.cell_view_problems("inv_1", workdir=tmp_path) == []


def _views():
    return {"lef": (REPO / "lef" / "amrail.lef").read_text(),
            "libs": {c: p.read_text() for c, p in M.shipped_libs().items()},
            "verilog": (REPO / "verilog" / "amrail.v").read_text()}


def _without_macro(text: str, name: str) -> str:
    out, n = re.subn(rf"^MACRO {name}\n.*?^END {name}\n", "", text, flags=re.S | re.M)
    assert n == 1
    return out


def _without_lib_cell(text: str, name: str) -> str:
    out, n = re.subn(rf'^  cell \("{name}"\) {{\n.*?^  }}\n', "", text, flags=re.S | re.M)
    assert n == 1
    return out


def _without_module(text: str, name: str) -> str:
    out, n = re.subn(rf"^module {name} \(.*?^endmodule\n", "", text, flags=re.S | re.M)
    assert n == 1
    return out


PLANTS = ["lef", *(f"lib-{c}" for c in M.shipped_libs()), "verilog", "cdl"]


@pytest.mark.parametrize("plant", PLANTS)
def test_cell_view_check_names_the_one_view_missing(plant, tmp_path):
    """inv_1 with one view removed (one corner's Liberty, for the Liberty) gives exactly one
    finding, naming that view; the same check on the committed views gives none."""
    v, full = _views(), "amrail__inv_1"
    cdl = tmp_path / "cells"
    cdl.mkdir()
    (cdl / "inv_1.cdl").write_text((REPO / "cells" / "inv_1.cdl").read_text())
    kw = dict(workdir=tmp_path, lef_text=v["lef"], lib_texts=dict(v["libs"]), verilog_text=v["verilog"],
              cdl_dir=cdl, build=False)
    assert M.cell_view_problems("inv_1", **kw) == []
    if plant == "lef":
        kw["lef_text"] = _without_macro(v["lef"], full)
    elif plant.startswith("lib-"):
        corner = plant[4:]
        kw["lib_texts"][corner] = _without_lib_cell(v["libs"][corner], full)
    elif plant == "verilog":
        kw["verilog_text"] = _without_module(v["verilog"], full)
    else:
        (cdl / "inv_1.cdl").write_text((REPO / "cells" / "inv_1.cdl").read_text().replace(full, "amrail__inv_x"))
    got = M.cell_view_problems("inv_1", **kw)
    assert len(got) == 1, got
    word = {"lef": "LEF macro", "verilog": "Verilog model", "cdl": "hand CDL"}.get(plant, plant[4:])
    assert word in got[0] and full in got[0], got


def test_cell_view_check_on_a_cell_not_in_the_library(tmp_path):
    got = M.cell_view_problems("nokit_d1", workdir=tmp_path)
    assert got[0].startswith("not in the library")
    assert len(got) == 1 + 1 + len(M.shipped_libs()) + 1 + 1, got   # library, LEF, Libs, Verilog, CDL


def test_build_writes_only_registered_cells(tmp_path):
    from amrail.build import write_library
    with pytest.raises(ValueError, match="nokit_d1"):
        write_library(tmp_path, names=["nokit_d1"], log=lambda *_: None)


# ------------------------------------------------------------------ the timing-view check

def _clocked_inv(text: str) -> str:
    """The inv_1 cell of a Liberty with its input renamed clk, made a clock pin."""
    cell = re.search(r'^  cell \("amrail__inv_1"\) \{\n.*?^  \}\n', text, re.S | re.M).group(0)
    new = cell.replace('pin ("A") {', 'pin ("clk") {\n      clock : true;').replace('related_pin : "A"', 'related_pin : "clk"')
    assert new != cell
    return text.replace(cell, new)


@pytest.mark.parametrize("plant", ["clock attribute", "arc from clk"])
@pytest.mark.parametrize("corner", list(M.shipped_libs()))
def test_timing_view_check_names_the_one_arc_or_clock_missing(corner, plant, tmp_path):
    libs = {c: _clocked_inv(p.read_text()) for c, p in M.shipped_libs().items()}
    kw = dict(workdir=tmp_path, names=["inv_1"], library={"inv_1"})
    assert M.timing_view_problems(lib_texts=libs, **kw) == []
    if plant == "clock attribute":
        libs[corner] = libs[corner].replace("clock : true;", "", 1)
    else:
        libs[corner] = re.sub(r'(amrail__inv_1.*?)related_pin : "clk"', r'\1related_pin : "B"',
                              libs[corner], count=1, flags=re.S)
        libs[corner] = re.sub(r'(amrail__inv_1.*?)related_pin : "clk"', r'\1related_pin : "B"',
                              libs[corner], count=1, flags=re.S)
    got = M.timing_view_problems(lib_texts=libs, **kw)
    assert len(got) == 1 and got[0].startswith(f"{corner}: amrail__inv_1"), got
    assert ("clock : true" if plant == "clock attribute" else "no timing arc from clk") in got[0], got


# ------------------------------------------------------------------ the adder netlist check

ADDER_LIBRARY = {f"{c}_d1" for c in A.ADDER_LOGIC} | {"inv_1"}
NETLIST_PLANTS = {
    "port width": ("input [7:0] a, b;", "input [7:0] a;\n  input [6:0] b;"),
    "port direction": ("output cout_h, cout_l;", "output cout_h;\n  input cout_l;"),
    "port name": ("cout_l", "cout_n"),
    "a cell outside the library": ("amrail__inv_1 u_inv", "sky130_fd_sc_hs__inv_1 u_inv"),
    "a logic cell missing": ("amrail__i3_d1 u_i3 (", "amrail__g70_d1 u_i3 ("),
}


def test_adder_netlist_check_passes_on_a_complete_netlist(tmp_path):
    assert A.netlist_problems(workdir=tmp_path, netlist=CASES / "adder8_ports.v", library=ADDER_LIBRARY) == []


@pytest.mark.parametrize("plant", list(NETLIST_PLANTS))
def test_adder_netlist_check_names_the_one_fault(plant, tmp_path):
    old, new = NETLIST_PLANTS[plant]
    text = (CASES / "adder8_ports.v").read_text()
    assert text.count(old) >= 1
    bad = tmp_path / "amrail_adder8.v"
    bad.write_text(text.replace(old, new))
    got = A.netlist_problems(workdir=tmp_path, netlist=bad, library=ADDER_LIBRARY)
    assert len(got) == 1, got
    want = {"port width": "port b", "port direction": "port cout_l", "port name": "ports",
            "a cell outside the library": "sky130_fd_sc_hs__inv_1",
            "a logic cell missing": "no instance of the i3 cell"}[plant]
    assert want in got[0], got


def test_adder_netlist_check_without_a_netlist(tmp_path):
    assert A.netlist_problems(workdir=tmp_path, netlist=tmp_path / "amrail_adder8.v") == \
        ["no structural netlist amrail_adder8.v under block/"]


# ------------------------------------------------------------------ the CI-block check

def test_ci_block_check_names_the_one_primitive_missing(tmp_path):
    text = (REPO / "block" / "amrail_demo.v").read_text()
    assert not [p for p in M.ci_block_problems(workdir=tmp_path) if "__inv_1" in p]
    bad = tmp_path / "amrail_demo.v"
    bad.write_text(re.sub(r"^ *amrail__inv_1 [^\n]*\n", "", text, flags=re.M))
    extra = set(M.ci_block_problems(workdir=tmp_path, verilog=bad)) - set(M.ci_block_problems(workdir=tmp_path))
    assert extra == {"amrail_demo.v has no instance of amrail__inv_1"}, extra


# ------------------------------------------------------------------ the unmet list by release

def test_unmet_prints_rows_by_release_with_counts():
    rows = unmet.load()
    text = unmet.table(rows)
    for rel, n in unmet.counts(rows).items():
        assert f"{unmet.RELEASES[rel]} ({n}):" in text
    assert sum(unmet.counts(rows).values()) == len(rows)


def test_readme_status_takes_its_counts_from_the_unmet_list():
    readme = " ".join((REPO / "README.md").read_text().split())
    assert unmet.status(unmet.load()) in readme, unmet.status(unmet.load())


def test_every_item_not_built_stands_in_the_unmet_list():
    """The strict expected failures already make a run fail on an item that is neither built
    nor listed; this names such items without running their checks: every item whose check is
    not written, or whose cells the library lacks, has its test in a row."""
    listed = {t for r in unmet.load() for t in r.tests}
    lacking = [i.key for i in ITEMS
               if (M.resolve(i.check) is None or M.missing_cells(i.cells)
                   or (i.check.endswith("cell_view_problems") and M.missing_cells(i.args)))
               and f"tests/test_mission.py::test_item_is_built[{i.key}]" not in listed]
    assert not lacking, f"items not built and not in unmet.toml: {lacking}"
