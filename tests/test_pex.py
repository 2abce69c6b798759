"""Magic extraction (run_pex, C only), the parasitic gate (check_caps), the
netgen second opinion and require_parasitics.

Extraction runs on the build's GDS (build/dice_lat_x1/dice_lat_x1.gds),
copied to tmp_path: ``extracted`` is the netlist the build makes
(run_pex(..., resistance=False)), ``reference`` a second C-only extraction
of the same GDS by the same tool (Magic) in another folder: not an
independent one, it shows the build's netlist is what Magic gives, not that
Magic extracts right.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from itsel.cdl import logical_lines
from itsel.cells import get_cell
from itsel.errors import ItselError
from itsel.pex import FLOOR_FF, check_caps, lvs_netlist, net_caps, netgen_lvs, run_pex
from itsel.sim.netlist import (count_parasitics, prepare_netlist, read_subckts, require_parasitics,
                               schematic_subckt, wrapper_name)

from conftest import load_case

double_coupling = load_case("faults/pex.py").double_coupling  # a planted parasitics fault

CELL = "dice_lat_x1"
CASES = Path(__file__).resolve().parent / "cases" / "sim"
PEX_CASES = Path(__file__).resolve().parent / "cases" / "pex"


@pytest.fixture(scope="module")
def gds(dice_build, tmp_path_factory):
    root = tmp_path_factory.mktemp("pex_gds")
    dst = root / f"{CELL}.gds"
    shutil.copy(dice_build / f"{CELL}.gds", dst)
    return dst


@pytest.fixture(scope="module")
def extracted(kit, gds):
    cell = get_cell(CELL)
    return run_pex(kit, gds, CELL, gds.parent / "pex", require_nets=cell.pin_names + cell.storage_nodes
                   + list(cell.internal_nets))


@pytest.fixture(scope="module")
def reference(kit, gds):
    return run_pex(kit, gds, CELL, gds.parent / "reference").netlist


def scale_caps(src: Path, dst: Path, factor: float, only: str | None = None) -> Path:
    """Copy of a netlist with every capacitor (or the one named ``only``) times ``factor``."""
    out = []
    for ln in logical_lines(src.read_text()):
        tok = ln.split()
        if tok and tok[0][:1].upper() == "C" and (only is None or tok[0] == only):
            m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", tok[3])
            tok[3] = f"{float(m.group(1)) * factor:.9g}{m.group(2)}"
            ln = " ".join(tok)
        out.append(ln)
    dst.write_text("\n".join(out) + "\n")
    return dst


def test_run_pex_c_only_keeps_pins_and_labelled_nets(extracted):
    cell = get_cell(CELL)
    assert extracted.netlist.name == f"{CELL}.pex.spice"
    assert extracted.netlist.parent.name == "pex"
    assert extracted.tool == "magic" and not extracted.resistance
    assert extracted.n_caps > 0 and extracted.n_res == 0
    assert sorted(extracted.ports) == sorted(cell.pin_names)
    # storage nodes and the other internal nets are labelled in the layout: Magic keeps their names
    assert set(cell.storage_nodes) | set(cell.internal_nets) <= set(extracted.nets)
    assert count_parasitics(extracted.netlist) == (extracted.n_caps, 0)
    require_parasitics(extracted.netlist)  # C alone is a parasitic netlist
    sub = read_subckts(extracted.netlist.read_text())[CELL]
    assert len(sub.elements("X")) == len(schematic_subckt(cell.cdl, CELL).devices)
    assert all(re.search(r"sg13_lv_[np]mos", ln) for ln in sub.elements("X"))
    # every net has capacitance; the storage nodes have both kinds
    caps = net_caps(extracted.netlist, CELL)
    assert set(caps) == sub.nets() - {"VSS"}
    for n in cell.storage_nodes:
        assert caps[n].ground > 0 and caps[n].coupling > 0


def test_run_pex_refuses_rc(kit, gds, tmp_path):
    with pytest.raises(ItselError, match="R\\+C extraction is not offered"):
        run_pex(kit, gds, CELL, tmp_path / "rc", resistance=True)


def test_run_pex_missing_net_fails(kit, gds, tmp_path):
    with pytest.raises(ItselError, match="NOT_A_NET"):
        run_pex(kit, gds, CELL, tmp_path / "pex_req", require_nets=["D", "NOT_A_NET"])


def test_run_pex_unknown_top_cell_fails(kit, gds, tmp_path):
    with pytest.raises(ItselError):
        run_pex(kit, gds, "no_such_cell", tmp_path / "pex_bad")


# ---------------------------------------------------------------------------
# the parasitic gate
# ---------------------------------------------------------------------------
def test_check_caps_build_netlist_vs_a_second_extraction(extracted, reference):
    chk = check_caps(extracted.netlist, reference, CELL)
    assert chk.ok, chk.brief
    assert {r.net for r in chk.rows} >= set(get_cell(CELL).storage_nodes)
    assert all(r.ratio == pytest.approx(1.0, abs=1e-9) for r in chk.rows)
    d = chk.as_dict()
    assert d["ok"] and d["worst"]["net"] in {r.net for r in chk.rows} and len(d["rows"]) == len(chk.rows)


def test_double_coupling_refused(extracted, reference, tmp_path):
    bad = double_coupling(extracted.netlist, tmp_path / "double.spice")
    chk = check_caps(bad, reference, CELL)
    assert not chk.ok, chk.brief
    mine, ref = net_caps(bad, CELL), net_caps(reference, CELL)
    for n, c in ref.items():
        assert mine[n].coupling == pytest.approx(c.coupling, rel=1e-4)
        assert mine[n].ground == pytest.approx(c.ground + c.coupling, rel=1e-4)
    # the damaged copy still simulates: same ports, one more capacitor per net with coupling
    assert read_subckts(bad.read_text())[CELL].ports == extracted.ports


@pytest.mark.parametrize("factor,ok", [(1.06, False), (1.04, True), (0.96, True), (0.94, False)])
def test_check_caps_limit_edges(extracted, reference, tmp_path, factor, ok):
    scaled = scale_caps(extracted.netlist, tmp_path / "scaled.spice", factor)
    chk = check_caps(scaled, reference, CELL)
    assert chk.ok is ok, chk.brief
    assert chk.worst.ratio == pytest.approx(factor, rel=1e-6)


def test_check_caps_missing_net_fails(extracted, reference, tmp_path):
    text = extracted.netlist.read_text()
    # an internal net renamed on its capacitors only: one net missing, one extra
    lines = [re.sub(r"\bDI0\b", "DI0_RENAMED", ln) if ln.startswith("C") else ln for ln in text.splitlines()]
    bad = tmp_path / "renamed.spice"
    bad.write_text("\n".join(lines) + "\n")
    chk = check_caps(bad, reference, CELL)
    assert not chk.ok
    assert "missing" in chk.row("DI0_RENAMED").why
    assert chk.worst.net in ("DI0", "DI0_RENAMED")


@pytest.fixture(scope="module")
def rc_extresist(kit, gds) -> Path:
    """Magic's R+C (extresist) netlist of the build's GDS, the set-up ITSEL
    used before (tests/cases/pex/extresist.tcl), made here with the kit's magicrc."""
    import subprocess
    from string import Template

    run = gds.parent / "extresist"
    (run / "ext").mkdir(parents=True)
    out = run / f"{CELL}.rc.spice"
    tcl = run / "extresist.tcl"
    tcl.write_text(Template((PEX_CASES / "extresist.tcl").read_text()).substitute(
        GDS=str(gds), TOP=CELL, OUT=out.name))
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), tcl.name], cwd=run,
                       env=kit.env(), capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert out.is_file(), p.stdout[-2000:] + p.stderr[-2000:]
    return out


