"""Every SDC, flow config and Liberty header of the repository against the spec (spec.toml,
amrail.spec; docs/spec.md), each with damaged copies that must fail: a clock period changed,
an I/O delay changed, a derate dropped or changed, a Liberty paired with the wrong RC corner, a
platform reset left without 'override', a header's voltage or temperature changed, a limit
moved.  Where a check runs over several items (corners and their values, Liberty files, cells,
pins, header fields, clocks, ports, derates), one item is put just past its limit while every
other passes: the check must return exactly one finding, naming that item; without the plant
it passes."""
from __future__ import annotations

import os
import re
from pathlib import Path

import pytest

from amrail import spec as S
from amrail import spec_check as C
from amrail.block.flow import make_overrides, platform_dir
from amrail.char import check as CK
from amrail.char import libparse as L
from amrail.char.libedit import set_attribute
from amrail.sim import ngspice

REPO = Path(__file__).resolve().parents[1]
SPEC = S.load()
SDCS = sorted(REPO.glob("block/**/*.sdc"))
CONFIGS = sorted(REPO.glob("block/**/config.mk"))
LIBS = sorted(REPO.glob("lib/*.lib"))
BLOCK_CORNER = SPEC.block.corner
OTHER_CORNERS = [c for c in SPEC.corners if c != BLOCK_CORNER]


def _ports(config: Path) -> tuple[tuple[str, ...], tuple[str, ...]]:
    """Input and output ports of the block's top module (the DESIGN_NAME of the config.mk
    beside ``config``, a config or an SDC, in the
    Verilog beside its config; other modules there, such as block/amrail_adder8.v and its
    testbench, are not the flow's block)."""
    cfg = config if config.name == "config.mk" else config.parent / "config.mk"
    top = re.search(r"^\s*export\s+DESIGN_NAME\s*[:?]?=\s*(\S+)", cfg.read_text(), re.M).group(1)
    text = "\n".join(p.read_text() for p in config.parent.glob("*.v"))
    text = re.sub(r"//[^\n]*", "", text)
    mods = re.findall(rf"\bmodule\s+{re.escape(top)}\b.*?\bendmodule\b", text, re.S)
    assert len(mods) == 1, f"{config}: {len(mods)} modules {top} beside it"
    text = mods[0]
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
        S.parse(text.replace('rc = "max"', 'rc = "nokit"'))
    with pytest.raises(S.SpecError, match="block corner"):
        S.parse(text.replace('corner = "tt_025C_1v80"', 'corner = "nokit_corner"'))
    with pytest.raises(S.SpecError, match="derates"):
        S.parse(text.replace("[derates]", "[derate]"))


def _spec_text_with(corner: str, key: str, value: str) -> str:
    """spec.toml with ``key`` of ``[corners.<corner>]`` (and nothing else) set to ``value``."""
    text = (REPO / "spec.toml").read_text()
    out, n = re.subn(r"(\[corners\." + re.escape(corner) + r"\][^\[]*?\n" + key + r" = )[^\n]+",
                     lambda m: m.group(1) + value, text, count=1)
    assert n == 1, (corner, key)
    return out


@pytest.mark.parametrize("corner", list(SPEC.corners))
def test_an_rc_corner_the_kit_lacks_is_refused_naming_its_corner(corner):
    """One corner's RC set to a name the kit has no rules for, the other corners' left as they
    are: the spec is refused, naming that corner."""
    S.parse((REPO / "spec.toml").read_text())
    with pytest.raises(S.SpecError, match=rf"corner {corner}: rc 'nokit'"):
        S.parse(_spec_text_with(corner, "rc", '"nokit"'))


def test_spec_corners_agree_with_their_names():
    assert C.check_spec_corners(SPEC) == []


# one corner's value one step of its name's resolution off (1 C, 10 mV), each way, or its model
SPEC_CORNER_PLANTS = {
    f"{c}-{what}-{side}": (c, what, change)
    for c, corner in SPEC.corners.items()
    for what, side, change in (
        ("temperature", "1C-above", f"{corner.temperature + 1:g}"),
        ("temperature", "1C-below", f"{corner.temperature - 1:g}"),
        ("voltage", "10mV-above", f"{corner.voltage + 0.01:.2f}"),
        ("voltage", "10mV-below", f"{corner.voltage - 0.01:.2f}"),
        ("model", "other-model", '"ff"' if corner.model != "ff" else '"ss"'),
        ("rc", "other-rc", '"min"' if corner.rc != "min" else '"nom"'))}


