"""The store of engine-solved cells (amrail.cells.solved): a drawing is used again only for the
very input that made it (the CDL and the engine's source), else the engine runs."""
from __future__ import annotations

import pickle
import shutil

import pytest

from amrail.cells import solved
from amrail.geom import Drawing, Rect


def _sources():
    return {str(f.relative_to(solved.REPO)) for f in solved.engine_sources()}


def test_the_key_covers_the_engine_and_nothing_it_does_not_run():
    src = _sources()
    for need in ("src/amrail/engine.py", "src/amrail/place/cpsat.py", "src/amrail/route/z3assign.py",
                 "src/amrail/route/maze.py", "src/amrail/rules.py", "src/amrail/template.py",
                 "src/amrail/pcell/fet.py", "src/amrail/cdl/reader.py"):
        assert need in src, need
    # the characterisation, the writers but GDS, and the library registry are not the engine's
    assert not [f for f in src if f.startswith(("src/amrail/char/", "src/amrail/block/"))], src
    assert "src/amrail/cells/solved.py" not in src


def _store(tmp_path, monkeypatch, cdl_text: str):
    cells = tmp_path / "cells"
    cells.mkdir(exist_ok=True)
    (cells / "nokit_d1.cdl").write_text(cdl_text)
    monkeypatch.setattr(solved, "CDL_DIR", cells)
    monkeypatch.setenv("AMRAIL_SOLVED", str(tmp_path / "store"))


def _fake_engine(calls):
    class Rep:
        sites = 3

        def line(self):
            return "fake"

    def build_cell(path):
        calls.append(path)
        d = Drawing("amrail__nokit_d1")
        d.add("li1", Rect(0, 0, 170, 170))
        return d, Rep()
    return build_cell


CDL = (".SUBCKT amrail__nokit_d1 A Y VGND VNB VPB VPWR\n"
       "MN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n"
       "MP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15\n.ENDS\n")


def test_a_stored_drawing_serves_the_same_input_only(tmp_path, monkeypatch):
    import amrail.engine
    calls = []
    monkeypatch.setattr(amrail.engine, "build_cell", _fake_engine(calls))
    _store(tmp_path, monkeypatch, CDL)
    first = solved.solve("nokit_d1")
    assert len(calls) == 1 and first.drawing.name == "nokit_d1" and first.transistors == 2
    again = solved.solve("nokit_d1")
    assert len(calls) == 1, "the same CDL and engine were solved twice"
    assert again.key == first.key
    # one character of the CDL changed: a new key, solved again, the old drawing gone
    _store(tmp_path, monkeypatch, CDL.replace("W=0.42", "W=0.43"))
    third = solved.solve("nokit_d1")
    assert len(calls) == 2 and third.key != first.key
    assert [p.name for p in (tmp_path / "store").glob("nokit_d1.*.pickle")] == [f"nokit_d1.{third.key}.pickle"]


def test_a_changed_engine_source_changes_the_key(tmp_path, monkeypatch):
    _store(tmp_path, monkeypatch, CDL)
    k0 = solved.key(solved.cdl_path("nokit_d1"))
    src = sorted(solved.engine_sources())
    copy = tmp_path / "pkg"
    shutil.copytree(solved.PACKAGE, copy / "amrail")
    monkeypatch.setattr(solved, "PACKAGE", copy / "amrail")
    monkeypatch.setattr(solved, "REPO", tmp_path)
    assert solved.key(solved.cdl_path("nokit_d1")) != k0    # other paths, other key
    k1 = solved.key(solved.cdl_path("nokit_d1"))
    z3 = copy / "amrail" / "route" / "z3assign.py"
    z3.write_text(z3.read_text() + "\n# one line more\n")
    assert solved.key(solved.cdl_path("nokit_d1")) != k1
    assert len(src) == len(solved.engine_sources())


def test_a_pickle_stored_under_another_key_is_not_read(tmp_path, monkeypatch):
    import amrail.engine
    calls = []
    monkeypatch.setattr(amrail.engine, "build_cell", _fake_engine(calls))
    _store(tmp_path, monkeypatch, CDL)
    store = tmp_path / "store"
    store.mkdir()
    stale = solved.Solved(Drawing("nokit_d1"), 99, 99, "stale", "0" * 20)
    (store / f"nokit_d1.{'0' * 20}.pickle").write_bytes(pickle.dumps(stale))
    s = solved.solve("nokit_d1")
    assert len(calls) == 1 and s.sites == 3 and s.line == "fake"


@pytest.mark.parametrize("name", ["and2_d1", "gpk_d2_p"])
def test_library_cells_have_their_cdl(name):
    assert solved.cdl_path(name).is_file()
