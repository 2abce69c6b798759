"""Kit cells extracted the way ours are (Magic C-only from the kit's GDS), with
the kit schematic's net names (graph isomorphism), and simulated."""
from __future__ import annotations

from dataclasses import replace

import pytest

from itsel import corners
from itsel.cells import StorageLatch, get_kit_cell
from itsel.errors import ItselError
from itsel.kitcell import extract_kit_cell, kit_schematic
from itsel.pex import net_caps
from itsel.sim.netlist import (DRIVER_NAME, bench_header, prepare_netlist, pwl, read_subckts,
                               require_parasitics, wrapper_name)
from itsel.sim.ngspice import run_deck

KIT_CELLS = ("sg13g2_dlhq_1", "sg13g2_dfrbp_1")


@pytest.fixture(scope="module")
def kit_extracted(kit, tmp_path_factory):
    root = tmp_path_factory.mktemp("kitcells")
    out = {}
    for name in KIT_CELLS:
        spec = get_kit_cell(name, kit)
        out[name] = (spec, extract_kit_cell(kit, spec, root / name))
    return out


@pytest.mark.parametrize("name", KIT_CELLS)
def test_storage_nodes_named_with_parasitic_c(kit_extracted, kit, name):
    spec, r = kit_extracted[name]
    assert r.tool == "magic" and not r.resistance and r.n_res == 0 and r.n_caps > 0
    require_parasitics(r.netlist)
    assert sorted(r.ports) == sorted(spec.pin_names)
    sub = read_subckts(r.netlist.read_text())[name]
    # same ports in the same order as Magic wrote them; no unnamed device net left
    magic = read_subckts((r.run_dir / "magic" / f"{name}.pex.spice").read_text())[name]
    assert sub.ports == magic.ports
    assert len(sub.elements("X")) == len(magic.elements("X"))
    assert len(sub.elements("C")) == len(magic.elements("C"))
    schematic = read_subckts(kit_schematic(kit, name, r.run_dir / "sch").read_text())[name]
    assert sub.nets() == schematic.nets()
    caps = net_caps(r.netlist, name)
    for node in spec.storage_nodes:
        assert node in r.nets
        assert caps[node].total > 0.1, (node, caps[node])
        assert caps[node].ground > 0 and caps[node].coupling > 0
    # the capacitors followed their nets: the per-net totals are Magic's, renamed
    magic_caps = net_caps(r.run_dir / "magic" / f"{name}.pex.spice", name)
    assert sorted(round(c.total, 6) for c in caps.values()) == \
        sorted(round(c.total, 6) for c in magic_caps.values())


def test_wrong_storage_node_name_fails(kit, tmp_path):
    spec = get_kit_cell("sg13g2_dlhq_1", kit)
    bad = replace(spec, storage=(StorageLatch("main", (("qint", 1), ("qint_x", 0))),))
    with pytest.raises(ItselError, match="qint_x.*not nets of the kit schematic"):
        extract_kit_cell(kit, bad, tmp_path / "bad")


def test_unknown_kit_cell_is_an_error(kit, tmp_path):
    with pytest.raises(ItselError, match="nokit"):
        get_kit_cell("nokit", kit)
    with pytest.raises(ItselError, match="nokit"):
        kit_schematic(kit, "nokit")
    spec = replace(get_kit_cell("sg13g2_dlhq_1", kit), name="nokit")
    with pytest.raises(ItselError, match="nokit"):
        extract_kit_cell(kit, spec, tmp_path / "nokit")


def test_kit_schematic_one_cell(kit, tmp_path):
    lib = kit_schematic(kit, "sg13g2_dlhq_1")
    assert lib.is_file() and len(read_subckts(lib.read_text())) > 10
    one = kit_schematic(kit, "sg13g2_dlhq_1", tmp_path)
    assert list(read_subckts(one.read_text())) == ["sg13g2_dlhq_1"]