@pytest.mark.parametrize("plant", list(SPEC_CORNER_PLANTS))
def test_spec_corner_one_value_off_its_name_fails_naming_it(plant):
    """One value of one corner off its name, or its RC off the pairing of its model corner,
    the other corners as they are: exactly one finding, naming that corner and that value."""
    corner, what, value = SPEC_CORNER_PLANTS[plant]
    assert C.check_spec_corners(S.parse((REPO / "spec.toml").read_text())) == []
    found = C.check_spec_corners(S.parse(_spec_text_with(corner, what, value)))
    assert len(found) == 1 and found[0].startswith(f"corner {corner}: {what} "), found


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


# One item just past its limit, every other item of the SDC inside: the check returns exactly
# one finding, naming that clock, port or derate.  The values are 1 ps (or 0.001 of a derate)
# off the spec's.  On the block's own SDC (one clock; the delays are written for all ports at
# once, from the period): the clock's period and the clock port given an input delay.
# Per port: an SDC written here from the spec, the ports of the block's Verilog, ports with
# equal values in one command ([get_ports {a b c d}]), so that a plant splits one list.

STEP = 0.001
BLOCK_PORTS = _ports(REPO / "block" / "config.mk")
CLK = SPEC.block.clock_port

BLOCK_SDC_PLANTS = {
    f"clock {CLK} period 1ps-above": ("create_clock -name clk -period $clk_period",
                                      f"create_clock -name clk -period [expr {{$clk_period + {STEP}}}]",
                                      rf"clock {CLK} period {SPEC.block.clock_period_ns + STEP:g} ns"),
    f"clock {CLK} period 1ps-below": ("create_clock -name clk -period $clk_period",
                                      f"create_clock -name clk -period [expr {{$clk_period - {STEP}}}]",
                                      rf"clock {CLK} period {SPEC.block.clock_period_ns - STEP:g} ns"),
    f"clock port {CLK} given an input delay": ("$non_clk_inputs", "[all_inputs]",
                                               rf"input delay on the clock port {CLK} "),
}


@pytest.mark.needs("tclsh")
@pytest.mark.parametrize("plant", list(BLOCK_SDC_PLANTS))
def test_block_sdc_one_item_just_past_fails_naming_it(tmp_path, plant):
    sdc = REPO / "block" / "constraint.sdc"
    assert C.check_sdc(_sdc(sdc), SPEC) == []
    bad = tmp_path / "constraint.sdc"
    bad.write_text(_damaged(sdc, {plant: BLOCK_SDC_PLANTS[plant][:2]}, plant))
    found = C.check_sdc(C.read_sdc(bad, *_ports(sdc)), SPEC)
    assert len(found) == 1 and re.search(BLOCK_SDC_PLANTS[plant][2], found[0]), found


def _sdc_settings() -> dict:
    b = SPEC.block
    return {"period": b.clock_period_ns,
            "input": {p: b.input_delay_ns for p in BLOCK_PORTS[0] if p != CLK},
            "output": {p: b.output_delay_ns for p in BLOCK_PORTS[1]},
            "early": SPEC.derate_early, "late": SPEC.derate_late}


def _sdc_text(st: dict) -> str:
    lines = [f"create_clock -name {CLK} -period {st['period']:.6g} [get_ports {CLK}]"]
    for kind in ("input", "output"):
        by_value: dict[float, list[str]] = {}
        for port, v in st[kind].items():
            by_value.setdefault(v, []).append(port)
        lines += [f"set_{kind}_delay {v:.6g} -clock {CLK} [get_ports {{{' '.join(ports)}}}]"
                  for v, ports in by_value.items()]
    lines += [f"set_timing_derate -early {st['early']:.6g}", f"set_timing_derate -late {st['late']:.6g}"]
    return "\n".join(lines) + "\n"


