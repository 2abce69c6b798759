"""XOR of a layout's Activ / GatPoly / Metal1 against every kit standard cell.

The kit-cell copies below are test data made at test time in tmp_path (never
committed, never a cell of ours)."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import load_case

from itsel.errors import ItselError
from itsel.xor import XOR_LAYERS, xor_against_kit

fake_cell = load_case("views/fake_cell.py")


def _copy_layers(kit, kit_cell: str, out: Path, trans: kdb.Trans, edit=None,
                 extra=("Cont", (6, 0))) -> Path:
    """A new cell 'probe' holding the kit cell's three XOR layers (and Cont),
    transformed by ``trans``; ``edit(name, region) -> region`` may change one."""
    kly = kdb.Layout()
    kly.read(str(kit.stdcell_gds))
    src = kly.cell(kit_cell)
    ly = kdb.Layout()
    ly.dbu = kly.dbu
    c = ly.create_cell("probe")
    for name, (l, d) in list(XOR_LAYERS.items()) + [extra]:
        r = kdb.Region(src.begin_shapes_rec(kly.find_layer(l, d)))
        if edit:
            r = edit(name, r)
        c.shapes(ly.layer(l, d)).insert(r.transformed(trans))
    ly.write(str(out))
    return out


def test_copy_of_kit_cell_is_found(tmp_path, kit):
    gds = _copy_layers(kit, "sg13g2_inv_1", tmp_path / "c.gds", kdb.Trans(7300, -2100))
    res = xor_against_kit(gds, "probe", kit)
    assert "sg13g2_inv_1" in res.equal_to and not res.ok
    assert "R0" in res.orientations["sg13g2_inv_1"]
    assert res.kit_cells > 70 and res.compared + res.skipped == res.kit_cells
    assert res.skipped > 0.8 * res.kit_cells  # the bbox pre-filter does its job


def test_mirrored_copy_is_found(tmp_path, kit):
    gds = _copy_layers(kit, "sg13g2_nand2_1", tmp_path / "m.gds",
                       kdb.Trans(kdb.Trans.M0, 480, 3000))
    res = xor_against_kit(gds, "probe", kit)
    assert res.equal_to == ["sg13g2_nand2_1"]
    assert res.orientations["sg13g2_nand2_1"] == ["MX"]


def test_split_shapes_still_equal(tmp_path, kit):
    """Just inside: the same geometry cut into other pieces is still equal."""
    def cut(name, r):
        if name != "Metal1":
            return r
        half = kdb.Region(kdb.Box(-10000, -10000, 700, 10000))
        pieces = kdb.Region()
        pieces.insert(list((r & half).each()))
        pieces.insert(list((r - half).each()))
        assert pieces.count() > r.merged().count()  # really cut into more shapes
        return pieces
    gds = _copy_layers(kit, "sg13g2_inv_1", tmp_path / "s.gds", kdb.Trans(), edit=cut)
    assert "sg13g2_inv_1" in xor_against_kit(gds, "probe", kit).equal_to


@pytest.mark.parametrize("layer", ["Activ", "GatPoly", "Metal1"])
def test_five_nm_difference_is_not_equal(tmp_path, kit, layer):
    """Just past: one layer grown by 5 nm on one edge of one shape."""
    def grow(name, r):
        if name != layer:
            return r
        polys = list(r.merged().each())
        b = polys[0].bbox()
        return r + kdb.Region(kdb.Box(b.right, b.bottom, b.right + 5, b.bottom + 160))
    gds = _copy_layers(kit, "sg13g2_inv_1", tmp_path / "g.gds", kdb.Trans(), edit=grow)
    assert "sg13g2_inv_1" not in xor_against_kit(gds, "probe", kit).equal_to


def test_our_probe_cell_is_no_kit_cell(tmp_path, kit):
    gds = fake_cell.draw_fake_cell(tmp_path / "f.gds", "fake_lat")
    res = xor_against_kit(gds, "fake_lat", kit)
    assert res.equal_to == [] and res.ok and res.kit_cells > 70


def test_every_tenth_kit_cell_finds_itself(kit):
    ly = kdb.Layout()
    ly.read(str(kit.stdcell_gds))
    names = sorted(c.name for c in ly.each_cell())[::10]
    for n in names:
        assert n in xor_against_kit(kit.stdcell_gds, n, kit).equal_to, n


def test_empty_cell_is_an_error(tmp_path, kit):
    ly = kdb.Layout()
    c = ly.create_cell("empty")
    c.shapes(ly.layer(189, 4)).insert(kdb.Box(0, 0, 480, 5040))
    ly.write(str(tmp_path / "e.gds"))
    with pytest.raises(ItselError, match="no Activ, GatPoly or Metal1"):
        xor_against_kit(tmp_path / "e.gds", "empty", kit)


@pytest.mark.parametrize("name", ["dice_lat_x1", "tapcap_x1"])
def test_real_cells_are_no_kit_cells(tmp_path, kit, tech, name):
    from itsel.cells import get_cell
    from itsel.layout import build_layout

    lay = build_layout(get_cell(name), tech, tmp_path / name)
    res = xor_against_kit(lay.gds, lay.top, kit)
    assert res.equal_to == [] and res.kit_cells > 70