def test_old_rc_extresist_netlist_fails_the_gate(rc_extresist, reference):
    """The bug: Magic's extresist netlist against a C-only extraction of the
    same GDS: every net's grounded C carries its coupling."""
    rc, conly = rc_extresist, reference
    assert count_parasitics(rc)[1] > 0  # it is the R+C netlist
    chk = check_caps(rc, conly, CELL)
    assert not chk.ok
    assert all(not r.ok for r in chk.rows)
    x0 = chk.row("X0")
    assert x0.coupling == pytest.approx(x0.ref_coupling, rel=1e-3)  # coupling kept, and
    assert x0.ground == pytest.approx(x0.ref_ground + x0.ref_coupling, rel=0.02)  # added to ground
    assert check_caps(conly, conly, CELL).ok


@pytest.mark.parametrize("c0,ok", [(0.0174, True), (0.0176, False)])
def test_check_caps_floor_for_tiny_nets(tmp_path, c0, ok):
    """n1 totals 0.020 fF (< FLOOR_FF): its limit is tol x FLOOR_FF = 2.5 aF, not 5 %."""
    case = PEX_CASES / "tiny_net.spice"
    assert net_caps(case, "tiny")["n1"].total == pytest.approx(0.02)
    assert 0.02 < FLOOR_FF
    bad = scale_caps(case, tmp_path / "tiny.spice", c0 / 0.015, only="C0")
    chk = check_caps(bad, case, "tiny")
    assert chk.ok is ok, chk.brief
    assert chk.row("n1").ratio > 1.1  # a relative limit would refuse both


def test_net_caps_counts_coupling_for_both_nets(rc_extresist):
    caps = net_caps(PEX_CASES / "tiny_net.spice", "tiny")
    assert set(caps) == {"A", "Y", "n1", "VDD"}
    assert caps["n1"].ground == pytest.approx(0.015) and caps["n1"].coupling == pytest.approx(0.005)
    assert caps["A"].coupling == pytest.approx(0.005) and caps["A"].ground == pytest.approx(0.5)
    assert caps["VDD"].ground == pytest.approx(1.0) and caps["VDD"].coupling == pytest.approx(0.2)
    # extresist pieces count as their net
    rc = net_caps(rc_extresist, CELL)
    assert not any("." in n for n in rc)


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


def test_netgen_second_opinion(kit, gds, tmp_path):
    cell = get_cell(CELL)
    lay = lvs_netlist(kit, gds, CELL, tmp_path / "lvs")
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