def _sdc_plants() -> dict:
    """id -> (change of the settings, what the one finding must say)."""
    out = {}
    for sign, side in ((1, "1ps-above"), (-1, "1ps-below")):
        d = sign * STEP
        out[f"clock {CLK} period {side}"] = (
            lambda st, d=d: st.update(period=st["period"] + d), rf"clock {CLK} period ")
        for kind in ("input", "output"):
            for p in _sdc_settings()[kind]:
                out[f"{kind} {p} delay {side}"] = (
                    lambda st, kind=kind, p=p, d=d: st[kind].update({p: st[kind][p] + d}),
                    rf"{kind} delay of {p} is \[{getattr(SPEC.block, kind + '_delay_ns') + d:g}\], spec ")
        for kind in ("early", "late"):
            out[f"{kind} derate {side.replace('1ps', '0.001')}"] = (
                lambda st, kind=kind, d=d: st.update({kind: st[kind] + d}), rf"{kind} derate \[")
    for kind in ("input", "output"):
        for p in _sdc_settings()[kind]:
            out[f"{kind} {p} delay unset"] = (lambda st, kind=kind, p=p: st[kind].pop(p),
                                              rf"{kind} delay of {p} is unset, spec ")
    out[f"clock port {CLK} given an input delay"] = (
        lambda st: st["input"].update({CLK: SPEC.block.input_delay_ns}),
        rf"input delay on the clock port {CLK} ")
    return out


SDC_PLANTS = _sdc_plants()


@pytest.mark.needs("tclsh")
@pytest.mark.parametrize("plant", list(SDC_PLANTS))
def test_sdc_one_item_just_past_fails_naming_it(tmp_path, plant):
    good = tmp_path / "good.sdc"
    good.write_text(_sdc_text(_sdc_settings()))
    assert C.check_sdc(C.read_sdc(good, *BLOCK_PORTS), SPEC) == []
    change, says = SDC_PLANTS[plant]
    st = _sdc_settings()
    change(st)
    bad = tmp_path / "planted.sdc"
    bad.write_text(_sdc_text(st))
    found = C.check_sdc(C.read_sdc(bad, *BLOCK_PORTS), SPEC)
    assert len(found) == 1 and re.search(says, found[0]), found


# ------------------------------------------------------------------ flow configs

def _flow(config: Path, text: str | None = None, tmp: Path | None = None, overrides=None,
          spec: S.Spec = SPEC) -> list[str]:
    if text is not None:
        config = tmp / "config.mk"
        config.write_text(text)
    v = C.flow_vars(config, platform_dir() / "config.mk", overrides or make_overrides())
    return C.check_flow(v, spec, Path(os.environ["PDK_ROOT"]), str(config))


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


# One item of the flow's corner pairing wrong, every other right: exactly one finding, naming
# the Liberty file (and the corner it is of) or the corner whose RC pairing is wrong.  The flow
# runs at one corner, the block corner: LIB_FILES holds the platform's hs Liberty and amrail's,
# RCX_RULES the RC rules the spec pairs with that corner.
RC_OF_BLOCK = SPEC.corners[BLOCK_CORNER].rc
HS_OTHER_TEMPERATURE = "sky130_fd_sc_hs__tt_100C_1v80.lib"   # the platform's hs Liberty at 100 C
FLOW_PLANTS = {
    **{f"amrail Liberty of {c}": ("liberty", c, rf"Liberty \S*/amrail__{c}\.lib is named for corner "
                                  rf"{c}, not the block corner {BLOCK_CORNER}$") for c in OTHER_CORNERS},
    f"hs Liberty of {HS_OTHER_TEMPERATURE.split('__')[1][:-4]}": (
        "hs", HS_OTHER_TEMPERATURE, rf"Liberty \S*/{re.escape(HS_OTHER_TEMPERATURE)} is named for corner "
        rf"\w+, not the block corner {BLOCK_CORNER}$"),
    **{f"Liberty named {BLOCK_CORNER} holding {c}": (
        "renamed", c, rf"Liberty \S*/amrail__{BLOCK_CORNER}\.lib holds library amrail__{c} of corner {c}, "
        rf"not the block corner {BLOCK_CORNER}$") for c in OTHER_CORNERS},
    **{f"RC rules {rc} in the flow": ("rcx", rc, rf"RCX_RULES \S+ \(RC corner {rc}\): the block corner "
                                      rf"{BLOCK_CORNER} pairs with the {RC_OF_BLOCK} RC rules ")
       for rc in S.RC_CORNERS if rc != RC_OF_BLOCK},
    **{f"spec pairs {BLOCK_CORNER} with {rc}": ("spec", rc, rf"RCX_RULES \S+ \(RC corner {RC_OF_BLOCK}\): "
                                                 rf"the block corner {BLOCK_CORNER} pairs with the {rc} RC rules ")
       for rc in S.RC_CORNERS if rc != RC_OF_BLOCK},
}


