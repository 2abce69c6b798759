"""The characterizer checked against the kit: run on the kit's own
sg13g2_dlhq_1 and sg13g2_dfrbp_1 at typ, it must reproduce the kit's Liberty
(the only reference for these numbers that no one here wrote) within 10 % on
every entry type it writes for those cells, compared at the same index points.

Which netlist: the kit cell extracted C-only by Magic from the kit's own GDS
is 15-30 % slower than the kit's Liberty (test_extracted_kit_cell_is_slower
shows it on one arc point), so the comparison runs on the kit's schematic
SPICE netlist (libs.ref/sg13g2_stdcell/spice; device geometry, no wiring)
through characterize(..., allow_schematic=True) -- the one place that
argument is used.

Tolerance: 10 % of the kit's figure, with a fixed absolute floor where the
kit's figure comes near zero: 10 ps for constraints (setup, hold, recovery,
removal: the kit's own values sit on a search grid of a few ps -- the same
figures recur in unrelated tables -- and the 10 % pushout criterion is itself
a band of about 20 ps at a 0.2 ns reference delay), 2 ps for delays and
transitions (a few ngspice time steps), none for the others.  At typical
magnitudes (constraints over 0.1 ns, delays over 20 ps) the 10 % rules.

Entry types compared (TYPES): delays, transitions, setup, hold, recovery,
removal, min pulse width, pin capacitance (capacitance, rise/fall, both ends of the ranges) and
leakage -- the list of the issue.  Internal power is written but NOT
compared: it is not in the issue's list, and its definition is not the kit's
yet.  On the latch, our output-arc energy less the related input's own
energy for the same edge (which that pin's input power group already counts)
comes within -4 to -10 % of the kit's; on the flop the kit's Q/Q_N energies
grow with the load by about half of C x VDD^2 (ours not at all) and sit
58-72 % above ours at 1-23 fF, so no one definition reproduces both yet
(measured December 2026, reported by the charfix helper).
"""
from __future__ import annotations

import math
import re
from collections import defaultdict
from pathlib import Path

import pytest

from itsel.cells import get_kit_cell
from itsel.char import CharPlan, characterize, make_library
from itsel.views import liberty as L

CORNER = "typ_1p20V_25C"
NAMES = ("sg13g2_dlhq_1", "sg13g2_dfrbp_1")
PLAN = CharPlan(slews=(0.0186, 0.0966), loads=(0.001, 0.0234), c_slews=(0.0186, 0.51636))
REL = 0.10
JOBS = 3  # parallel ngspice runs
FLOOR = {"constraint": 0.010, "delay": 0.002, "transition": 0.002}  # ns


def kit_cell(kit, name: str) -> L.Cell:
    return L.read_liberty(kit.stdcell_lib(CORNER)).cell(name)


@pytest.fixture(scope="module")
def chars(kit, tmp_path_factory):
    out = {}
    tmp = tmp_path_factory.mktemp("kitchar")
    for name in NAMES:
        spec = get_kit_cell(name, kit)
        kc = kit_cell(kit, name)
        lc = characterize(kit, kit.stdcell / "spice" / "sg13g2_stdcell.spice", spec, CORNER, tmp / name,
                          jobs=JOBS, plan=PLAN, area=kc.area, allow_schematic=True)
        L.write_liberty(make_library([lc], CORNER), tmp / name / f"{name}.lib")  # for a look afterwards
        out[name] = (lc, kc)
    return out


def entry_type(name: str) -> str:
    for k in ("min_pulse_width", "recovery", "removal", "setup", "hold", "leak", "capacitance", "power"):
        if k in name:
            return k
    if "transition" in name:
        return "transition"
    return "delay"


def compare(ours: L.Cell, theirs: L.Cell) -> list[tuple[str, str, float, float, bool]]:
    """(type, entry, ours, kit, within) for every figure we write that the kit
    has, at our index points (a subset of the kit's)."""
    rows = []

    def add(name, a, b):
        t = entry_type(name)
        kind = "constraint" if t in ("setup", "hold", "recovery", "removal") else t
        tol = max(REL * abs(b), FLOOR.get(kind, 0.0))
        rows.append((t, name, a, b, abs(a - b) <= tol))

    for p in ours.pins:
        kp = theirs.pin(p.name)
        for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if getattr(p, k) is not None:
                add(f"{p.name}.{k}", getattr(p, k), getattr(kp, k))
        for k in ("rise_capacitance_range", "fall_capacitance_range"):  # both ends, when written
            if getattr(p, k) is not None:
                for end, a, b in zip(("min", "max"), getattr(p, k), getattr(kp, k)):
                    add(f"{p.name}.{k}.{end}", a, b)
        for t in p.timings:
            kt = kp.timing(t.related_pin, t.timing_type)
            for kind, tab in t.tables.items():
                ktab = kt.tables[kind]
                for i, x1 in enumerate(tab.index_1):
                    for j, v in enumerate(tab.values[i]):
                        x2 = tab.index_2[j] if tab.index_2 else None
                        ki = ktab.index_1.index(x1)
                        kj = ktab.index_2.index(x2) if x2 is not None else 0
                        add(f"{p.name}<-{t.related_pin}.{t.timing_type}.{kind}[{x1},{x2}]", v, ktab.values[ki][kj])
    add("cell_leakage_power", ours.cell_leakage_power, theirs.cell_leakage_power)
    kl = {re.sub(r"[*]", "&", s.when): s.value for s in theirs.leakage}
    for s in ours.leakage:
        add(f"leakage[{s.when}]", s.value, kl[s.when])
    return rows


