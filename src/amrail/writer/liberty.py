"""Liberty (NLDM) text from characterisation data.  Pure formatting: the
same data gives the same bytes (sorted cells, pins and arcs; numbers with
``DIGITS`` significant digits; no dates).

Units: time ns, capacitance pF, leakage nW, internal energy pJ
(1 V x 1 V x 1 pF).  Thresholds (delay 50 %, slew 20-80 %, derate 1) as in
the sky130_fd_sc_hs Liberty files."""
from __future__ import annotations

from typing import Iterable

DIGITS = 4
PREFIX = "amrail__"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")


def num(x: float, digits: int = DIGITS) -> str:
    s = f"{x:.{digits}g}"
    return "0" if s in ("-0", "0") else s


def _list(xs: Iterable[float]) -> str:
    return '"' + ", ".join(num(x) for x in xs) + '"'


def _kv(ind: int, k: str, v) -> str:
    return " " * ind + f"{k} : {v};\n"


def _table(ind: int, kind: str, template: str, slews, loads, rows) -> str:
    sp = " " * ind
    vals = (", \\\n" + sp + "    ").join(_list(r) for r in rows)
    return (f"{sp}{kind} (\"{template}\") {{\n"
            f"{sp}  index_1({_list(slews)});\n"
            f"{sp}  index_2({_list(loads)});\n"
            f"{sp}  values({vals});\n"
            f"{sp}}}\n")


def _header(lib, n_slew: int, n_load: int) -> str:
    name = f"{PREFIX}{lib.corner}"
    v = lib.voltage
    idx = lambda n: '"' + ", ".join(str(i + 1) for i in range(n)) + '"'  # noqa: E731
    out = [f'library ("{name}") {{\n',
           '  comment : "amrail: characterised with ngspice on Magic-extracted (C) netlists by amrail.char";\n',
           '  technology (cmos);\n',
           _kv(2, "delay_model", "table_lookup"),
           _kv(2, "time_unit", '"1ns"'), _kv(2, "voltage_unit", '"1V"'),
           _kv(2, "current_unit", '"1mA"'), _kv(2, "leakage_power_unit", '"1nW"'),
           _kv(2, "pulling_resistance_unit", '"1kohm"'),
           '  capacitive_load_unit (1, pf);\n',
           _kv(2, "default_cell_leakage_power", 0), _kv(2, "default_fanout_load", 1),
           _kv(2, "default_inout_pin_cap", 0), _kv(2, "default_input_pin_cap", 0),
           _kv(2, "default_output_pin_cap", 0), _kv(2, "default_max_transition", 1.5),
           _kv(2, "input_threshold_pct_rise", 50), _kv(2, "input_threshold_pct_fall", 50),
           _kv(2, "output_threshold_pct_rise", 50), _kv(2, "output_threshold_pct_fall", 50),
           _kv(2, "slew_lower_threshold_pct_rise", 20), _kv(2, "slew_lower_threshold_pct_fall", 20),
           _kv(2, "slew_upper_threshold_pct_rise", 80), _kv(2, "slew_upper_threshold_pct_fall", 80),
           _kv(2, "slew_derate_from_library", 1),
           _kv(2, "nom_process", 1), _kv(2, "nom_temperature", num(lib.temperature)),
           _kv(2, "nom_voltage", num(v)),
           f'  voltage_map ("VPWR", {num(v)});\n', f'  voltage_map ("VPB", {num(v)});\n',
           '  voltage_map ("VGND", 0);\n', '  voltage_map ("VNB", 0);\n',
           f'  operating_conditions ("{lib.corner}") {{\n',
           _kv(4, "process", 1), _kv(4, "temperature", num(lib.temperature)),
           _kv(4, "voltage", num(v)), _kv(4, "tree_type", "balanced_tree"), "  }\n",
           _kv(2, "default_operating_conditions", f'"{lib.corner}"'),
           '  lu_table_template ("delay_template") {\n',
           _kv(4, "variable_1", "input_net_transition"),
           _kv(4, "variable_2", "total_output_net_capacitance"),
           f"    index_1({idx(n_slew)});\n    index_2({idx(n_load)});\n  }}\n",
           '  power_lut_template ("energy_template") {\n',
           _kv(4, "variable_1", "input_transition_time"),
           _kv(4, "variable_2", "total_output_net_capacitance"),
           f"    index_1({idx(n_slew)});\n    index_2({idx(n_load)});\n  }}\n"]
    return "".join(out)


