"""The one list of figures amrail has not met yet: ``unmet.toml`` at the repository root.

Each row names the figure, its target, the value measured now, the release it belongs to and
the tests that measure it.  Besides the figures not met, the list holds every item of the mission
not built yet (``amrail.mission``: cells, proofs, blocks); it is empty only when all are.
Those tests still run, as strict expected failures (``amrail.pytest_policy``): a listed test
that passes fails the run, so a row leaves the list the moment its figure is met.

    python -m amrail.unmet               print the list by release, with a count per release
                                         (.ci/run prints it at its end)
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
FIELDS = ("figure", "target", "measured", "release", "tests")

# The releases, in order: a row belongs to one of them.
RELEASES = {
    "1": "Release 1: primitives",
    "2": "Release 2: solved domino cells with proofs and keeper tests",
    "3": "Release 3: the 8-bit adder block placed and routed in OpenROAD",
    "next": "After the 8-bit block: the 16-bit carry-select variant and single-rail carries",
}


class UnmetError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    figure: str
    target: str
    measured: str
    release: str
    tests: tuple[str, ...]


def load(path: str | Path = DEFAULT) -> list[Row]:
    """The rows of the list; UnmetError when the file is missing or is not TOML (naming the
    line), when it holds anything but ``[[unmet]]`` rows, or when a row lacks a field."""
    path = Path(path)
    if not path.is_file():
        raise UnmetError(f"no list of unmet figures at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise UnmetError(f"{path}: not TOML: {e}") from None
    extra = sorted(set(data) - {"unmet"})
    if extra:
        raise UnmetError(f"{path}: keys {extra} outside an [[unmet]] row (a row's header missing?)")
    table = data.get("unmet", [])
    if not isinstance(table, list) or not all(isinstance(r, dict) for r in table):
        raise UnmetError(f"{path}: 'unmet' must be a list of [[unmet]] rows")
    rows = []
    for i, r in enumerate(table):
        lack = [f for f in FIELDS if not r.get(f)]
        extra = sorted(set(r) - set(FIELDS))
        if lack or extra:
            raise UnmetError(f"{path}: row {i + 1} lacks {lack} / has unknown fields {extra}")
        if isinstance(r["tests"], str) or not all(isinstance(t, str) and "::" in t for t in r["tests"]):
            raise UnmetError(f"{path}: row {i + 1}: tests must be a list of pytest node ids")
        if r["release"] not in RELEASES:
            raise UnmetError(f"{path}: row {i + 1}: release {r['release']!r} is not one of {list(RELEASES)}")
        rows.append(Row(r["figure"], r["target"], r["measured"], r["release"], tuple(r["tests"])))
    return rows


def counts(rows: list[Row]) -> dict[str, int]:
    """Rows per release, in release order (releases without a row left out)."""
    return {k: n for k in RELEASES if (n := sum(r.release == k for r in rows))}


def status(rows: list[Row]) -> str:
    """One sentence with the counts, as the README's status paragraph states them."""
    if not rows:
        return "The list of unmet figures is empty."
    per = "; ".join(f"{RELEASES[k].split(':')[0]}: {n}" for k, n in counts(rows).items())
    return f"The list of unmet figures (`make unmet`) holds {len(rows)} rows ({per})."


def table(rows: list[Row]) -> str:
    if not rows:
        return "Unmet figures: none."
    out = [f"Unmet figures ({len(rows)}, from unmet.toml):"]
    k = 0
    for rel, n in counts(rows).items():
        out += ["", f"{RELEASES[rel]} ({n}):"]
        for r in (r for r in rows if r.release == rel):
            k += 1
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
