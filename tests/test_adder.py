"""The structural 8-bit adder (block/amrail_adder8.v, amrail.block.adder): its netlist check on
the committed netlist and on copies with one planted fault each, its Icarus run on all 2^17
vectors, the same run on a copy with two wires crossed (a deliberate test bug,
tests/cases/adder/swap_two_wires.patch) and on broken testbench or netlist copies, the planned
cells' Verilog models, and the inventory of reports/adder.md."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from amrail.block import adder as A
from amrail.cells.domino import PLANNED
from amrail.cells.registry import all_cells
from amrail.writer import verilog

from patches import apply as apply_patch

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "adder"
SWAP = CASES / "swap_two_wires.patch"
NETLIST_TEXT = A.NETLIST.read_text()
TB_TEXT = A.TESTBENCH.read_text()
SUBSET = 4096          # vectors of the cheap runs on broken copies

needs_icarus = pytest.mark.needs("iverilog", "vvp")


def _copy(tmp_path: Path, text: str, name: str = "amrail_adder8.v") -> Path:
    p = tmp_path / name
    p.write_text(text)
    return p


def _swapped(tmp_path: Path) -> Path:
    return _copy(tmp_path, apply_patch(NETLIST_TEXT, SWAP.read_text()))


# ------------------------------------------------------------------ Icarus


# The committed netlist on all 2^17 vectors: tests/test_mission.py::test_item_is_built[adder8_icarus]
# (amrail.block.adder.icarus_problems: 131072 vectors run, none wrong, no precharge failure).


def test_swap_patch_is_a_deliberate_test_bug_that_crosses_two_wires():
    text = SWAP.read_text()
    assert re.match(r"# Deliberate test bug", text), "the patch's first line must say what it is"
    copy = apply_patch(NETLIST_TEXT, text)
    old, new = NETLIST_TEXT.splitlines(), copy.splitlines()
    assert len(old) == len(new)
    changed = [(a, b) for a, b in zip(old, new) if a != b]
    assert len(changed) == 2
    # the two lines trade one net each: the same nets, on other instances
    assert sorted(re.findall(r"\((\w+)\)", changed[0][0] + changed[1][0])) == \
        sorted(re.findall(r"\((\w+)\)", changed[0][1] + changed[1][1]))


@needs_icarus
def test_icarus_swapped_wire_copy_gives_wrong_vectors(tmp_path):
    copy = _swapped(tmp_path)
    # the static check cannot see two crossed wires of the same kind: the simulation must
    assert A.netlist_problems(workdir=tmp_path, netlist=copy) == []
    r = A.icarus_run(workdir=tmp_path / "run", netlist=copy, vectors=SUBSET)
    assert r.vectors == SUBSET and r.wrong > 0, r
    assert any(f"{r.wrong} of {SUBSET} vectors give a wrong" in p for p in r.problems), r.problems
    assert A.icarus_problems(workdir=tmp_path / "again", netlist=copy, vectors=SUBSET) == r.problems


@needs_icarus
def test_icarus_subset_on_the_committed_netlist_passes(tmp_path):
    r = A.icarus_run(workdir=tmp_path, vectors=SUBSET)
    assert (r.problems, r.vectors, r.wrong, r.precharge_fail) == ([], SUBSET, 0, 0)


# a testbench copy -> what the finding must say
SUMMARY = r'    $display("RESULT vectors=%0d wrong=%0d precharge_fail=%0d", v, wrong, pre);'
TB_GARBLES = {
    "no summary line": (SUMMARY, "", "0 summary lines"),
    "two summary lines": (SUMMARY, SUMMARY + "\n" + SUMMARY, "2 summary lines"),
    "a garbled summary line": (r'"RESULT vectors=%0d wrong=%0d precharge_fail=%0d", v, wrong, pre',
                               r'"RESULT vectors=%0d wrong=%0d", v, wrong', "0 summary lines"),
    "a vector short": ("for (v = 0; v < n; v = v + 1)", "for (v = 0; v < n - 1; v = v + 1)",
                       f"{SUBSET - 1} vectors run, not {SUBSET}"),
    "a precharge left high": ("      clk = 1'b0;\n      #1;\n      x = v",
                              "      clk = 1'b1;\n      #1;\n      x = v", "precharges leave an output rail"),
    "a testbench that does not compile": ("integer n, v, wrong, pre;", "integer n, v, wrong;",
                                          "compile failed"),
}


@needs_icarus
@pytest.mark.parametrize("garble", list(TB_GARBLES))
def test_icarus_broken_testbench_gives_a_finding(garble, tmp_path):
    old, new, want = TB_GARBLES[garble]
    assert TB_TEXT.count(old) == 1
    tb = _copy(tmp_path, TB_TEXT.replace(old, new), "tb.v")
    r = A.icarus_run(workdir=tmp_path / "run", vectors=SUBSET, testbench=tb)
    assert r.problems, r
    assert any(want in p for p in r.problems), r.problems


@needs_icarus
def test_icarus_netlist_that_does_not_compile_gives_a_finding(tmp_path):
    old = ".b_h(B1_h), .g(GPK1_g));"
    assert NETLIST_TEXT.count(old) == 1
    bad = _copy(tmp_path, NETLIST_TEXT.replace(old, ".b_h(B1_hx), .g(GPK1_g));"))
    got = A.icarus_problems(workdir=tmp_path / "run", netlist=bad, vectors=SUBSET)
    assert len(got) == 1 and "compile failed" in got[0] and "B1_hx" in got[0], got


def test_icarus_without_the_tools_gives_a_finding(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    got = A.icarus_problems(workdir=tmp_path / "run", vectors=SUBSET)
    assert len(got) == 1 and "could not run" in got[0] and "iverilog" in got[0], got


def test_icarus_without_a_model_file_gives_a_finding(tmp_path):
    r = A.icarus_run(workdir=tmp_path, vectors=SUBSET,
                     models=(A.MODELS[0], tmp_path / "amrail_planned.v"))
    assert r.vectors is None and len(r.problems) == 1 and "amrail_planned.v" in r.problems[0]


@pytest.mark.parametrize("n", [0, A.ALL_VECTORS + 1])
def test_icarus_vector_count_out_of_range_is_refused(n, tmp_path):
    with pytest.raises(ValueError):
        A.icarus_run(workdir=tmp_path, vectors=n)


# ------------------------------------------------------------------ the netlist check


def test_netlist_check_passes_on_the_committed_netlist(tmp_path):
    assert A.netlist_problems(workdir=tmp_path) == []


def test_committed_netlist_uses_d1_forms_and_planned_cells():
    cells = {m[len("amrail__"):] for m, _ in A.instances(A._strip_comments(NETLIST_TEXT))}
    assert not [c for c in cells if "_d2" in c]
    assert cells & set(PLANNED), "the adder uses the planned cells"
    assert "tielo" in cells


# plant -> (old text, new text, what the one finding says)
NETLIST_PLANTS = {
    "an unconnected input": ("u_gpk1_g    (.clk(clk), .a_h(A1_h), .b_h(B1_h), .g(GPK1_g));",
                             "u_gpk1_g    (.clk(clk), .a_h(A1_h), .g(GPK1_g));",
                             "u_gpk1_g (amrail__gpk_d1_g_x4) leaves port b_h unconnected"),
    "a port the cell lacks": ("u_gpk1_g    (.clk(clk), .a_h(A1_h), .b_h(B1_h), .g(GPK1_g));",
                              "u_gpk1_g    (.clk(clk), .a_h(A1_h), .b_h(B1_h), .c_h(A1_h), .g(GPK1_g));",
                              "u_gpk1_g (amrail__gpk_d1_g_x4) connects port c_h, which the cell lacks"),
    "a cell neither built nor planned": ("amrail__sum_select_d1_x4     u_sum5 ", "amrail__nocell_d1            u_sum5 ",
                                         "instance u_sum5 is a amrail__nocell_d1, not an amrail library cell"),
    "two drivers": ("  amrail__tielo             u_tielo     (.LO(tie_lo));\n",
                    "  amrail__tielo             u_tielo     (.LO(tie_lo));\n"
                    "  amrail__tielo             u_tielo2    (.LO(G31_h));\n",
                    "net G31_h is driven by 2 outputs"),
    "an input driven by nothing": ("  wire tie_lo;\n  wire Cin_h, Cin_l;",
                                   "  wire tie_lo, spare;\n  wire Cin_h, Cin_l;", None),
    "a constant on a pin": (".gin_h(tie_lo), .g0(Cin_h), .p0(tie_lo),",
                            ".gin_h(tie_lo), .g0(Cin_h), .p0(1'b0),", "u_mc1_h.p0 takes the constant 1'b0"),
    "an undeclared net": (".b_h(B1_h), .g(GPK1_g));", ".b_h(B1_hx), .g(GPK1_g));",
                          "u_gpk1_g.b_h connects the undeclared net B1_hx"),
    "a bus whole on a pin": (".x(a[0])", ".x(a)", "u_in_a1.x connects the 8-bit bus a whole"),
    "an assign": ("endmodule", "  assign spare_net = 1'b0;\nendmodule", "holds 'assign'"),
}


def _planted(plant: str) -> str:
    old, new, _ = NETLIST_PLANTS[plant]
    assert NETLIST_TEXT.count(old) == 1, plant
    text = NETLIST_TEXT.replace(old, new)
    if plant == "an input driven by nothing":
        old2 = "u_gpk1_g    (.clk(clk), .a_h(A1_h), .b_h(B1_h), .g(GPK1_g));"
        assert text.count(old2) == 1
        text = text.replace(old2, "u_gpk1_g    (.clk(clk), .a_h(A1_h), .b_h(spare), .g(GPK1_g));")
    return text


@pytest.mark.parametrize("plant", list(NETLIST_PLANTS))
def test_netlist_check_names_the_one_planted_fault(plant, tmp_path):
    bad = _copy(tmp_path, _planted(plant))
    got = A.netlist_problems(workdir=tmp_path, netlist=bad)
    want = NETLIST_PLANTS[plant][2] or "net spare is driven by nothing, read by u_gpk1_g.b_h"
    assert len(got) == 1, got
    assert want in got[0], got


def test_netlist_check_reads_the_ports_from_the_verilog_models(tmp_path):
    # a model file without the planned cells: every planned instance is a finding
    got = A.netlist_problems(workdir=tmp_path, models=A.read_models(A.MODELS[:1])[0])
    planned = sorted({m for m, _ in A.instances(A._strip_comments(NETLIST_TEXT))
                      if m[len("amrail__"):] in PLANNED})
    assert planned and all(any(m in p and "no Verilog model" in p for p in got) for m in planned), got


def test_netlist_check_without_the_planned_models_file(tmp_path, monkeypatch):
    monkeypatch.setattr(A, "MODELS", (A.MODELS[0], tmp_path / "amrail_planned.v"))
    got = A.netlist_problems(workdir=tmp_path)
    assert got and got[0].startswith("no Verilog models") and "amrail_planned.v" in got[0], got


def _cells_of_netlist() -> list[str]:
    return [m[len("amrail__"):] for m, _ in A.instances(A._strip_comments(NETLIST_TEXT))]


def _without(cells: list[str], *gone: str) -> list[str]:
    """``cells`` less one instance of each of ``gone``, an x1 cell name standing for its drive
    variants too (amrail.cells.drive)."""
    from amrail.cells.drive import base_of
    out = list(cells)
    for c in gone:
        out.remove(next(x for x in out if base_of(x) == c))
    return out


def test_logic_present_counts_the_parts():
    from amrail.cells.drive import base_of
    cells = _cells_of_netlist()
    assert set(A.ADDER_LOGIC) <= A.logic_present(cells)
    # a drive variant counts as its x1 cell
    assert A.logic_present(cells) == A.logic_present([base_of(c) for c in cells])
    assert "h8" not in A.ADDER_LOGIC and "i3" in A.ADDER_LOGIC and "carry_select" in A.ADDER_LOGIC
    # the adder's g3 and h4 gates: one full copy (G3:1, H4:1; G7:5 a second g3 gate only), so
    # G3H4I4 is there and H8 is not; one h4 rail less and G3H4I4 is gone
    got = A.logic_present(cells)
    assert "g3h4i4" in got and "h8" not in got
    assert "g3h4i4" not in A.logic_present(_without(cells, "h4_d1_h"))
    # a second copy of the h4 gates makes H8 (the same gates on the upper nibble)
    assert "h8" in A.logic_present(cells + ["h4_d1_h", "h4_d1_l"])
    # the one i4 gate (I8:5) one rail short: I8:5 is not there, G3H4I4 still is
    got = A.logic_present(_without(cells, "i4_d1_l"))
    assert "g3h4i4" in got and "i4" not in got
    # I3:1 is its own cell: without its h rail it is not there
    got = A.logic_present(_without(cells, "i3_d1_h"))
    assert "i3" not in got and "i4" in got
    # the OR carry-in chain without its l rail is not there; the plain chains still are
    got = A.logic_present(_without(cells, "manchester3or_d1_l"))
    assert "manchester3or" not in got and "manchester3" in got
    # the carry out and the OR2 of G^1_3:0 are one instance each
    assert "carry_select" not in A.logic_present(_without(cells, "carry_select_d1"))
    assert "or2" not in A.logic_present(_without(cells, "or2_d1"))
    # a GPK without its k part is no GPK
    assert "gpk" not in A.logic_present([c for c in cells if base_of(c) != "gpk_d1_k"])
    # the stand-in names of a test library count by name
    assert A.logic_present(["h8_d1", "sum_select_d2"]) == {"h8", "sum_select"}


def test_apply_patch_refuses_a_hunk_that_does_not_match():
    diff = SWAP.read_text().replace("G4_0c0_h),\n+", "G4_0c0_x),\n+", 1)
    assert diff != SWAP.read_text()
    with pytest.raises(ValueError):
        apply_patch(NETLIST_TEXT, diff)
    with pytest.raises(ValueError):
        apply_patch(NETLIST_TEXT, "# no diff here\n")


# ------------------------------------------------------------------ the planned cells' models


def test_planned_verilog_is_current_and_holds_the_planned_cells_only():
    path = REPO / "verilog" / "amrail_planned.v"
    assert path.is_file(), "run: python -m amrail.writer.verilog --planned"
    text = path.read_text()
    assert text == verilog.planned_library(), \
        "verilog/amrail_planned.v is stale: python -m amrail.writer.verilog --planned"
    assert text.startswith(verilog.PLANNED_HEADER) and "no layout yet" in text.splitlines()[0]
    modules = set(re.findall(r"^module amrail__(\w+) \(", text, re.M))
    assert modules == set(PLANNED)
    assert not modules & {c.name for c in all_cells()}
    # the built cells' file holds no planned cell
    built = set(re.findall(r"^module amrail__(\w+) \(", (REPO / "verilog" / "amrail.v").read_text(), re.M))
    assert not built & set(PLANNED)


def test_writer_planned_flag_writes_the_planned_file(tmp_path):
    out = tmp_path / "p.v"
    assert verilog.main(["--planned", "--out", str(out)]) == 0
    assert out.read_text() == verilog.planned_library()
    assert verilog.main(["--out", str(tmp_path / "b.v")]) == 0
    assert (tmp_path / "b.v").read_text() == verilog.library()


# ------------------------------------------------------------------ inventory and report


def test_inventory_counts_every_instance_with_its_transistors():
    rows = A.inventory()
    assert sum(r.count for r in rows) == len(_cells_of_netlist())
    by = {r.cell: r for r in rows}
    assert by["tielo"].count == 1 and by["tielo"].transistors == 2 and by["tielo"].keepers == 0
    assert by["input_gate_d1_x4"].count == 17 and by["sum_select_d1_x4"].count == 8
    assert {c for c, r in by.items() if r.planned} == set(by) & set(PLANNED)
    assert all(r.transistors > 0 for r in rows)
    # every domino cell with a dynamic node carries keepers (pfets MKP_*)
    assert all(r.keepers > 0 for r in rows if r.cell.startswith(("g3_", "h4_", "sum_select", "i3_",
                                                                  "manchester3or_", "carry_select")))
    assert by["carry_select_d1_x4"].count == 1 and by["i3_d1_h_x4"].count == by["i3_d1_l_x4"].count == 1


def _inventory_section(text: str) -> str:
    return text.split("## Inventory", 1)[1].split("## Not reported yet", 1)[0]


def test_report_inventory_is_current():
    path = REPO / "reports" / "adder.md"
    assert path.is_file(), "run: python -m amrail.block.adder --report reports/adder.md"
    empty = A.IcarusResult(expected=A.ALL_VECTORS)
    now = A.report(empty, A.inventory(), "x")
    assert _inventory_section(path.read_text()) == _inventory_section(now), \
        "reports/adder.md is stale: python -m amrail.block.adder --report reports/adder.md"
    text = path.read_text()
    assert "131072 of 131072 vectors right (0 wrong), 0 precharge failures" in text
    assert "Table 2" in text and "| Sum Select | 8 | 8 |" in text and "606 in the paper" in text
