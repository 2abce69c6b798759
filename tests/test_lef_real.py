"""LEF of the real cells, drawn at test time by itsel.layout.build_layout:
abstraction, LEF-vs-GDS check (fresh and damaged), regeneration compare, and
OpenROAD reading both cells' LEFs with the kit tech LEF."""
from __future__ import annotations

import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from itsel.cells import get_cell
from itsel.layout import build_layout
from itsel.views import lef

CELLS = ("dice_lat_x1", "tapcap_x1")


@pytest.fixture(scope="module")
def real(tmp_path_factory, tech):
    out = tmp_path_factory.mktemp("real_cells")
    res = {}
    for name in CELLS:
        lay = build_layout(get_cell(name), tech, out / name)
        m = lef.lef_from_gds(lay.gds, lay.top, get_cell(name), tech)
        path = lef.write_lef([m], lef.itsel_site(tech), out / f"{name}.lef")
        res[name] = (lay, m, path)
    return res


def _moved_pin_copy(gds: Path, top: str, layer: tuple[int, int], dx: int, dy: int, out: Path) -> Path:
    """Copy of ``gds`` with every pin shape on ``layer`` (and its label) moved."""
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(top)
    for ld in (layer, (layer[0], 25)):
        li = ly.find_layer(*ld)
        for sh in list(c.shapes(li).each()):
            sh.transform(kdb.Trans(dx, dy))
    ly.write(str(out))
    return out


@pytest.mark.parametrize("name", CELLS)
def test_real_cell_lef_matches_gds(real, tech, name):
    lay, m, path = real[name]
    res = lef.check_lef_vs_gds(path, lay.gds, lay.top, tech)
    assert res.ok, res.problems
    assert (m.width, m.height) == (pytest.approx(lay.width), pytest.approx(lay.height))
    assert {p.name for p in m.pins} == set(get_cell(name).pin_names)
    for p in m.pins:  # the generator's own pin record agrees
        layer, box = lay.pins[p.name]
        assert p.ports[0].layer == layer
        assert p.ports[0].rects == [lef.Rect(*box)]


def test_real_cell_obs_is_all_non_pin_metal(real, tech):
    lay, m, _ = real["dice_lat_x1"]
    ly = kdb.Layout()
    ly.read(str(lay.gds))
    top = ly.cell(lay.top)
    for layer in lef.ROUTING:
        metal = kdb.Region(top.begin_shapes_rec(ly.find_layer(*tech.layers[layer]))).merged()
        pins = kdb.Region(top.begin_shapes_rec(ly.find_layer(*tech.layers[f"{layer}.pin"])))
        covered = lef._geom_region(m.obs.layers, layer) + lef._geom_region(
            [g for p in m.pins for g in p.ports], layer)
        assert (metal - covered).is_empty(), layer
        assert (lef._geom_region(m.obs.layers, layer) & pins).is_empty(), layer


@pytest.mark.parametrize("dy,ok", [(5, False), (0, True)])
def test_real_cell_damaged_copy(real, tech, tmp_path, dy, ok):
    """The Metal2 data pins (shape and label) moved 5 nm in a copy of a fresh
    build: the committed-style LEF of the fresh build no longer fits."""
    lay, _, path = real["dice_lat_x1"]
    moved = _moved_pin_copy(lay.gds, lay.top, tech.layers["Metal2.pin"], 0, dy, tmp_path / "m.gds")
    res = lef.check_lef_vs_gds(path, moved, lay.top, tech)
    assert res.ok is ok, res.problems


def test_real_cell_regeneration_compare(real, tech, tmp_path):
    lay, _, path = real["dice_lat_x1"]
    again = lef.write_lef([lef.lef_from_gds(lay.gds, lay.top, get_cell("dice_lat_x1"), tech)],
                          lef.itsel_site(tech), tmp_path / "again.lef")
    assert lef.compare_lef(path, again).ok
    moved = _moved_pin_copy(lay.gds, lay.top, tech.layers["Metal3.pin"], 5, 0, tmp_path / "g.gds")
    other = lef.write_lef([lef.lef_from_gds(moved, lay.top, get_cell("dice_lat_x1"), tech)],
                          lef.itsel_site(tech), tmp_path / "other.lef")
    res = lef.compare_lef(path, other)
    assert not res.ok and any("PIN G Metal3" in p for p in res.problems)


def test_openroad_places_real_cells(real, kit, tmp_path):
    w = round(real["dice_lat_x1"][1].width * 1000)
    tw = round(real["tapcap_x1"][1].width * 1000)
    (tmp_path / "t.def").write_text(f"""VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN t ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 48000 10080 ) ;
ROW ROW_0 itsel_slice 0 0 N DO 100 BY 1 STEP 480 0 ;
ROW ROW_1 itsel_slice 0 5040 FS DO 100 BY 1 STEP 480 0 ;
COMPONENTS 4 ;
- t0 tapcap_x1 + PLACED ( 0 0 ) N ;
- u0 dice_lat_x1 + PLACED ( {tw} 0 ) N ;
- t1 tapcap_x1 + PLACED ( {tw + w} 0 ) N ;
- u1 dice_lat_x1 + PLACED ( 960 4000 ) N ;
END COMPONENTS
NETS 0 ;
END NETS
END DESIGN
""")
    (tmp_path / "t.tcl").write_text(f"""read_lef {kit.tech_lef}
read_lef {real['dice_lat_x1'][2]}
read_lef {real['tapcap_x1'][2]}
read_def t.def
detailed_placement
check_placement -verbose
foreach inst [[ord::get_db_block] getInsts] {{
  puts "INST [$inst getName] [$inst getOrient] [lindex [$inst getLocation] 1]"
}}
""")
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "t.tcl"], cwd=tmp_path,
                       capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert p.returncode == 0 and "[ERROR" not in out and "[WARNING" not in out, out
    assert "INST u1 MX 5040" in out and "INST u0 R0 0" in out, out