@pytest.mark.needs("make", "$FLOW_HOME", "$PDK_ROOT")
@pytest.mark.parametrize("plant", list(FLOW_PLANTS))
def test_flow_one_corner_item_wrong_fails_naming_it(tmp_path, plant):
    config = REPO / "block" / "config.mk"
    assert _flow(config) == []
    how, what, says = FLOW_PLANTS[plant]
    text = config.read_text().replace("$(abspath $(dir $(DESIGN_CONFIG)))", str(config.parent))
    if how == "liberty":
        found = _flow(config, overrides=make_overrides(liberty=REPO / "lib" / f"amrail__{what}.lib"))
    elif how == "hs":
        assert (platform_dir() / "lib" / what).is_file(), f"the platform has no {what}"
        text += f"override export LIB_FILES = $(PLATFORM_DIR)/lib/{what} $(ADDITIONAL_LIBS)\n"
        found = _flow(config, text, tmp_path)
    elif how == "renamed":
        lib = tmp_path / "lib" / f"amrail__{BLOCK_CORNER}.lib"
        lib.parent.mkdir()
        lib.write_text((REPO / "lib" / f"amrail__{what}.lib").read_text())
        found = _flow(config, overrides=make_overrides(liberty=lib))
    elif how == "rcx":
        old = f"rules.openrcx.sky130A.{RC_OF_BLOCK}.calibre"
        assert text.count(old) == 1
        found = _flow(config, text.replace(old, f"rules.openrcx.sky130A.{what}.calibre"), tmp_path)
    else:
        found = _flow(config, spec=S.parse(_spec_text_with(BLOCK_CORNER, "rc", f'"{what}"')))
    assert len(found) == 1 and re.search(says, found[0]), found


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


# One item just past its limit in one corner's file, every other item of both files inside
# (copies with all limits met, as above): the check over both files returns exactly one
# finding, naming the file, the cell, the pin and the attribute.  max_transition 1 ps above and
# below the spec; a max_capacitance at its pin's largest load index (past) or 0.1 fF below it
# (inside: passes), or missing.

def _limits_met(text: str) -> str:
    return _set_limits(text, SPEC.max_transition_ns, lambda m: 0.99 * m)


def _limit_plants():
    lim, out = SPEC.max_transition_ns, {}
    for lib in LIBS:
        items = [((), "library", "default_max_transition", None)]
        for cell in L.parse(lib.read_text()).sub("cell"):
            for pin in cell.sub("pin"):
                path = (("cell", cell.name), ("pin", pin.name))
                where = f"{cell.name}/{pin.name}"
                if "max_transition" in pin.attrs:
                    items.append((path, where, "max_transition", None))
                tabs = [t for tm in pin.sub("timing") for t in tm.groups if t.kind in CK.TABLES]
                if pin.attrs.get("direction") == "output" and tabs:
                    items.append((path, where, "max_capacitance", min(max(L.table(t).index_2) for t in tabs)))
        for path, where, attr, load in items:
            short = where.replace("amrail__", "")
            if attr == "max_capacitance":
                sides = (("at-largest-load", f"{load:.6g}", True),
                         ("0.1fF-below-largest-load", f"{load - 1e-4:.6g}", False),
                         ("missing", None, True))
            else:
                sides = (("1ps-above", f"{lim + 0.001:g}", True), ("1ps-below", f"{lim - 0.001:g}", True))
            for side, value, fails in sides:
                out[f"{lib.stem}-{short}-{attr}-{side}"] = (lib, path, where, attr, value, fails)
    return out


LIMIT_PLANTS = _limit_plants()


def _one_line_changed(text: str, planted: str, attr: str) -> bool:
    """``planted`` is ``text`` with one line about ``attr`` changed or removed, nothing else."""
    old, new = text.splitlines(), planted.splitlines()
    k = next((i for i, (a, b) in enumerate(zip(old, new)) if a != b), len(new))
    rest = old[k + 1:] == new[k + 1:] if len(new) == len(old) else old[k + 1:] == new[k:]
    return len(new) in (len(old), len(old) - 1) and k < len(old) and attr in old[k] and rest