# ---------------------------------------------------------------------------
# the renamed netlist simulates and its storage holds a value
# ---------------------------------------------------------------------------
def _phases(spec):
    """(t_ns, {role: level}) events and (t_ns, stored value, latches holding)
    samples: store 1 then 0, each sampled while each latch holds, data moved
    away from the stored value before the sample."""
    gate = "enable" if spec.has_role("enable") else "clock"
    ev, samples = [], []
    t = 0.0
    for stored in (1, 0):
        if gate == "enable":  # transparent while high, holds while low
            ev += [(t + 0.5, "data", stored), (t + 1.0, gate, 1), (t + 3.0, gate, 0),
                   (t + 4.0, "data", 1 - stored)]
            samples.append((t + 5.5, stored, {0}))
        else:  # captures on the rising edge
            ev += [(t + 0.5, "data", stored), (t + 2.0, gate, 1), (t + 3.0, "data", 1 - stored),
                   (t + 5.0, gate, 0)]
            samples += [(t + 4.5, stored, {1}), (t + 6.5, stored, {0})]
        t += 7.0
    return gate, ev, samples, t


@pytest.mark.parametrize("name", KIT_CELLS)
def test_renamed_netlist_simulates_and_holds(kit_extracted, kit, name, tmp_path):
    spec, r = kit_extracted[name]
    corner = corners.TYP
    vdd = corners.get(corner).vdd
    gate, events, samples, end = _phases(spec)
    nodes = spec.storage_nodes
    text = prepare_netlist(r.netlist, spec, expose=nodes)
    init = {"data": 0, gate: 0}
    drive = {}
    for role in ("data", gate):
        pts, level = [(0.0, init[role] * vdd)], init[role]
        for t, rl, v in sorted(events):
            if rl == role and v != level:
                pts += [(t * 1e-9, level * vdd), (t * 1e-9 + 20e-12, v * vdd)]
                level = v
        drive[spec.pin_by_role(role)] = pts
    lines = [bench_header(kit, corner, f"{name} extracted, renamed: hold test"), text,
             f"Vvdd vdd 0 {vdd}"]
    conn = {}
    for p in spec.pins:
        if p.role == "power":
            conn[p.name] = "vdd"
        elif p.role == "ground":
            conn[p.name] = "0"
        elif p.role == "clear":
            conn[p.name] = "vdd"  # active low: held inactive
        elif p.name in drive:
            k = len(lines)
            lines += [f"Vs{k} src{k} 0 {pwl(drive[p.name])}", f"Xd{k} src{k} in_{p.name} vdd 0 {DRIVER_NAME}"]
            conn[p.name] = f"in_{p.name}"
        else:
            conn[p.name] = f"out_{p.name}"
            lines.append(f"Cl_{p.name} out_{p.name} 0 5f")
    lines.append(f"Xdut {' '.join(conn[p] for p in spec.pin_names)} {' '.join('s_' + n for n in nodes)} "
                 f"{wrapper_name(spec)}")
    lines += [".control", "set num_threads=1", f"tran 2p {end}n"]
    q = spec.pin_by_role("q")
    for k, (t, _, _) in enumerate(samples):
        lines.append(f"meas tran vq_{k} find v(out_{q}) at={t}n")
        for n in nodes:
            lines.append(f"meas tran v{k}_{n.lower()} find v(s_{n}) at={t}n")
    lines += ["quit", ".endc", ".end"]
    res = run_deck(kit, "\n".join(lines) + "\n", tmp_path, "hold")
    assert not res.failed, res.failed
    for k, (t, stored, holding) in enumerate(samples):
        assert abs(res.measures[f"vq_{k}"] - stored * vdd) < 0.1 * vdd, (t, stored, res.measures)
        for latch in spec.storage:
            level = dict(latch.holds_when)[gate]
            if level not in holding:
                continue
            for n, pol in latch.nodes:
                want = stored if pol == 1 else 1 - stored
                got = res.measures[f"v{k}_{n.lower()}"]
                assert abs(got - want * vdd) < 0.1 * vdd, (latch.name, n, t, stored, got)
