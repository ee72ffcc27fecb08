"""PCell parameters, errors and the DRC/LVS sweep."""
import pytest

from amrail.geom import Drawing, Rect
from amrail.pcell.fet import FetParams, ParamError, draw_fet
from amrail.proof import sweep as sw
from amrail.proof.harness import harness
from amrail.verify import klayout_drc, magic
from amrail.writer.gds import write_gds, cell_name

from conftest import jobs


@pytest.mark.parametrize("kw,words", [
    (dict(device="nfet_01v8", w=0.355), ["w=0.355", "difftap.2.sc"]),
    (dict(device="pfet_01v8", w=0.36), ["w=0.36", "difftap.2"]),
    (dict(device="nfet_01v8", w=0.42, standard_cell=False, ), None),
    (dict(device="nfet_01v8", w=0.40, standard_cell=False), ["difftap.2"]),
    (dict(l=0.14), ["l=0.14", "poly.1a"]),
    (dict(l=9.0), ["l=9.0", "not allowed"]),
    (dict(w=0.4213), ["w=0.4213", "grid"]),
    (dict(l=0.153), ["l=0.153", "grid"]),
    (dict(device="nfet_05v0"), ["nfet_05v0", "unknown device"]),
    (dict(nf=0), ["nf=0"]),
    (dict(depth=4), ["depth=4"]),
    (dict(gate="left"), ["gate='left'"]),
    (dict(nf=2, contacts=(True, True)), ["contacts", "nf=2"]),
])
def test_bad_parameters_name_parameter_and_rule(kw, words):
    if words is None:
        draw_fet(FetParams(**kw))          # legal: must draw
        return
    with pytest.raises(ParamError) as e:
        draw_fet(FetParams(**kw))
    for w in words:
        assert w in str(e.value), str(e.value)


def test_draw_is_deterministic(tmp_path):
    p = FetParams("pfet_01v8", 1.0, 1.0, 3, depth=3, gate="below")
    a = write_gds([draw_fet(p).drawing], tmp_path / "a.gds").read_bytes()
    b = write_gds([draw_fet(p).drawing], tmp_path / "b.gds").read_bytes()
    assert a == b


def test_keeper_long_l_pfet_draws():
    lay = draw_fet(FetParams("pfet_01v8", 0.42, 1.0, 1))
    assert lay.gates[0].w == 1000


def test_sweep_all_clean(tmp_path):
    """Every sweep instance: 0 Magic, 0 KLayout, .mag == GDS, W/L/nf extracted, LVS clean;
    wrong-W schematics fail netgen."""
    results, secs = sw.sweep(tmp_path, jobs(), log=lambda *_: None)
    bad = [(r.name, r.notes) for r in results if not r.clean]
    assert not bad, bad
    assert len(results) == len(sw.instances())
    assert all(r.negative_caught for r in results if r.negative_caught is not None)
    assert sum(r.negative_caught is not None for r in results) >= 2


def _narrowed(d: Drawing, layer: str) -> Drawing:
    """Copy of ``d`` with its first ``layer`` rectangle one grid step narrower."""
    out = Drawing(d.name + "_bad")
    done = False
    for l, r in d.shapes:
        if l == layer and not done:
            r = Rect(r.x0, r.y0, r.x1 - 5, r.y1) if r.w <= r.h else Rect(r.x0, r.y0, r.x1, r.y1 - 5)
            done = True
        out.shapes.append((l, r))
    out.labels = list(d.labels)
    return out


@pytest.mark.parametrize("layer,magic_rule,kl_rule", [("li1", "li.1", "li.1"), ("poly", "poly.1a", "poly.1a")])
def test_instance_one_step_below_width_is_flagged(tmp_path, layer, magic_rule, kl_rule):
    h = harness("neg", [FetParams("nfet_01v8", 0.42, 0.15, 1, depth=2)])
    bad = _narrowed(h.drawing, layer)
    # the narrowed rectangle must now be exactly one step below the width rule
    gds = write_gds([h.drawing, bad], tmp_path / "neg.gds")
    good_m = magic.drc(gds, cell_name("neg"), tmp_path / "mg")
    bad_m = magic.drc(gds, cell_name("neg_bad"), tmp_path / "mb")
    bad_k = klayout_drc.drc(gds, cell_name("neg_bad"), tmp_path / "kb")
    assert good_m.count == 0
    assert bad_m.count > 0 and magic_rule in bad_m.by_rule, bad_m.by_rule
    assert bad_k.count > 0 and kl_rule in bad_k.by_rule, bad_k.by_rule