def test_limit_plants_cover_every_item():
    """Every file, the library default, every pin with a max_transition and every output with
    timing is planted (both sides)."""
    assert {p[0] for p in LIMIT_PLANTS.values()} == set(LIBS)
    for lib in LIBS:
        cells = {c.name: c for c in L.parse(lib.read_text()).sub("cell")}
        want = {"library/default_max_transition"} | {
            f"{c}/{p.name}/{a}" for c, g in cells.items() for p in g.sub("pin")
            for a in ("max_transition", "max_capacitance")
            if a in p.attrs and (a == "max_transition" or p.sub("timing"))}
        got = {f"{w}/{a}" for lb, _, w, a, _, _ in LIMIT_PLANTS.values() if lb == lib}
        assert got == want and len(want) > 1, lib


@pytest.mark.parametrize("plant", list(LIMIT_PLANTS))
def test_liberty_limit_one_item_past_fails_inside_passes(plant):
    lib, path, where, attr, value, fails = LIMIT_PLANTS[plant]
    texts = {p.name: _limits_met(p.read_text()) for p in LIBS}
    assert [f for n, t in texts.items() for f in C.check_liberty_limits(t, SPEC, n)] == []
    planted = set_attribute(texts[lib.name], path, attr, value)
    assert _one_line_changed(texts[lib.name], planted, attr)
    texts[lib.name] = planted
    found = [f for n, t in texts.items() for f in C.check_liberty_limits(t, SPEC, n)]
    if not fails:
        assert found == []
    else:
        assert len(found) == 1 and found[0].startswith(f"{lib.name}: ") and attr in found[0], found
        assert where == "library" or f": {where}: " in found[0], found


# One header field of one corner's file just past the spec (0.001 off either way: 1 mV, 1 mC),
# or an operating-conditions name of another corner, the other file as committed: the header
# check over both files returns exactly one finding, naming the file, the field and the corner.
_NUM = r"([-+0-9.eE]+)"
HEADER_FIELDS = {
    "nom_voltage": rf"\bnom_voltage : {_NUM};",
    "nom_temperature": rf"\bnom_temperature : {_NUM};",
    "operating_conditions voltage": rf'operating_conditions \("[^"]+"\) \{{[^}}]*?\bvoltage : {_NUM};',
    "operating_conditions temperature": rf'operating_conditions \("[^"]+"\) \{{[^}}]*?\btemperature : {_NUM};',
    **{f"voltage_map {p}": rf'voltage_map \("{p}", {_NUM}\);' for p in ("VPWR", "VPB", "VGND", "VNB")},
}
HEADER_PLANTS = {
    **{f"{lib.stem}-{field}-{side}": (lib, field, d)
       for lib in LIBS for field in HEADER_FIELDS for side, d in (("0.001-above", 0.001), ("0.001-below", -0.001))},
    **{f"{lib.stem}-{field}-of-another-corner": (lib, field, None)
       for lib in LIBS for field in ("operating_conditions name", "default_operating_conditions")},
}


def _corner_of(lib: Path) -> str:
    return lib.stem.removeprefix("amrail__")


@pytest.mark.parametrize("plant", list(HEADER_PLANTS))
def test_liberty_header_one_field_just_past_fails_naming_it(plant):
    lib, field, d = HEADER_PLANTS[plant]
    corner = _corner_of(lib)
    other = next(c for c in SPEC.corners if c != corner)
    texts = {p.name: p.read_text() for p in LIBS}
    assert [f for n, t in texts.items() for f in C.check_liberty_header(t, SPEC, n)] == []
    text = texts[lib.name]
    if d is not None:
        pat = HEADER_FIELDS[field]
        ms = list(re.finditer(pat, text, re.S))
        assert len(ms) == 1, field
        m = ms[0]
        planted = text[:m.start(1)] + f"{float(m.group(1)) + d:g}" + text[m.end(1):]
    elif field == "operating_conditions name":
        planted, n = re.subn(rf'operating_conditions \("{corner}"\)', f'operating_conditions ("{other}")', text)
        assert n == 1
    else:
        planted = set_attribute(text, (), "default_operating_conditions", f'"{other}"')
    assert sum(a != b for a, b in zip(text.splitlines(), planted.splitlines())) == 1
    texts[lib.name] = planted
    found = [f for n, t in texts.items() for f in C.check_liberty_header(t, SPEC, n)]
    assert len(found) == 1 and found[0].startswith(f"{lib.name}: {field.split()[0]}"), found
    assert corner in found[0] and (d is None or field in found[0]), found