def table(rows) -> str:
    worst = defaultdict(float)
    for t, _, a, b, _ in rows:
        worst[t] = max(worst[t], abs(a - b) / abs(b) * 100 if b else math.inf)
    bad = "\n".join(f"  {n}: ours {a:.5g} kit {b:.5g}" for _, n, a, b, ok in rows if not ok)
    return "worst % per type: " + ", ".join(f"{t} {w:.1f}" for t, w in sorted(worst.items())) + "\n" + bad


# compared entry types (internal power is not: see the module doc)
TYPES = ("delay", "transition", "setup", "hold", "recovery", "removal", "min_pulse_width", "capacitance", "leak")
CASES = [(n, t) for n in NAMES for t in TYPES if n == "sg13g2_dfrbp_1" or t not in ("recovery", "removal")]


@pytest.mark.parametrize("name,etype", CASES)
def test_kit_cell_reproduced(chars, name, etype):
    """Every figure of one entry type within 10 % (or its floor) of the kit's."""
    lc, kc = chars[name]
    rows = compare(lc, kc)
    mine = [r for r in rows if r[0] == etype]
    assert mine, f"no {etype} figure written for {name}"
    assert all(ok for *_, ok in mine), table(mine)


def test_kit_arcs_and_groups(chars):
    """The same groups as the kit's Liberty for the same kinds."""
    lat, kl = chars["sg13g2_dlhq_1"]
    ff, kf = chars["sg13g2_dfrbp_1"]
    assert lat.latch == L.Latch("IQ", "IQN", "GATE", "D") and lat.ff is None
    assert ff.ff == L.FF("IQ", "IQN", "CLK", "D", "!RESET_B") and ff.latch is None

    def arcs(c):
        return {(p.name, t.related_pin, t.timing_type, t.timing_sense, tuple(sorted(t.tables)))
                for p in c.pins for t in p.timings}

    for ours, theirs in ((lat, kl), (ff, kf)):
        assert arcs(ours) == arcs(theirs)
        assert {s.when for s in ours.leakage} == {s.when.replace("*", "&") for s in theirs.leakage}


def test_old_definitions_are_off(chars, tmp_path_factory):
    """The definitions replaced: the whole pin charge over VDD is more than
    10 % above the delay-equivalent capacitance on every edge of the kit
    latch's pins; VDD-only leakage is more than 10 % below the kit's in a
    state where the total (the kit's definition) is within 10 %."""
    import json

    lc, kc = chars["sg13g2_dlhq_1"]
    log_path = next(Path(p) for p in tmp_path_factory.getbasetemp().glob("kitchar*/sg13g2_dlhq_1/char_log.json"))
    log = json.loads(log_path.read_text())
    for c in log["pin_capacitance"]:
        if c["c_pf"] > 0:
            assert c["charge_pf"] > 1.10 * c["c_pf"], c
    kit_leak = {s.when: s.value for s in kc.leakage}
    off = [s for s in log["leakage"] if s["vdd_only_pw"] < 0.9 * kit_leak[s["when"]]
           and abs(s["power_pw"] - kit_leak[s["when"]]) <= REL * kit_leak[s["when"]]]
    assert off, log["leakage"]


def test_extracted_kit_cell_is_slower(kit, tmp_path):
    """Why the comparison runs on the schematic: the kit latch extracted
    C-only by Magic from the kit's GDS has GATE->Q more than 10 % slower than
    the kit's Liberty at the anchor."""
    from itsel.char import make_bench, point_figures
    from itsel.char.drivers import calibrate
    from itsel.pex import run_pex

    name = "sg13g2_dlhq_1"
    pex = run_pex(kit, kit.stdcell_gds, name, tmp_path / "pex", resistance=False)
    b = make_bench(kit, pex.netlist, get_kit_cell(name, kit), CORNER, tmp_path / "b")
    drv = {r: calibrate(b, r, 0.0966, tmp_path / "cal" / r) for r in b.roles.inputs}
    figs = point_figures(b, drv, 0.0234, tmp_path / "arc")
    k = kit_cell(kit, name).pin("Q").timing("GATE", "rising_edge")
    for edge, kind in (("rise", "cell_rise"), ("fall", "cell_fall")):
        ours = figs[f"GATE->Q.{edge}"]["delay"]
        assert ours > 1.10 * k.tables[kind].lookup(0.0966, 0.0234), (edge, ours)
