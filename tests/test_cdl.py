"""CDL reader: every test case parses; every malformed case
fails with file:line and the right message, in the API and the CLI, never
with a traceback."""
import random
import re
import subprocess
import sys
from pathlib import Path

import pytest

from amrail.cdl import CdlError, parse, parse_number, read
from amrail.rules import um

CASES = Path(__file__).parent / "cases"
GOOD = sorted(CASES.glob("*.cdl"))
BAD = sorted((CASES / "bad").glob("*.cdl"))


def expectation(path: Path) -> tuple[int, str]:
    m = re.match(r"\* expect: (\d+): (.*)$", path.read_text().splitlines()[0])
    assert m, f"{path} lacks its '* expect: LINE: message' header"
    return int(m.group(1)), m.group(2)


def test_case_lists_are_complete():
    names = {p.stem for p in GOOD}
    assert {"nand2", "nor3", "aoi21", "aoi22", "xor2", "mux2", "ao21", "gpk_d1",
            "gpk_g", "gpk_p", "gpk_k", "dand2_d1", "dand2_h", "dand2_l"} <= names
    assert len(BAD) >= 12


@pytest.mark.parametrize("path", GOOD, ids=lambda p: p.stem)
def test_good_cases_parse(path):
    nl = read(path)
    assert nl.name == path.stem
    assert nl.devices
    assert set(nl.directions) == set(nl.ports)      # every case has a full PININFO
    for d in nl.devices:
        assert d.kind in "np"
        wmin = um("difftap.2.sc") if d.kind == "n" else um("difftap.2")
        assert d.finger_w >= wmin - 1e-9 and d.l >= um("poly.1a") - 1e-9


def test_units_params_continuation_and_pininfo():
    nl = read(CASES / "aoi21.cdl")         # X cards, 0.74u, 150n on a '+' line
    xn2 = next(d for d in nl.devices if d.name == "XN2")
    assert (xn2.w, xn2.l, xn2.line) == (0.74, 0.15, 7)
    assert nl.directions["Y"] == "output" and nl.directions["VPWR"] == "power"
    g = read(CASES / "gpk_d1.cdl")         # .param and a {2*wft} expression
    ft = next(d for d in g.devices if d.name == "MFT_P")
    kp = next(d for d in g.devices if d.name == "MKP_G")
    assert ft.w == pytest.approx(1.28) and kp.l == pytest.approx(1.0)
    assert g.directions["clk"] == "input" and g.directions["VGND"] == "ground"


def test_numbers():
    assert parse_number("0.42u") == pytest.approx(0.42e-6)
    assert parse_number("150n") == pytest.approx(150e-9)
    assert parse_number("1meg") == pytest.approx(1e6)
    assert parse_number("2.5") == 2.5
    for bad in ("0.8.4", "u", "1..2", ""):
        with pytest.raises(ValueError):
            parse_number(bad)


def test_gpk_matches_the_logic_definition():
    """The domino GPK netlist computes functions.gpk: evaluate the pull-down
    networks as switch graphs for every valid dual-rail input."""
    import itertools
    import networkx as nx
    from amrail.logic.functions import BoolOps, CELLS, evaluate
    nl = read(CASES / "gpk_d1.cdl")
    cell = CELLS["gpk"]
    for a, b in itertools.product((0, 1), repeat=2):
        r = {"clk": True, "a_h": bool(a), "a_l": not a, "b_h": bool(b), "b_l": not b}
        want = evaluate(cell, BoolOps, r)
        g = nx.Graph()
        for d in nl.devices:
            if d.kind == "n" and r.get(d.g, False):
                g.add_edge(d.d, d.s)
        for out in ("g", "p", "k"):
            dyn = f"d_{out}"
            fell = dyn in g and "VGND" in g and nx.has_path(g, dyn, "VGND")
            assert fell == want[out], (a, b, out)
    # keepers: long-L pfets from VPWR to the dynamic node, gated by the output
    for out in ("g", "p", "k"):
        kp = [d for d in nl.devices if d.kind == "p" and d.g == out and d.d == f"d_{out}"]
        assert len(kp) == 1 and kp[0].l >= 1.0 and kp[0].s == "VPWR"


# domino cells and the cells of their output stages: each stage exactly as in the whole cell
DOMINO_SIZES = {"gpk_d1": 27, "gpk_g": 8, "gpk_p": 11, "gpk_k": 8,
                "dand2_d1": 14, "dand2_h": 7, "dand2_l": 7}
STAGES = {"gpk_d1": ("gpk_g", "gpk_p", "gpk_k"), "dand2_d1": ("dand2_h", "dand2_l")}


def _card(d):
    return (d.name, d.kind, d.model, d.d, d.g, d.s, d.b, d.w, d.l, d.nf, d.m)


