"""A second checker of a placement against its netlist, apart from the placer.

It does not reuse the gap formula of model.py: it rebuilds each row's
diffusion as x intervals (strip spans and gates) and checks them against
the rules table directly:

* every finger of every device is placed once, in its own row, and the
  fingers of a device add up to its W (x m), each fitting the template row
  and at least the rule minimum; L as written;
* a column's nfet and pfet share one poly, so the same gate net and L;
* along a row, every piece of diffusion between two gates is one strip and
  carries one net, which is the net of both facing terminals (so two
  devices on different nets can never share a strip);
* separate diffusion runs are at least difftap.3 apart, gates at least
  poly.2 apart, a contacted strip is at least as wide as strip_width says,
  a strip between fingers of different widths at least poly.7 + poly.4
  (the wider finger's diffusion beyond the narrower one's is drawn poly.4
  short of the neighbour's poly and must extend poly.7 beyond its own gate),
  diffusion stays EDGE_DIFF inside the cell, and the site count covers the
  width;
* every gate contact fits its channel (model.channel_problems: which column
  may take an outer pad, the widest finger beside it, supply strips beside it).

``check`` returns a list of problems (empty when the placement is good);
``validate`` raises :class:`CheckError` with all of them.
"""
from __future__ import annotations

from collections import defaultdict

from .. import template as T
from ..cdl.reader import Netlist
from ..template import EDGE_DIFF
from ..pcell.fet import strip_width
from ..rules import R, um
from .model import (ROW_W_MAX, Geometry, Placement, channel_problems, geometry,
                    placement_contact_nets)


class CheckError(ValueError):
    pass


