"""The engine knows nothing of the library, the benches or the checks: ``engine.py``,
``place/`` and ``route/`` import no module of ``cells/``, ``char/`` or ``verify/`` (read from
the source, every import statement at any depth), so that checking and reporting sit above
the engine (``amrail.engine_report``, ``verify.engine_cells``) and no module circle runs
through it."""
from __future__ import annotations

import ast
from pathlib import Path

import pytest

SRC = Path(__file__).resolve().parents[1] / "src" / "amrail"
ENGINE = [SRC / "engine.py", *sorted((SRC / "place").glob("*.py")), *sorted((SRC / "route").glob("*.py"))]
ABOVE = ("cells", "char", "verify")


def imported(path: Path, root: Path = SRC) -> set[str]:
    """Every amrail module ``path`` (under the package folder ``root``) imports, as dotted
    names (relative imports resolved); a file missing or that is not Python raises, naming
    it (and the line)."""
    pkg = ["amrail"] + list(path.relative_to(root).parent.parts)
    out = set()
    for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
        if isinstance(node, ast.ImportFrom):
            base = pkg[:len(pkg) - node.level + 1] if node.level else []
            mod = ".".join(base + ([node.module] if node.module else []))
            out |= {mod} | {f"{mod}.{a.name}" for a in node.names}
        elif isinstance(node, ast.Import):
            out |= {a.name for a in node.names}
    return {m for m in out if m.split(".")[0] == "amrail"}


def above(mods: set[str]) -> list[str]:
    return sorted(m for m in mods if len(m.split(".")) > 1 and m.split(".")[1] in ABOVE)


@pytest.mark.parametrize("path", ENGINE, ids=[str(p.relative_to(SRC)) for p in ENGINE])
def test_engine_imports_nothing_above_it(path):
    assert above(imported(path)) == []


def test_the_check_sees_an_import_from_above(tmp_path):
    """A copy of route/model.py that imports the checks and the library inside a function,
    relatively, is caught; the copy without them is not."""
    root = tmp_path / "amrail"
    copy = root / "route" / "model.py"
    copy.parent.mkdir(parents=True)
    text = (SRC / "route" / "model.py").read_text()
    copy.write_text(text)
    assert above(imported(copy, root)) == []
    copy.write_text(text + "\n\ndef _f():\n    from ..verify import density\n    from ..cells.chain import LC\n")
    assert above(imported(copy, root)) == ["amrail.cells.chain", "amrail.cells.chain.LC",
                                           "amrail.verify", "amrail.verify.density"]
