"""LEF object model, writer, reader, GDS abstraction and the two LEF checks."""
from __future__ import annotations

import dataclasses
from pathlib import Path

import pytest

from conftest import load_case

from itsel.cells import PinSpec, get_cell
from itsel.errors import ItselError
from itsel.views import lef

fake_cell = load_case("views/fake_cell.py")

TOP = "dice_lat_x1"


def _build(tmp_path, tech, **kw):
    gds = fake_cell.draw_fake_cell(tmp_path / "cell.gds", TOP, **kw)
    macro = lef.lef_from_gds(gds, TOP, get_cell(TOP), tech)
    path = lef.write_lef([macro], lef.itsel_site(tech), tmp_path / "cell.lef")
    return gds, macro, path


def _rewrite(src: Path, dst: Path, edit) -> Path:
    """Read our LEF, apply ``edit(library)``, write it again."""
    lib = lef.read_lef(src)
    edit(lib)
    site = next(iter(lib.sites.values()), None)
    return lef.write_lef(list(lib.macros.values()), site, dst)


def _move(rect: lef.Rect, dx=0.0, dy=0.0) -> lef.Rect:
    return lef.Rect(rect.x1 + dx, rect.y1 + dy, rect.x2 + dx, rect.y2 + dy)


def test_macro_from_fake_gds(tmp_path, tech):
    _, m, path = _build(tmp_path, tech)
    assert (m.width, m.height) == (2.88, 5.04)
    assert m.symmetry == ("X",) and m.site == "itsel_slice" and m.cls == "CORE"
    assert [p.name for p in m.pins] == ["D", "G", "Q", "VDD", "VSS"]
    d, g, q, vdd, vss = m.pins
    assert (d.direction, d.use, d.shape) == ("INPUT", "SIGNAL", None)
    assert (g.direction, g.use) == ("INPUT", "CLOCK")
    assert (q.direction, q.use) == ("OUTPUT", "SIGNAL")
    assert (vdd.use, vdd.shape, vss.use, vss.shape) == ("POWER", "ABUTMENT", "GROUND", "ABUTMENT")
    assert [(p.layer, p.rects) for p in g.ports] == [("Metal3", [lef.Rect(1.34, 0.84, 1.54, 4.2)])]
    assert vss.ports[0].rects == [lef.Rect(0, -0.22, 2.88, 0.22)]
    obs = {o.layer for o in m.obs.layers}
    assert obs == {"Metal1", "Metal2"}  # Metal3 is all pin
    text = path.read_text()
    assert "SITE itsel_slice\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.48 BY 5.04 ;" in text


def test_obs_is_metal_minus_pins(tmp_path, tech):
    _, m, _ = _build(tmp_path, tech)
    m1 = lef._geom_region(m.obs.layers, "Metal1")
    # 0.16 x 2.6 + 1.54 x 0.16 + 0.28 x 0.26 (the X0 net and the D via pad), no rail
    assert abs(m1.area() * 1e-6 - (0.16 * 2.6 + 1.54 * 0.16 + 0.24 * 0.26)) < 1e-9
    rails = lef._geom_region(m.pin("VSS").ports, "Metal1")
    assert (m1 & rails).is_empty()


def test_round_trip(tmp_path, tech):
    _, m, path = _build(tmp_path, tech)
    back = lef.read_lef(path)
    assert list(back.sites) == ["itsel_slice"]
    assert back.macros[TOP] == m


def test_boundary_offset(tmp_path, tech):
    gds, m, path = _build(tmp_path, tech, origin=(4800, -1000))
    assert m.foreign == (4.8, -1.0) and m.origin == (0.0, 0.0)
    assert m.pin("D").ports[0].rects == [lef.Rect(0, 2.21, 0.6, 2.41)]
    assert lef.check_lef_vs_gds(path, gds, TOP, tech).ok


def test_check_passes_on_fresh_lef(tmp_path, tech):
    gds, _, path = _build(tmp_path, tech)
    res = lef.check_lef_vs_gds(path, gds, TOP, tech)
    assert res.ok, res.problems


@pytest.mark.parametrize("dx,dy,ok", [
    (0.005, 0.0, False),  # just past: 5 nm off its pin shape
    (0.0, -0.005, False),
    (0.5, 0.0, False),  # well off
])
def test_check_pin_moved_off_shape(tmp_path, tech, dx, dy, ok):
    gds, _, path = _build(tmp_path, tech)

    def edit(lib):
        p = lib.macros[TOP].pin("D")
        p.ports[0].rects = [_move(r, dx, dy) for r in p.ports[0].rects]

    bad = _rewrite(path, tmp_path / "bad.lef", edit)
    res = lef.check_lef_vs_gds(bad, gds, TOP, tech)
    assert res.ok is ok
    assert any("LEF pin D Metal2 RECT" in p for p in res.problems)


def test_check_pin_shrunk_inside_shape_passes_but_uncovered_fails(tmp_path, tech):
    gds, _, path = _build(tmp_path, tech)

    def edit(lib):  # just inside: 5 nm smaller on the right, still on the shape
        p = lib.macros[TOP].pin("D")
        r = p.ports[0].rects[0]
        p.ports[0].rects = [lef.Rect(r.x1, r.y1, r.x2 - 0.005, r.y2),
                            lef.Rect(r.x2 - 0.005, r.y1, r.x2, r.y2)]

    same = _rewrite(path, tmp_path / "split.lef", edit)
    assert lef.check_lef_vs_gds(same, gds, TOP, tech).ok

    def shrink(lib):  # the LEF pin no longer covers the whole GDS pin shape
        p = lib.macros[TOP].pin("D")
        r = p.ports[0].rects[0]
        p.ports[0].rects = [lef.Rect(r.x1, r.y1, r.x2 - 0.005, r.y2)]

    res = lef.check_lef_vs_gds(_rewrite(path, tmp_path / "shrunk.lef", shrink), gds, TOP, tech)
    assert not res.ok and any("not covered" in p for p in res.problems)


