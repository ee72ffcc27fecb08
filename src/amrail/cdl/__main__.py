"""``python -m amrail.cdl FILE...``: print a summary of each subcircuit, or the
error as ``file:line: message`` (exit status 2, no traceback)."""
from __future__ import annotations

import sys

from .reader import CdlError, parse


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if not args or args[0] in ("-h", "--help"):
        print("usage: python -m amrail.cdl FILE...", file=sys.stderr)
        return 2 if not args else 0
    rc = 0
    for f in args:
        try:
            with open(f) as fh:
                text = fh.read()
        except (OSError, UnicodeDecodeError) as e:
            print(f"error: {f}:0: cannot read: {e}", file=sys.stderr)
            rc = 2
            continue
        try:
            cells = parse(text, f)
        except CdlError as e:
            print(f"error: {e}", file=sys.stderr)
            rc = 2
            continue
        for nl in cells:
            print(nl.summary())
    return rc


if __name__ == "__main__":
    sys.exit(main())
