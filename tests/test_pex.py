"""Magic extraction (run_pex), the netgen second opinion and the parasitic gate.

The extracted cell comes from a fresh layout build in tmp_path (same layout
as the pipeline's build/dice_lat_x1/pex/dice_lat_x1.pex.spice).
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from itsel.cells import get_cell
from itsel.errors import ItselError
from itsel.pex import lvs_netlist, netgen_lvs, run_pex
from itsel.sim.netlist import (count_parasitics, prepare_netlist, read_subckts, require_parasitics,
                               schematic_subckt, wrapper_name)

CELL = "dice_lat_x1"
CASES = Path(__file__).resolve().parent / "cases" / "sim"


@pytest.fixture(scope="module")
def layout(kit, tech, tmp_path_factory):
    from itsel.layout import build_layout

    root = tmp_path_factory.mktemp("pex_build") / "build" / CELL
    return build_layout(get_cell(CELL), tech, root)


@pytest.fixture(scope="module")
def extracted(kit, layout):
    return run_pex(kit, layout.gds, CELL, layout.gds.parent / "pex")


def test_run_pex_keeps_r_c_pins_and_storage_names(extracted):
    cell = get_cell(CELL)
    assert extracted.netlist.name == f"{CELL}.pex.spice"
    assert extracted.netlist.parent.name == "pex"
    assert extracted.tool == "magic" and extracted.resistance
    assert extracted.n_caps > 0 and extracted.n_res > 0
    assert sorted(extracted.ports) == sorted(cell.pin_names)
    # the storage nodes are labelled in the layout: Magic keeps their names
    assert {"X0", "X1", "X2", "X3"} <= set(extracted.nets)
    assert count_parasitics(extracted.netlist) == (extracted.n_caps, extracted.n_res)
    sub = read_subckts(extracted.netlist.read_text())[CELL]
    assert len(sub.elements("X")) == len(schematic_subckt(cell.cdl, CELL).devices)
    assert all(re.search(r"sg13_lv_[np]mos", ln) for ln in sub.elements("X"))


def test_run_pex_c_only(kit, layout, tmp_path):
    r = run_pex(kit, layout.gds, CELL, tmp_path / "pex_c", resistance=False)
    assert r.n_caps > 0 and r.n_res == 0 and not r.resistance
    require_parasitics(r.netlist)  # C alone is a parasitic netlist


def test_run_pex_unknown_top_cell_fails(kit, layout, tmp_path):
    with pytest.raises(ItselError):
        run_pex(kit, layout.gds, "no_such_cell", tmp_path / "pex_bad")


def test_wrapper_connects_by_name_and_exposes_storage_nodes(extracted):
    cell = get_cell(CELL)
    text = prepare_netlist(extracted.netlist, cell, expose=["X0", "X3"])
    subs = read_subckts(text)
    w = subs[wrapper_name(cell)]
    assert w.ports == ["D", "G", "Q", "VDD", "VSS", "X0", "X3"]
    core = subs[f"{CELL}__core"]
    inst = w.body[0].split()
    # the core instance connects every core port to the wrapper net of the same name
    assert inst[1:-1] == core.ports
    with pytest.raises(ItselError, match="no net"):
        prepare_netlist(extracted.netlist, cell, expose=["NOT_A_NET"])


def test_require_parasitics_gate(extracted, tmp_path):
    text = extracted.netlist.read_text()
    lines = text.splitlines()
    # just inside: a single parasitic element left -> accepted
    keep_one, seen = [], False
    for ln in lines:
        if ln[:1] in ("C", "R"):
            if seen:
                continue
            seen = True
        keep_one.append(ln)
    one = tmp_path / "one_parasitic.spice"
    one.write_text("\n".join(keep_one) + "\n")
    assert sum(require_parasitics(one)) == 1
    # just past: no C and no R element -> refused
    none = tmp_path / "no_parasitic.spice"
    none.write_text("\n".join(ln for ln in lines if ln[:1] not in ("C", "R")) + "\n")
    with pytest.raises(ItselError, match="no parasitic element"):
        require_parasitics(none)
    # the schematic carries no parasitics either
    with pytest.raises(ItselError, match="no parasitic element"):
        require_parasitics(get_cell(CELL).cdl)


def test_netgen_second_opinion(kit, layout, tmp_path):
    cell = get_cell(CELL)
    lay = lvs_netlist(kit, layout.gds, CELL, tmp_path / "lvs")
    assert count_parasitics(lay) == (0, 0)
    ok, summary = netgen_lvs(kit, lay, cell.cdl, CELL, tmp_path / "netgen")
    assert ok, summary
    # damage: the gate of one storage NMOS moved to another net -> mismatch
    sub = read_subckts(lay.read_text())[CELL]
    target = next(ln for ln in sub.elements("X") if "sg13_lv_nmos" in ln and ln.split()[2] == "X0")
    tok = target.split()
    tok[2] = "X1"
    bad = tmp_path / "bad.spice"
    bad.write_text(lay.read_text().replace(target, " ".join(tok)))
    ok2, summary2 = netgen_lvs(kit, bad, cell.cdl, CELL, tmp_path / "netgen_bad")
    assert not ok2, summary2


def test_require_parasitics_cases():
    assert require_parasitics(CASES / "inv_one_cap.spice") == (1, 0)
    for name in ("inv_no_parasitics.spice", "inv_cap_in_comment.spice"):
        with pytest.raises(ItselError, match="no parasitic element"):
            require_parasitics(CASES / name)
