"""The one list of figures amrail has not met yet: ``unmet.toml`` at the repository root.

Each row names the figure, its target, the value measured now and the tests that measure it.
Those tests still run, as strict expected failures (``amrail.pytest_policy``): a listed test
that passes fails the run, so a row leaves the list the moment its figure is met.

    python -m amrail.unmet               print the list (.ci/run prints it at its end)
    python -m amrail.unmet --require-empty
                                         exit 1 while the list holds a row (make release)
"""
from __future__ import annotations

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

DEFAULT = Path(__file__).resolve().parents[2] / "unmet.toml"
FIELDS = ("figure", "target", "measured", "tests")


class UnmetError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    figure: str
    target: str
    measured: str
    tests: tuple[str, ...]


def load(path: str | Path = DEFAULT) -> list[Row]:
    """The rows of the list; UnmetError when the file is missing or a row lacks a field."""
    path = Path(path)
    if not path.is_file():
        raise UnmetError(f"no list of unmet figures at {path}")
    data = tomllib.loads(path.read_text())
    rows = []
    for i, r in enumerate(data.get("unmet", [])):
        lack = [f for f in FIELDS if not r.get(f)]
        extra = sorted(set(r) - set(FIELDS))
        if lack or extra:
            raise UnmetError(f"{path}: row {i + 1} lacks {lack} / has unknown fields {extra}")
        if isinstance(r["tests"], str) or not all(isinstance(t, str) and "::" in t for t in r["tests"]):
            raise UnmetError(f"{path}: row {i + 1}: tests must be a list of pytest node ids")
        rows.append(Row(r["figure"], r["target"], r["measured"], tuple(r["tests"])))
    return rows


def table(rows: list[Row]) -> str:
    if not rows:
        return "Unmet figures: none."
    out = [f"Unmet figures ({len(rows)}, from unmet.toml):"]
    for k, r in enumerate(rows, 1):
        out += [f"{k}. {r.figure}", f"   target:   {r.target}", f"   measured: {r.measured}",
                "   tests:    " + "\n             ".join(r.tests)]
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m amrail.unmet")
    ap.add_argument("--file", type=Path, default=DEFAULT)
    ap.add_argument("--require-empty", action="store_true",
                    help="exit 1 while the list holds a row (no release is cut then)")
    a = ap.parse_args(argv)
    try:
        rows = load(a.file)
    except UnmetError as e:
        print(e, file=sys.stderr)
        return 2
    print(table(rows))
    if a.require_empty and rows:
        print(f"refused: {len(rows)} unmet figure(s) listed in {a.file}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
