"""Writers of the committed views (GDS, LEF, Liberty, Verilog)."""


def stale_lines(committed: str, regenerated: str, most: int = 10) -> list[str]:
    """The regeneration gate of a committed view: the lines where it differs from a fresh
    one (empty: equal, to the byte), at most ``most`` of them, as '-old / +new' pairs."""
    if committed == regenerated:
        return []
    a, b = committed.splitlines(), regenerated.splitlines()
    out = [f"line {i + 1}: - {x!r} / + {y!r}" for i, (x, y) in enumerate(zip(a, b)) if x != y]
    if len(a) != len(b):
        out.append(f"{len(a)} lines committed, {len(b)} regenerated")
    return (out or ["same lines, different bytes (line ends or final newline)"])[:most]
