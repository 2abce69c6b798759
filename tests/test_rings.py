"""Ring closure can fail: a layer the check needs and cannot see is an error
(never 0 islands and a pass), and the island count found in each context is
compared with the count the cells' data expect (cell.json "nmos_islands").

Holds deliberate test bugs: the copies made below of the build's layout
without a layer (_without), removed, not GDS or cut in half, and of the cell
data with a wrong count or field (_data_copy, _rings_copy).
"""
from __future__ import annotations

import json
import shutil
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from itsel.build import check_inputs
from itsel.cells import get_cell, load_spec
from itsel.errors import ItselError
from itsel.layout.rings import check_rings, expected_islands, island_count_problems

REPO = Path(__file__).resolve().parents[1]
TECH = REPO / "tech" / "sg13g2_slice.py"


@pytest.fixture(scope="module")
def single(dice_build) -> tuple[Path, str]:
    """The build's end-cap | dice_lat_x1 | end-cap (read only)."""
    gds = sorted((dice_build / "context" / "single").glob("*.gds"))
    assert len(gds) == 1, gds
    return gds[0], gds[0].stem


def _without(gds: Path, top: str, tech, layer: str, out: Path) -> Path:
    """A copy of ``gds`` with every shape of ``layer`` deleted (in every cell)."""
    ly = db.Layout()
    ly.read(str(gds))
    li = ly.find_layer(*tech.layers[layer])
    assert li is not None, f"{gds} has no {layer} to delete"
    ly.delete_layer(li)
    ly.write(str(out))
    return out


# ------------------------------------------------------------ layers it needs
@pytest.mark.parametrize("layer", ["Activ", "pSD", "NWell"])
def test_layer_map_without_a_needed_layer_raises(single, tech, layer):
    short = replace(tech, layers={k: v for k, v in tech.layers.items() if k != layer})
    with pytest.raises(ItselError, match=rf"layer map has no {layer} layer"):
        check_rings(*single, short)
    with pytest.raises(ItselError, match=rf"layer map has no {layer} layer"):
        check_rings(*single, short, expect_islands=0)


@pytest.mark.parametrize("layer", ["pSD", "NWell"])
def test_gds_without_a_needed_layer_raises(single, tech, tmp_path, layer):
    gds, top = single
    bad = _without(gds, top, tech, layer, tmp_path / "bad.gds")
    for expect in (None, 0, 2):
        with pytest.raises(ItselError, match=rf"has no {layer} \(GDS layer"):
            check_rings(bad, top, tech, expect_islands=expect)


