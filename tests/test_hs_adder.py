"""The static sky130hs anchor of the 8-bit adder (block/hs_adder8.v, amrail.block.hs_adder): one
full run (ORFS synthesis, cells, transistors, area, Icarus over all 2^17 vectors, OpenSTA), the
same Icarus run on a copy with two outputs crossed, the worst path picked from a report in either
order (tests/cases/hs_adder), and garbled or missing inputs failing with what and where."""
from __future__ import annotations

import re
import shutil
from collections import Counter
from pathlib import Path

import pytest

from amrail.block import hs_adder as H
from amrail.verify.tools import ToolError

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "hs_adder"
LOAD_PF = 0.00784              # four amrail inv_1 inputs
SLEW_NS = 0.05
TT = "tt_025C_1v80"     # the platform ships no hs Liberty at ss_100C_1v60

full_run = pytest.mark.needs("make", "yosys", "sta", "magic", "iverilog", "vvp",
                             "$FLOW_HOME", "$PDK_ROOT")


@pytest.fixture(scope="module")
def hs(tmp_path_factory):
    """One full run at tt, without wire."""
    return H.run(tmp_path_factory.mktemp("hs_adder"), LOAD_PF, SLEW_NS, corners=(TT,))


# ------------------------------------------------------------------ the full run


@full_run
def test_every_vector_right_in_icarus(hs):
    f = hs.function
    assert f.errors == []
    assert (f.vectors, f.wrong, f.right) == (H.ALL_VECTORS, 0, H.ALL_VECTORS)


@full_run
def test_icarus_catches_two_crossed_outputs(hs, tmp_path):
    text = hs.netlist.read_text()
    assert "s[0]" in text and "s[1]" in text
    crossed = tmp_path / "crossed.v"
    crossed.write_text(text.replace("s[0]", "@@").replace("s[1]", "s[0]").replace("@@", "s[1]"))
    f = H.function_check(crossed, hs.cell_models, tmp_path / "icarus", "crossed")
    assert f.errors == [] and f.vectors == H.ALL_VECTORS
    assert f.wrong > 0


@full_run
def test_cells_and_area(hs):
    assert sum(hs.cells.values()) > 0
    assert all(c.startswith(H.HS) for c in hs.cells)
    assert hs.area_um2 > 0


@full_run
def test_transistors_are_the_sum_of_the_cell_netlists(hs):
    # counted here apart from the module's reader: FET cards per .subckt of the extracted file
    text = hs.cell_netlists.read_text()
    per = {m.group(1): len(re.findall(r"^[XM]\S*\s.*\bsky130_fd_pr__[np]fet", m.group(2), re.M))
           for m in re.finditer(r"^\.subckt\s+(\S+)(.*?)^\.ends", text, re.M | re.S | re.I)}
    assert set(hs.cells) <= set(per)
    assert hs.transistors_per_cell == {c: per[c] for c in hs.cells}
    assert hs.transistors == sum(n * per[c] for c, n in hs.cells.items()) > 0


@full_run
def test_worst_path_runs_from_an_input_to_an_output(hs):
    r = hs.sta[TT]
    assert r.delay_ns > 0
    assert re.fullmatch(r"(?:a|b)\[[0-7]\]|cin", r.start), r.start
    assert re.fullmatch(r"s\[[0-7]\]|cout", r.end), r.end


@full_run
def test_wire_per_pin_slows_the_worst_path(hs, tmp_path):
    """The wire estimate the amrail bench puts on every net (2.241 fF per input pin) reaches
    OpenSTA: the same netlist with it is slower, and by less than a factor of two."""
    wired = H.sta_delay(hs.netlist, TT, LOAD_PF, SLEW_NS, tmp_path, wire_pf_per_pin=0.002241)
    assert hs.sta[TT].delay_ns < wired.delay_ns < 2 * hs.sta[TT].delay_ns


# ------------------------------------------------------------------ worst of a report


@pytest.mark.parametrize("name", ["worse_first.rpt", "worse_last.rpt"])
def test_worst_path_is_the_larger_delay_in_either_order(name):
    r = H.worst_path(CASES / name, TT)
    assert (r.delay_ns, r.start, r.end) == (1.3582, "b[0]", "cout")


# ------------------------------------------------------------------ garbled and missing inputs


def test_unparsed_netlist_statement_names_file_and_line():
    path = CASES / "unparsed_statement.v"
    with pytest.raises(H.ReadError, match=rf"{re.escape(str(path))}:12: cannot read statement"):
        H.cells(path)


def test_cdl_counts_multipliers_and_a_missing_cell_raises():
    cdl = CASES / "inverter_m2.cdl"
    assert H.transistors(Counter({"sky130_fd_sc_hs__inv_1": 3}), cdl) == 12
    with pytest.raises(H.ReadError, match=r"inverter_m2\.cdl: no \.subckt for sky130_fd_sc_hs__fa_1"):
        H.transistors(Counter({"sky130_fd_sc_hs__inv_1": 1, "sky130_fd_sc_hs__fa_1": 1}), cdl)


def test_report_without_arrival_line_names_the_report():
    with pytest.raises(H.ReadError, match=r"no_arrival\.rpt:2: path without one readable "
                                          r"'data arrival time' line"):
        H.worst_path(CASES / "no_arrival.rpt", TT)


@pytest.mark.needs("$FLOW_HOME", "$PDK_ROOT")
def test_sta_missing_from_path_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(ToolError, match=r"executable 'sta' not found on PATH"):
        H.sta_delay(REPO / "block" / "hs_adder8.v", TT, LOAD_PF, SLEW_NS, tmp_path / "sta")


@pytest.mark.needs("$PDK_ROOT")
def test_corner_without_hs_liberty_names_where_it_looked(tmp_path, monkeypatch):
    flow = tmp_path / "flow"
    (flow / "platforms" / "sky130hs" / "lib").mkdir(parents=True)
    (flow / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(flow))
    with pytest.raises(ToolError, match=rf"no sky130_fd_sc_hs Liberty for corner {TT} .*"
                                        r"platforms/sky130hs/lib holds none"):
        H.liberty(TT)