def test_check_pin_on_other_label_fails(tmp_path, tech):
    gds, _, path = _build(tmp_path, tech)

    def edit(lib):  # D and Q swapped: each rectangle lies on the other pin's shape
        m = lib.macros[TOP]
        m.pin("D").ports, m.pin("Q").ports = m.pin("Q").ports, m.pin("D").ports

    res = lef.check_lef_vs_gds(_rewrite(path, tmp_path / "swap.lef", edit), gds, TOP, tech)
    assert not res.ok and len([p for p in res.problems if "labelled" in p]) == 2


def test_check_missing_pin_and_size(tmp_path, tech):
    gds, _, path = _build(tmp_path, tech)

    def drop(lib):
        m = lib.macros[TOP]
        m.pins = [p for p in m.pins if p.name != "G"]

    res = lef.check_lef_vs_gds(_rewrite(path, tmp_path / "nog.lef", drop), gds, TOP, tech)
    assert not res.ok and "GDS pin G is missing from the LEF" in res.problems

    for dw, ok in ((0.005, False), (-0.005, False), (0.0, True)):
        def size(lib, dw=dw):
            lib.macros[TOP].width = round(lib.macros[TOP].width + dw, 6)

        res = lef.check_lef_vs_gds(_rewrite(path, tmp_path / "size.lef", size), gds, TOP, tech)
        assert res.ok is ok, (dw, res.problems)


def test_check_gds_pin_moved_under_lef(tmp_path, tech):
    """The GDS pin shape (and label) moved 5 nm, the LEF from the good layout."""
    _, _, path = _build(tmp_path, tech)
    moved = fake_cell.draw_fake_cell(tmp_path / "moved.gds", TOP, pin_shift={"Q": (0, 5)})
    res = lef.check_lef_vs_gds(path, moved, TOP, tech)
    assert not res.ok


def test_abstraction_refuses_bad_pins(tmp_path, tech):
    cell = get_cell(TOP)
    g1 = fake_cell.draw_fake_cell(tmp_path / "a.gds", TOP, unlabelled=("Q",))
    with pytest.raises(ItselError, match="has no label"):
        lef.lef_from_gds(g1, TOP, cell, tech)
    g2 = fake_cell.draw_fake_cell(tmp_path / "b.gds", TOP, extra_label="CLK")
    with pytest.raises(ItselError, match="CLK are not pins"):
        lef.lef_from_gds(g2, TOP, cell, tech)
    more = dataclasses.replace(cell, pins=cell.pins + (PinSpec("R", "input", "signal"),))
    with pytest.raises(ItselError, match=r"no labelled pin shape for pin\(s\) R"):
        lef.lef_from_gds(fake_cell.draw_fake_cell(tmp_path / "c.gds", TOP), TOP, more, tech)
    with pytest.raises(ItselError, match="no cell"):
        lef.lef_from_gds(g1, "nosuchcell", cell, tech)


def test_compare_lef(tmp_path, tech):
    _, _, path = _build(tmp_path, tech)
    # same content, other whitespace and order of rectangles: equal
    text = path.read_text().replace("\n    ", "\n\t ").replace(" ;", "  ;")
    reformatted = tmp_path / "ws.lef"
    reformatted.write_text(text)
    assert lef.compare_lef(reformatted, path).ok

    def rev(lib):
        for o in lib.macros[TOP].obs.layers:
            o.rects.reverse()

    assert lef.compare_lef(_rewrite(path, tmp_path / "rev.lef", rev), path).ok

    edits = {
        "rect": lambda lib: setattr(lib.macros[TOP].pin("Q").ports[0], "rects",
                                    [_move(lib.macros[TOP].pin("Q").ports[0].rects[0], 0.005)]),
        "direction": lambda lib: setattr(lib.macros[TOP].pin("Q"), "direction", "INOUT"),
        "obs": lambda lib: lib.macros[TOP].obs.layers[0].rects.pop(),
        "symmetry": lambda lib: setattr(lib.macros[TOP], "symmetry", ("X", "Y")),
        "site": lambda lib: lib.sites.__setitem__(
            "itsel_slice", dataclasses.replace(lib.sites["itsel_slice"], height=3.78)),
    }
    for what, edit in edits.items():
        res = lef.compare_lef(path, _rewrite(path, tmp_path / f"{what}.lef", edit))
        assert not res.ok, what


def test_reader_reads_kit_lef(kit):
    lib = lef.read_lef(kit.stdcell_lef)
    assert "CoreSite" in lib.sites and len(lib.macros) > 70
    m = lib.macros["sg13g2_dlhq_1"]
    assert (m.width, m.height) == (8.16, 3.78)
    assert m.pin("GATE").ports[0].rects == [lef.Rect(6.575, 1.57, 6.905, 2.0)]


def test_site_only_lef(tmp_path, tech):
    path = lef.write_site_lef(tech, tmp_path / "site.lef")
    lib = lef.read_lef(path)
    assert lib.macros == {}
    s = lib.sites["itsel_slice"]
    assert (s.cls, s.symmetry, s.width, s.height) == ("CORE", ("Y",), 0.48, 5.04)