@pytest.mark.parametrize("case", ["removed", "not_gds", "cut_in_half"])
def test_gds_removed_or_garbled_raises(single, tech, tmp_path, case):
    """The layout the check reads is gone, is not GDS at all, or is the
    context's GDS cut in half: an error naming the file, never islands and a
    pass, whatever the count expected."""
    gds, top = single
    bad = tmp_path / gds.name
    if case == "not_gds":
        bad.write_text("this is not a GDS stream\n")
    elif case == "cut_in_half":
        data = gds.read_bytes()
        bad.write_bytes(data[: len(data) // 2])
    for expect in (None, 0, 2):
        with pytest.raises(ItselError, match=rf"{bad.name}"):
            check_rings(bad, top, tech, expect_islands=expect)


def test_gds_without_activ(single, tech, tmp_path):
    """No Activ at all: an error, unless 0 NMOS islands are expected (a cell
    without diffusion has nothing to ring)."""
    gds, top = single
    bad = _without(gds, top, tech, "Activ", tmp_path / "bad.gds")
    for expect in (None, 1, 2):
        with pytest.raises(ItselError, match=r"has no Activ \(GDS layer"):
            check_rings(bad, top, tech, expect_islands=expect)
    r = check_rings(bad, top, tech, expect_islands=0)
    assert r.ok and r.islands == 0


def test_intact_context(single, tech):
    r = check_rings(*single, tech)
    assert r.ok and r.islands == get_cell("dice_lat_x1").nmos_islands, r.problems


# ------------------------------------------------------------ the count against the data
def test_expected_islands():
    assert expected_islands(2, 0) == 2
    assert expected_islands(2, 0, cols=2, rows=2) == 8
    assert expected_islands(4, 1, cols=2, rows=3) == 30  # each row: 2 cells and 2 end-caps
    for bad in ((-1, 0), (2, True), (2.0, 0)):
        with pytest.raises(ItselError):
            expected_islands(*bad)


def test_island_count_problems_canned():
    assert island_count_problems({"single": 2, "array": 8}, {"single": 2, "array": 8}) == []
    more = island_count_problems({"single": 3, "array": 12}, {"single": 2, "array": 8})
    assert more == ["single: 3 NMOS island(s) expected from the cell data, 2 found",
                    "array: 12 NMOS island(s) expected from the cell data, 8 found"]
    fewer = island_count_problems({"single": 1, "array": 8}, {"single": 2, "array": 8})
    assert fewer == ["single: 1 NMOS island(s) expected from the cell data, 2 found"]
    assert island_count_problems({"single": 2}, {}) == ["single: 2 NMOS island(s) expected, none counted"]
    assert island_count_problems({}, {"array": 8}) == ["array: 8 NMOS island(s) found, no count expected"]


def _data_copy(tmp_path: Path, name: str, islands) -> Path:
    d = json.loads(get_cell(name).data_file.read_text())
    if islands is None:
        d.pop("nmos_islands")
    else:
        d["nmos_islands"] = islands
    out = tmp_path / "cells" / name
    out.mkdir(parents=True)
    (out / "cell.json").write_text(json.dumps(d, indent=1))
    shutil.copy(get_cell(name).cdl, out / f"{name}.cdl")
    return out / "cell.json"


@pytest.mark.parametrize("delta", [-1, 0, 1])
def test_count_against_cell_data_on_the_built_context(single, tech, tmp_path, delta):
    """The ring gate's comparison on the build's single context: the count
    the cell data state passes, one more and one fewer fail, with a brief
    naming expected and found."""
    true = get_cell("dice_lat_x1").nmos_islands
    spec = load_spec(_data_copy(tmp_path, "dice_lat_x1", true + delta))
    cap = get_cell("tapcap_x1")
    want = expected_islands(spec.nmos_islands, cap.nmos_islands)
    r = check_rings(*single, tech, expect_islands=want)
    assert r.ok and r.islands == true, r.problems
    problems = island_count_problems({"single": want}, {"single": r.islands})
    if delta == 0:
        assert problems == []
    else:
        assert problems == [f"single: {true + delta} NMOS island(s) expected from the cell data, {true} found"]


# ------------------------------------------------------------ the data field
@pytest.mark.parametrize("value", ["2", -1, True, 2.0])
def test_nmos_islands_must_be_a_count(tmp_path, value):
    with pytest.raises(ItselError, match="nmos_islands must be a count"):
        load_spec(_data_copy(tmp_path, "dice_lat_x1", value))


def test_cells_state_their_islands():
    assert get_cell("dice_lat_x1").nmos_islands == 2
    assert get_cell("tapcap_x1").nmos_islands == 0
    assert load_spec(REPO / "cells" / "dice_dffr_x1" / "cell.json").nmos_islands == 4
    # whether the ring_closure gate judges the cell alone as well (itsel.build): its data say so
    assert get_cell("dice_lat_x1").rings_close_alone is True
    assert get_cell("dice_dffr_x1").rings_close_alone is True
    assert get_cell("tapcap_x1").rings_close_alone is None  # no NMOS island, no ring of its own


def _rings_copy(tmp_path: Path, name: str, value) -> Path:
    p = _data_copy(tmp_path, name, get_cell(name).nmos_islands)
    d = json.loads(p.read_text())
    if value is None:
        d.pop("rings_close_alone")
    else:
        d["rings_close_alone"] = value
    p.write_text(json.dumps(d, indent=1))
    return p


@pytest.mark.parametrize("value", ["yes", 1, 0, None])
def test_rings_close_alone_must_be_stated_as_true_or_false(tmp_path, value):
    """A cell with NMOS islands states rings_close_alone, true or false;
    missing or of another type, its data do not load."""
    with pytest.raises(ItselError, match="rings_close_alone"):
        load_spec(_rings_copy(tmp_path, "dice_lat_x1", value))
    assert load_spec(_rings_copy(tmp_path / "f", "dice_lat_x1", False)).rings_close_alone is False


def test_build_refuses_a_cell_without_the_count(kit, tmp_path):
    """Bad input, found before any file is written."""
    _data_copy(tmp_path, "dice_lat_x1", None)
    with pytest.raises(ItselError, match="no 'nmos_islands'"):
        check_inputs("dice_lat_x1", TECH, tmp_path / "cells")
    assert check_inputs("dice_lat_x1", TECH)[0].nmos_islands == 2


# ------------------------------------------------------------ the mixed array
@pytest.mark.parametrize("n", [1, 2, 3])
def test_mixed_pattern_places_every_cell_both_ways(n):
    from itsel.layout.context import mixed_pattern

    for row in (0, 1):
        p = mixed_pattern(n, row)
        assert len(p) == 2 * n
        for k in range(n):
            assert sorted(my for c, my in p if c == k) == [False, True], (n, row, p)
        assert p[0][0] == row % n  # odd rows start with the next cell: other neighbours across the rail


def test_mixed_array_islands_from_the_cells_data(tech, tmp_path):
    """The mixed array of every storage cell holds, per row, each cell's
    islands twice; the ring check counts that many, each closed."""
    from itsel.cells import cells_of_kind
    from itsel.layout import build_layout, make_mixed_context

    cells = sorted((c for k in ("latch", "flop") for c in cells_of_kind(k)), key=lambda c: c.name)
    assert [c.name for c in cells] == ["dice_dffr_x1", "dice_lat_x1", "ms_dffr_x1"]
    cap = get_cell("tapcap_x1")
    gds = [(build_layout(c, tech, tmp_path / c.name).gds, c.name) for c in cells]
    m = make_mixed_context(gds, build_layout(cap, tech, tmp_path / cap.name).gds, tech, tmp_path / "mixed")
    r = check_rings(m.gds, m.top, tech)
    want = m.rows * sum(expected_islands(c.nmos_islands, 0, 2, 1) for c in cells) \
        + expected_islands(0, cap.nmos_islands, 0, m.rows)
    assert r.ok and r.islands == want == 36, (r.islands, want, r.problems)