def check(pl: Placement, nl: Netlist, geo: Geometry | None = None) -> list[str]:
    bad: list[str] = []
    geo = geo or geometry(pl, nl)
    cols = pl.columns
    devs = {d.name: d for d in nl.devices}
    # --- devices and fingers
    seen = defaultdict(list)
    for c, col in enumerate(cols):
        if col.n.finger is None and col.p.finger is None:
            bad.append(f"column {c}: empty")
        for row, s in (("n", col.n), ("p", col.p)):
            f = s.finger
            if f is None:
                continue
            if f.kind != row:
                bad.append(f"column {c}: {f.label} ({f.kind}fet) in the {row} row")
            d = devs.get(f.device)
            if d is None:
                bad.append(f"column {c}: {f.label} is not a device of {nl.name}")
                continue
            if (f.d, f.g, f.s) != (d.d, d.g, d.s) or f.kind != d.kind:
                bad.append(f"column {c}: {f.label} terminals {f.d}/{f.g}/{f.s} differ from the "
                           f"netlist's {d.d}/{d.g}/{d.s}")
            if f.l_nm != d.l_nm:
                bad.append(f"column {c}: {f.label} L={f.l_nm} nm, netlist L={d.l_nm} nm")
            if f.w_nm > ROW_W_MAX[row]:
                bad.append(f"column {c}: {f.label} W={f.w_nm} nm exceeds the {row} row "
                           f"({ROW_W_MAX[row]} nm)")
            wmin = round(um("difftap.2.sc" if row == "n" else "difftap.2") * 1000)
            if f.w_nm < wmin:
                bad.append(f"column {c}: {f.label} W={f.w_nm} nm below the rule minimum {wmin} nm")
            seen[f.device].append((f.index, f.w_nm))
        if col.n.finger and col.p.finger:
            if col.n.finger.g != col.p.finger.g:
                bad.append(f"column {c}: {col.n.finger.label} (gate {col.n.finger.g}) and "
                           f"{col.p.finger.label} (gate {col.p.finger.g}) share one poly")
            if col.n.finger.l_nm != col.p.finger.l_nm:
                bad.append(f"column {c}: paired gates of different L")
    for name, d in devs.items():
        got = seen.get(name, [])
        idx = sorted(i for i, _ in got)
        if not got:
            bad.append(f"device {name} is not placed")
            continue
        if idx != list(range(len(idx))):
            bad.append(f"device {name}: fingers {idx} placed (each exactly once expected)")
        if sum(w for _, w in got) != d.w_nm * d.m:
            bad.append(f"device {name}: fingers add up to {sum(w for _, w in got)} nm, "
                       f"netlist W x m = {d.w_nm * d.m} nm")
    # --- geometry, row by row
    C = len(cols)
    if len(geo.gaps) != C + 1 or len(geo.col_x) != C:
        return bad + ["geometry does not match the columns"]
    for c in range(1, C):
        g = geo.col_x[c] - (geo.col_x[c - 1] + geo.col_l[c - 1])
        if g < R["poly.2"]:
            bad.append(f"gap {c}: gates {g} nm apart < poly.2 {R['poly.2']} nm")
    for c, col in enumerate(cols):
        if geo.col_l[c] != col.l_nm:
            bad.append(f"column {c}: drawn L {geo.col_l[c]} != finger L {col.l_nm}")
    contacted = placement_contact_nets(cols, nl)
    bad += channel_problems(cols, contacted)
    width = geo.sites * T.SITE_W
    if width < geo.width_nm:
        bad.append(f"{geo.sites} sites ({width} nm) do not cover the width {geo.width_nm} nm")
    for row in ("n", "p"):
        # intervals: ('gate', x0, x1, col) and ('strip', x0, x1, net, contact)
        iv = []
        for c, col in enumerate(cols):
            if col.slot(row).finger is not None:
                iv.append(("gate", geo.col_x[c], geo.col_x[c] + geo.col_l[c], c))
        for st in geo.strips[row]:
            if len(st.nets) != len(st.spans) or len(st.contacts) != len(st.spans):
                bad.append(f"{row} gap {st.gap}: malformed strip")
                continue
            for net, (x0, x1), cx in zip(st.nets, st.spans, st.contacts):
                if x1 <= x0:
                    bad.append(f"{row} gap {st.gap}: empty strip for {net}")
                    continue
                iv.append(("strip", x0, x1, net, cx))
        iv.sort(key=lambda t: (t[1], t[2]))
        # overlapping shapes within a row
        for a, b in zip(iv, iv[1:]):
            if b[1] < a[2]:
                bad.append(f"{row} row: {a[0]} at {a[1]}..{a[2]} overlaps {b[0]} at {b[1]}..{b[2]}")
        # runs of touching diffusion
        runs, cur = [], []
        for t in iv:
            if cur and t[1] > cur[-1][2]:
                runs.append(cur)
                cur = []
            cur.append(t)
        if cur:
            runs.append(cur)
        for r0, r1 in zip(runs, runs[1:]):
            sp = r1[0][1] - r0[-1][2]
            if sp < R["difftap.3"]:
                bad.append(f"{row} row: diffusion {r0[-1][2]} and {r1[0][1]} only {sp} nm apart "
                           f"(difftap.3 {R['difftap.3']} nm)")
        if runs:
            if runs[0][0][1] < EDGE_DIFF or runs[-1][-1][2] > geo.width_nm - EDGE_DIFF:
                bad.append(f"{row} row: diffusion closer than {EDGE_DIFF} nm to the cell edge")
        for run in runs:
            if run[0][0] != "strip" or run[-1][0] != "strip":
                bad.append(f"{row} row: a gate at {run[0][1] if run[0][0] == 'gate' else run[-1][1]}"
                           " has no diffusion on one side")
            for k, t in enumerate(run):
                if t[0] == "gate":
                    if k == 0 or k == len(run) - 1 or run[k - 1][0] != "strip" or run[k + 1][0] != "strip":
                        continue
                    s = cols[t[3]].slot(row)
                    ln, rn = run[k - 1][3], run[k + 1][3]
                    if (ln, rn) != (s.left, s.right):
                        bad.append(f"{row} row: {s.finger.label} has {s.left}|{s.right} but sits "
                                   f"between strips of {ln}|{rn}")
                    continue
                if k + 1 < len(run) and run[k + 1][0] == "strip":
                    bad.append(f"{row} row: strips of {t[3]} and {run[k + 1][3]} touch at {t[2]} "
                               "with no gate between (one diffusion, two nets)")
                # strip width by the PCell rule
                end = k == 0 or k == len(run) - 1
                need = strip_width(t[4] is not None, end, not end)
                why = ""
                if not end and run[k - 1][0] == "gate" and run[k + 1][0] == "gate":
                    wa = cols[run[k - 1][3]].slot(row).finger.w_nm
                    wb = cols[run[k + 1][3]].slot(row).finger.w_nm
                    mixed = R["poly.7"] + R["poly.4"]
                    if wa != wb and mixed > need:
                        # the wider finger's extra diffusion: poly.4 clear of the neighbour's
                        # poly, poly.7 beyond its own gate
                        need = mixed
                        why = f" (fingers {wa}/{wb} nm wide: poly.7 + poly.4)"
                if t[3] in contacted and t[4] is None:
                    bad.append(f"{row} row: strip of {t[3]} at {t[1]} needs a contact")
                if t[2] - t[1] < need:
                    bad.append(f"{row} row: strip of {t[3]} at {t[1]} is {t[2] - t[1]} nm < "
                               f"{need} nm{why}")
    return bad


def no_wider_than(geo: Geometry, baseline: Geometry) -> list[str]:
    """The solver's width gate: a placement is no wider, in sites, than the baseline's
    (the greedy Euler-path placement of the same netlist)."""
    if geo.sites <= baseline.sites:
        return []
    return [f"{geo.sites} sites, wider than the baseline's {baseline.sites}"]


def validate(pl: Placement, nl: Netlist, geo: Geometry | None = None) -> Geometry:
    geo = geo or geometry(pl, nl)
    bad = check(pl, nl, geo)
    if bad:
        raise CheckError(f"{pl.cell}: placement fails {len(bad)} check(s):\n  " + "\n  ".join(bad))
    return geo
