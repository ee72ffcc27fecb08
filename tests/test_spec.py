"""Every SDC, flow config and Liberty header of the repository against the spec (spec.toml,
amrail.spec; docs/spec.md), each with damaged copies that must fail: a clock period changed,
an I/O delay changed, a derate dropped or changed, a Liberty paired with the wrong RC corner, a
platform reset left without 'override', a header's voltage or temperature changed, a limit
moved."""
from __future__ import annotations

import os
import re
from pathlib import Path

import pytest

from amrail import spec as S
from amrail import spec_check as C
from amrail.block.flow import make_overrides, platform_dir
from amrail.sim import ngspice

REPO = Path(__file__).resolve().parents[1]
SPEC = S.load()
SDCS = sorted(REPO.glob("block/**/*.sdc"))
CONFIGS = sorted(REPO.glob("block/**/config.mk"))
LIBS = sorted(REPO.glob("lib/*.lib"))


def _ports(config: Path) -> tuple[tuple[str, ...], tuple[str, ...]]:
    """Input and output ports of the block's top module (the Verilog beside its config)."""
    text = "\n".join(p.read_text() for p in config.parent.glob("*.v"))
    text = re.sub(r"//[^\n]*", "", text)
    ins = [p.strip() for m in re.findall(r"\binput\s+(?:wire\s+)?([^;]+);", text) for p in m.split(",")]
    outs = [p.strip() for m in re.findall(r"\boutput\s+(?:wire\s+)?([^;]+);", text) for p in m.split(",")]
    return tuple(ins), tuple(outs)


def _sdc(path: Path) -> C.Sdc:
    return C.read_sdc(path, *_ports(path))


def _damaged(path: Path, damages: dict, damage: str) -> str:
    """The text of ``path`` with one named (old, new) replacement, which must apply."""
    old, new = damages[damage]
    text = path.read_text()
    assert old in text, damage
    return text.replace(old, new)


def test_the_spec_is_what_the_code_uses():
    assert set(SPEC.corners) == {"tt_025C_1v80", "ss_100C_1v60"}
    assert ngspice.CORNERS == {n: (c.model, c.temperature, c.voltage) for n, c in SPEC.corners.items()}
    assert SPEC.corners["tt_025C_1v80"].rc == "nom" and SPEC.corners["ss_100C_1v60"].rc == "max"
    assert (SPEC.derate_early, SPEC.derate_late) == (0.95, 1.05)
    assert SPEC.max_transition_ns == 1.0


@pytest.mark.needs("$PDK_ROOT")
def test_every_rc_corner_names_a_kit_file():
    for c in SPEC.corners.values():
        assert c.rc_rules(Path(os.environ["PDK_ROOT"])).is_file(), c


def test_a_bad_spec_is_refused():
    text = (REPO / "spec.toml").read_text()
    with pytest.raises(S.SpecError, match="rc"):
        S.parse(text.replace('rc = "max"', 'rc = "typ"'))
    with pytest.raises(S.SpecError, match="block corner"):
        S.parse(text.replace('corner = "tt_025C_1v80"', 'corner = "nokit_corner"'))
    with pytest.raises(S.SpecError, match="derates"):
        S.parse(text.replace("[derates]", "[derate]"))


# ------------------------------------------------------------------ SDC

@pytest.mark.needs("tclsh")
@pytest.mark.parametrize("sdc", SDCS, ids=lambda p: p.relative_to(REPO).as_posix())
def test_sdc_matches_spec(sdc):
    s = _sdc(sdc)
    assert s.clocks and s.input_delays and s.output_delays and s.derates, s
    assert C.check_sdc(s, SPEC) == []


SDC_DAMAGE = {
    "period changed": ("set clk_period 10.0", "set clk_period 10.5"),
    "input delay changed": ("set_input_delay  [expr {0.2 * $clk_period}]", "set_input_delay  [expr {0.25 * $clk_period}]"),
    "output delay changed": ("set_output_delay [expr {0.2 * $clk_period}]", "set_output_delay [expr {0.19 * $clk_period}]"),
    "clock port on an input delay": ("$non_clk_inputs", "[all_inputs]"),
    "early derate dropped": ("set_timing_derate -early 0.95\n", ""),
    "late derate dropped": ("set_timing_derate -late 1.05\n", ""),
    "late derate changed": ("set_timing_derate -late 1.05", "set_timing_derate -late 1.04"),
    "derate on cells only": ("set_timing_derate -early 0.95", "set_timing_derate -early -cell_delay 0.95"),
    "a command the spec does not know": ("set_timing_derate -late 1.05", "set_timing_derate -late 1.05\nset_max_fanout 8 [current_design]"),
}


@pytest.mark.needs("tclsh")
@pytest.mark.parametrize("damage", list(SDC_DAMAGE))
def test_damaged_sdc_fails(tmp_path, damage):
    sdc = REPO / "block" / "constraint.sdc"
    bad = tmp_path / "constraint.sdc"
    bad.write_text(_damaged(sdc, SDC_DAMAGE, damage))
    assert C.check_sdc(C.read_sdc(bad, *_ports(sdc)), SPEC) != []


# ------------------------------------------------------------------ flow configs