def _pg_pins() -> str:
    out = []
    for p, t in (("VGND", "primary_ground"), ("VNB", "primary_ground"),
                 ("VPB", "primary_power"), ("VPWR", "primary_power")):
        out.append(f'    pg_pin ("{p}") {{\n' + _kv(6, "pg_type", t) + _kv(6, "voltage_name", f'"{p}"')
                   + "    }\n")
    return "".join(out)


def _cell(c) -> str:
    out = [f'  cell ("{PREFIX}{c.name}") {{\n', _kv(4, "area", num(c.area, 6))]
    leaks = [v for _, v in c.leakage]
    out.append(_kv(4, "cell_leakage_power", num(sum(leaks) / len(leaks) if leaks else 0)))
    for when, v in sorted(c.leakage):
        if when:
            out.append("    leakage_power () {\n" + _kv(6, "value", num(v))
                       + _kv(6, "when", f'"{when}"') + "    }\n")
    if c.kind == "tap":
        out.append(_kv(4, "is_physical_only", "true"))
    if c.kind == "fill":
        out.append(_kv(4, "is_physical_only", "true"))
    out.append(_pg_pins())
    slew_max = max((a.slews[-1] for a in c.arcs), default=None)
    for pin in sorted(c.inputs):
        cap = c.pin_cap[pin]
        out.append(f'    pin ("{pin}") {{\n' + _kv(6, "direction", "input")
                   + _kv(6, "capacitance", num((cap["rise"] + cap["fall"]) / 2))
                   + _kv(6, "rise_capacitance", num(cap["rise"]))
                   + _kv(6, "fall_capacitance", num(cap["fall"]))
                   + (_kv(6, "max_transition", num(slew_max)) if slew_max is not None else "")
                   + _kv(6, "related_ground_pin", "VGND") + _kv(6, "related_power_pin", "VPWR")
                   + "    }\n")
    for pin in sorted(c.outputs):
        arcs = sorted((a for a in c.arcs if a.out == pin), key=lambda a: (a.pin, a.when, a.sense))
        out.append(f'    pin ("{pin}") {{\n' + _kv(6, "direction", "output")
                   + _kv(6, "function", f'"({c.function[pin]})"' if c.function[pin] not in ("0", "1")
                         else f'"{c.function[pin]}"'))
        if arcs:
            out.append(_kv(6, "max_capacitance", num(max(a.loads[-1] for a in arcs))))
        out.append(_kv(6, "related_ground_pin", "VGND") + _kv(6, "related_power_pin", "VPWR"))
        for a in arcs:
            cond = (_kv(8, "when", f'"{a.when}"') + _kv(8, "sdf_cond", f'"{a.when}"')) if a.when else ""
            out.append("      timing () {\n" + _kv(8, "related_pin", f'"{a.pin}"')
                       + _kv(8, "timing_sense", a.sense) + _kv(8, "timing_type", "combinational") + cond)
            for t in TABLES:
                out.append(_table(8, t, "delay_template", a.slews, a.loads, a.tables[t]))
            out.append("      }\n")
        for a in arcs:
            out.append("      internal_power () {\n" + _kv(8, "related_pin", f'"{a.pin}"')
                       + (_kv(8, "when", f'"{a.when}"') if a.when else ""))
            for t in POWER:
                out.append(_table(8, t, "energy_template", a.slews, a.loads, a.tables[t]))
            out.append("      }\n")
        out.append("    }\n")
    out.append("  }\n")
    return "".join(out)


def liberty_text(lib) -> str:
    """``lib``: an ``amrail.char.nldm.LibChar`` (corner, temperature, voltage, cells)."""
    arcs = [a for c in lib.cells for a in c.arcs]
    n_slew = max((len(a.slews) for a in arcs), default=1)
    n_load = max((len(a.loads) for a in arcs), default=1)
    sizes = {(len(a.slews), len(a.loads)) for a in arcs}
    if len(sizes) > 1:
        raise ValueError(f"tables of different sizes {sorted(sizes)}: one template per size needed")
    return (_header(lib, n_slew, n_load)
            + "".join(_cell(c) for c in sorted(lib.cells, key=lambda c: c.name)) + "}\n")