@pytest.mark.parametrize("whole", sorted(STAGES))
def test_stage_cells_are_the_stages_of_the_whole_cell(whole):
    """Every device of the whole cell is in exactly one stage cell, with the same nets and
    sizes, and the stage cells hold nothing else."""
    cards = sorted(_card(d) for d in read(CASES / f"{whole}.cdl").devices)
    parts = sorted(c for st in STAGES[whole] for c in map(_card, read(CASES / f"{st}.cdl").devices))
    assert parts == cards
    for name in (whole, *STAGES[whole]):
        assert len(read(CASES / f"{name}.cdl").devices) == DOMINO_SIZES[name]


@pytest.mark.parametrize("case", sorted(DOMINO_SIZES))
def test_domino_cases_have_long_keepers(case):
    """One keeper per output: a pfet of L 1.0 from VPWR to the dynamic node, gated by the
    output, where the dynamic node gates the output inverter; a clocked precharge pfet on
    the same node."""
    nl = read(CASES / f"{case}.cdl")
    outs = [p for p, d in nl.directions.items() if d == "output"]
    assert nl.directions["clk"] == "input" and outs
    for o in outs:
        kp = [d for d in nl.devices if d.kind == "p" and d.g == o]
        assert len(kp) == 1, (o, kp)
        k = kp[0]
        assert k.l == pytest.approx(1.0) and k.s == "VPWR", k
        inv = {d.kind for d in nl.devices if d.g == k.d and o in (d.d, d.s)}
        assert inv == {"n", "p"}, (o, k.d)
        assert any(d.kind == "p" and d.g == "clk" and {d.d, d.s} == {k.d, "VPWR"}
                   for d in nl.devices), (o, "no precharge")


def test_special_nfet_and_bare_model_names_accepted():
    text = """.subckt t A Y VGND VNB VPB VPWR
XN Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MP Y A VPWR VPB pfet_01v8 w=0.42 l=0.15
.ends
"""
    nl = parse(text, "t.cdl")[0]
    assert [d.kind for d in nl.devices] == ["n", "p"]
    assert nl.devices[1].model == "sky130_fd_pr__pfet_01v8"


@pytest.mark.parametrize("path", BAD, ids=lambda p: p.stem)
def test_bad_case_names_file_line_and_message(path):
    line, msg = expectation(path)
    with pytest.raises(CdlError) as e:
        read(path)
    assert str(e.value).startswith(f"{path}:{line}: "), str(e.value)
    assert msg in str(e.value)
    assert e.value.line == line


@pytest.mark.parametrize("path", BAD, ids=lambda p: p.stem)
def test_bad_case_cli_exit_2_no_traceback(path):
    line, msg = expectation(path)
    p = subprocess.run([sys.executable, "-m", "amrail.cdl", str(path)],
                       capture_output=True, text=True)
    assert p.returncode == 2
    assert "Traceback" not in p.stderr
    assert f"{path}:{line}: " in p.stderr and msg in p.stderr


def test_cli_summary_and_missing_file(tmp_path):
    p = subprocess.run([sys.executable, "-m", "amrail.cdl", str(CASES / "nand2.cdl")],
                       capture_output=True, text=True)
    assert p.returncode == 0 and "nand2: 4 devices (2 nfet, 2 pfet)" in p.stdout
    missing = tmp_path / "nope.cdl"
    p = subprocess.run([sys.executable, "-m", "amrail.cdl", str(missing)],
                       capture_output=True, text=True)
    assert p.returncode == 2 and "Traceback" not in p.stderr and str(missing) in p.stderr


def test_garbled_input_gives_cdl_error_or_a_netlist():
    """Random token damage to every good case: the reader either returns a
    netlist or raises CdlError with a file:line, nothing else."""
    rng = random.Random(5)
    junk = ["W=", "=", "L=-1", "nf=0", "{", "'", "+", ".subckt", ".ends", "W=1e9", "x",
            "M1", "*.PININFO", "A:Q", "W=1/0", "L=(", "0.1.2", "$"]
    errors = 0
    for path in GOOD:
        lines = path.read_text().splitlines()
        for _ in range(40):
            ls = list(lines)
            k = rng.randrange(len(ls))
            toks = ls[k].split() or [""]
            op = rng.randrange(3)
            if op == 0:
                toks[rng.randrange(len(toks))] = rng.choice(junk)
            elif op == 1:
                del toks[rng.randrange(len(toks))]
            else:
                toks.insert(rng.randrange(len(toks) + 1), rng.choice(junk))
            ls[k] = " ".join(toks)
            try:
                parse("\n".join(ls), "fuzz.cdl")
            except CdlError as e:
                errors += 1
                assert re.match(r"fuzz\.cdl:\d+: \S", str(e)), str(e)
    assert errors > 100       # the damage does break most files