def _flow(config: Path, text: str | None = None, tmp: Path | None = None, overrides=None) -> list[str]:
    if text is not None:
        config = tmp / "config.mk"
        config.write_text(text)
    v = C.flow_vars(config, platform_dir() / "config.mk", overrides or make_overrides())
    return C.check_flow(v, SPEC, Path(os.environ["PDK_ROOT"]), str(config))


@pytest.mark.needs("make", "$FLOW_HOME", "$PDK_ROOT")
@pytest.mark.parametrize("config", CONFIGS, ids=lambda p: p.relative_to(REPO).as_posix())
def test_flow_config_matches_spec(config):
    assert _flow(config) == []


FLOW_DAMAGE = {
    "Liberty paired with the wrong RC corner": ("rules.openrcx.sky130A.nom.calibre", "rules.openrcx.sky130A.max.calibre"),
    "platform's RC rules win (no override)": ("override export RCX_RULES", "export RCX_RULES"),
    "seed dropped": ("export OR_SEED = 1\n", ""),
}


@pytest.mark.needs("make", "$FLOW_HOME", "$PDK_ROOT")
@pytest.mark.parametrize("damage", list(FLOW_DAMAGE))
def test_damaged_flow_config_fails(tmp_path, damage):
    config = REPO / "block" / "config.mk"
    # the damaged copy stands in for block/config.mk: paths it takes from its own folder point back
    bad = _damaged(config, FLOW_DAMAGE, damage).replace("$(abspath $(dir $(DESIGN_CONFIG)))", str(config.parent))
    assert _flow(config, bad, tmp_path) != []


@pytest.mark.needs("make", "$FLOW_HOME", "$PDK_ROOT")
def test_flow_with_a_liberty_of_another_corner_fails():
    assert _flow(REPO / "block" / "config.mk",
                 overrides=make_overrides(liberty=REPO / "lib" / "amrail__ss_100C_1v60.lib")) != []


# ------------------------------------------------------------------ Liberty

@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.name)
def test_liberty_header_matches_spec(lib):
    assert C.check_liberty_header(lib.read_text(), SPEC, lib.name) == []


@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.name)
def test_liberty_limits_match_spec(lib):
    assert C.check_liberty_limits(lib.read_text(), SPEC, lib.name) == []


LIB_DAMAGE = {
    "nom_voltage": (r"nom_voltage : [0-9.]+;", "nom_voltage : 1.7;"),
    "nom_temperature": (r"nom_temperature : [0-9.]+;", "nom_temperature : 26;"),
    "operating voltage": (r"(operating_conditions[^}]*voltage : )[0-9.]+;", r"\g<1>1.7;"),
    "operating temperature": (r"(operating_conditions[^}]*temperature : )[0-9.]+;", r"\g<1>-40;"),
    "VPWR map": (r'voltage_map \("VPWR", [0-9.]+\);', 'voltage_map ("VPWR", 1.95);'),
    "library of no spec corner": (r'library \("amrail__[^"]+"\)', 'library ("amrail__ff_n40C_1v95")'),
}


@pytest.mark.parametrize("damage", list(LIB_DAMAGE))
@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.name)
def test_damaged_liberty_header_fails(lib, damage):
    pat, new = LIB_DAMAGE[damage]
    text = lib.read_text()
    bad, n = re.subn(pat, new, text, count=1, flags=re.S)
    assert n == 1 and bad != text, damage
    assert C.check_liberty_header(bad, SPEC, lib.name) != []


def _set_limits(text: str, transition: float, cap_of) -> str:
    """A copy with every limit set: default and pin max_transition to ``transition``, each output
    pin's max_capacitance to ``cap_of(largest load index)``."""
    text = re.sub(r"default_max_transition : [0-9.]+;", f"default_max_transition : {transition:g};", text)
    text = re.sub(r"max_transition : [0-9.]+;", f"max_transition : {transition:g};", text)

    def cap(m):
        idx = re.findall(r'index_2\("([^"]+)"\)', m.group(0))
        if not idx:                      # no timing (tie cells): no max_capacitance to set
            return m.group(0)
        loads = [float(x) for x in idx[0].split(",")]
        return re.sub(r"max_capacitance : [0-9.e-]+;", f"max_capacitance : {cap_of(max(loads)):.6g};", m.group(0))
    return re.sub(r'pin \("[^"]+"\) \{\s*direction : output;.*?\n    \}\n', cap, text, flags=re.S)


@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.name)
def test_liberty_limit_check_just_past_the_limits(lib):
    """The limit check itself, on copies of the file: the spec's transition and a max_capacitance
    just inside the tables pass; the transition 1 ps off either way, or a max_capacitance at the
    largest load index, fail."""
    text, lim = lib.read_text(), SPEC.max_transition_ns
    assert C.check_liberty_limits(_set_limits(text, lim, lambda m: 0.99 * m), SPEC) == []
    assert C.check_liberty_limits(_set_limits(text, lim + 0.001, lambda m: 0.99 * m), SPEC) != []
    assert C.check_liberty_limits(_set_limits(text, lim - 0.001, lambda m: 0.99 * m), SPEC) != []
    assert C.check_liberty_limits(_set_limits(text, lim, lambda m: m), SPEC) != []
