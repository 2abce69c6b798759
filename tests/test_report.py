"""`itsel report --against`, the README table and GAPS, on a small build made
at test time (tests/cases/report/): our Liberty is the kit latch's own cell
renamed (pins by role), so every kit column must equal ours unless a test
changes ours."""
from __future__ import annotations

import json
import sys
import types
from pathlib import Path

import pytest

from conftest import load_case

from itsel import corners
from itsel import kitfigures as kf
from itsel import qcritfigures as qf
from itsel.cells import get_cell, get_kit_cell
from itsel.views import liberty as L
from itsel.errors import ItselError
from itsel.report import (TABLE_BEGIN, TABLE_END, evaluate_targets, gap_rows, gaps_text, readme_table,
                          report_against, write_gaps, write_readme_table)

fb = load_case("report/fake_build.py")
kll = load_case("views/kit_latch_lib.py")

KIT_LATCH, KIT_FLOP = "sg13g2_dlhq_1", "sg13g2_dfrbp_1"
CORNERS = corners.names()
TYP = corners.TYP
SLOW = next(c for c in corners.upset_names() if c != TYP)
ANCHOR = (0.0966, 0.0234)  # the kit's anchor point: slew ns, load pF


def build_gap_rows(root, kit, cache_kit: bool = True):
    """gap_rows of a (fake) build, less the cross-check rows targets.json lists
    (those do not depend on the build; tests/test_char_build.py checks them)
    and the rows of cells the fake build does not hold (a test of one cell's
    targets makes that cell alone).  ``cache_kit``: the kit latch's upset
    figures (kit_latch_upset.json) cached in the build first, as the main
    job's report leaves them (the pair targets are relative to them)."""
    from itsel.cells import cell_names
    from itsel.report import crosscheck_gap_rows

    if cache_kit:
        _cache_kit(kit, root)

    open_rows = crosscheck_gap_rows()
    made = {p.name for p in Path(root).iterdir() if (p / "summary.json").is_file()}
    absent = set(cell_names()) - made
    return [r for r in gap_rows(root, kit) if r not in open_rows and r.figure.split(" ")[0] not in absent]


KIT_FLOP_CELL = "sg13g2_dfrbp_1"


def flop_upset(window_fc: float | None = None) -> dict:
    """Upset figures of a fake dice_dffr_x1 at each upset corner: flop_upset.json with the
    master's closing-edge window at ``window_fc`` (None: no flip up to its top)."""
    f = fb.load("flop_upset.json")
    w = f["master"]["window"]
    if window_fc is None:
        w.update(flips=[], qcrit_min_fc=None, qcrit_min_at=None)
    else:
        w.update(flips=[["X1", 0, -50]], qcrit_min_fc=window_fc,
                 qcrit_min_at={"node": "X1", "stored": 0, "t_ps": -50})
    return {c: f for c in corners.upset_names()}


FLOP_AREA = 55.6416  # the fake builds' area (fake_build.make_build)
KIT_RATE = 1450.0  # MHz: a fake chain record of the kit flop at slow


def make_flop(root, kit, ms_area: float = FLOP_AREA, rate: float | None = KIT_RATE, kit_rate: float | None = KIT_RATE,
              **kw):
    """A fake build of dice_dffr_x1 (the kit flop's Liberty under its pin
    names) beside a fake build of the reference flip-flop ms_dffr_x1 (area
    ``ms_area``) and the chain records of dice_dffr_x1 and of the kit flop at
    slow (``rate``, ``kit_rate`` in MHz; None: no record)."""
    kw.setdefault("upset", flop_upset())
    root = fb.make_build(root, kit, kll, cell="dice_dffr_x1", kit_cell=KIT_FLOP_CELL, **kw)
    fb.make_build(root, kit, kll, cell="ms_dffr_x1", kit_cell=KIT_FLOP_CELL, upset=flop_upset(), area=ms_area,
                  kitcheck=kw.get("kitcheck"))  # the same kitcheck record as the flop's build wrote
    for cell, r in (("dice_dffr_x1", rate), (KIT_FLOP_CELL, kit_rate)):
        if r is not None:
            fb.write_chain(root, cell, SLOW, r)
    return root


def _cache_kit(kit, root, name=KIT_LATCH, data="kit_latch_upset.json"):
    spec = get_kit_cell(name, kit)
    for c, v in fb.load(data).items():
        kf.store_kit_upset(kit, spec, c, root, v)


@pytest.fixture
def build(tmp_path, kit):
    root = fb.make_build(tmp_path / "build", kit, kll)
    _cache_kit(kit, root)
    return root


def lat_upset(same: float | None, opposite: float | None) -> dict:
    """Upset figures of a fake dice_lat_x1 (dice_upset.json) with its typ pair
    figures set: one same-value and one opposite-value pair at these charges
    (None: no flip up to the top)."""
    up = fb.load("dice_upset.json")
    p = up[TYP]["pair"]
    p["qcrit_fc"] = {"X0+X2/1": same, "X0+X2/0": None, "X0+X3/1": opposite, "X0+X3/0": None}
    p["same_value"] = ["X0+X2/1", "X0+X2/0"]
    p["same_min_fc"], p["opposite_min_fc"] = same, opposite
    return up


@pytest.fixture
def both(tmp_path, kit):
    """A fake build of both storage cells (the latch, then the flop), the
    latch's pairs at 20 fC, over twice the kit latch's weakest hold node at
    typ (8.57 fC, kit_latch_upset.json, which build_gap_rows caches)."""
    root = fb.make_build(tmp_path / "both", kit, kll, upset=lat_upset(20.0, 20.0))
    make_flop(root, kit)
    return root


class Spy:
    """Stands in for the kit cell's extraction and upset bench; records calls."""

    def __init__(self, data="kit_latch_upset.json"):
        self.calls: list[tuple] = []
        self.data = data

    def extract(self, kit, spec, run_dir):
        self.calls.append(("extract", spec.name))
        return types.SimpleNamespace(netlist=run_dir / f"{spec.name}.pex.spice")

    def upset(self, kit, netlist, cell, corner, run_dir, workers):
        self.calls.append(("upset", cell.name, corner))
        d = fb.load(self.data)
        fig = d.get(corner, d)
        return types.SimpleNamespace(gate_ok=False, as_dict=lambda: fig)


@pytest.fixture
def spy(monkeypatch):
    import itsel.sim.upset

    s = Spy()
    monkeypatch.setitem(sys.modules, "itsel.kitcell", types.SimpleNamespace(extract_kit_cell=s.extract))
    monkeypatch.setattr(itsel.sim.upset, "upset_figures", s.upset, raising=False)
    return s


def _rows(md: str) -> dict[str, list[str]]:
    out = {}
    for line in md.splitlines():
        if line.startswith("| ") and not line.startswith("|---"):
            cells = [c.strip() for c in line.strip().strip("|").split(" | ")]
            out.setdefault(cells[0], cells[1:])
    return out


def _row(md: str, start: str) -> list[str]:
    hits = [v for k, v in _rows(md).items() if k.startswith(start)]
    assert len(hits) == 1, (start, list(_rows(md)))
    return hits[0]


def _near(text: str, values, digits: int = 3) -> bool:
    """Shown values are the given ones to display rounding (anchor_figures
    keeps 4 decimals, so a shown last digit may be one off a direct rounding)."""
    got = [float(x) for x in text.split(" / ")]
    return len(got) == len(values) and all(abs(g - v) <= 0.6 * 10 ** -digits for g, v in zip(got, values))


def _col(md: str, cell: str, corner: str) -> int:
    head = _rows(md)["figure"]
    return head.index(f"{cell} {corners.short(corner)}")


# ---------------------------------------------------------------------------
# report --against
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("names", ["nokit", f"{KIT_LATCH},nokit", " , "])
def test_unknown_kit_cell_is_an_error_before_any_run(build, kit, spy, names):
    with pytest.raises(ItselError, match="nokit" if "nokit" in names else "kit cell names"):
        report_against(build, kit, names)
    assert spy.calls == []


def test_kit_columns_are_the_kit_liberty(build, kit):
    """Every kit column is the kit's own Liberty at the anchor, at every corner
    (read here straight from the kit's tables)."""
    md = report_against(build, kit, KIT_LATCH, compute=False)
    ks = get_kit_cell(KIT_LATCH)
    en, d, q = (ks.pin_by_role(r) for r in ("enable", "data", "q"))
    for c in CORNERS:
        kc = kf.kit_lib_cell(kit, c, KIT_LATCH)
        i = _col(md, KIT_LATCH, c)
        arc = kc.pin(q).timing(en, "rising_edge")
        assert _near(_row(md, "G->Q delay")[i], [arc.tables[k].lookup(*ANCHOR) for k in ("cell_rise", "cell_fall")])
        dq = kc.pin(q).timing(d, "combinational")
        assert _near(_row(md, "D->Q delay")[i], [dq.tables[k].lookup(*ANCHOR) for k in ("cell_rise", "cell_fall")])
        setup = kc.pin(d).timing(en, "setup_falling")
        assert _near(_row(md, "setup, D")[i], [setup.tables[k].lookup(ANCHOR[0], ANCHOR[0])
                                                for k in ("rise_constraint", "fall_constraint")])
        assert _near(_row(md, "pin capacitance, data")[i], [kc.pin(d).capacitance * 1000], 2)
        assert _near(_row(md, "pin capacitance, enable")[i], [kc.pin(en).capacitance * 1000], 2)
        assert _near(_row(md, "leakage")[i], [kc.cell_leakage_power], 1)
        assert _row(md, "area")[i] == "30.84 (8.16 x 3.78)"
        # ours is the same Liberty cell renamed: the same figures
        assert _row(md, "G->Q delay")[_col(md, "dice_lat_x1", c)] == _row(md, "G->Q delay")[i]
    assert _row(md, "G->Q delay")[_col(md, KIT_LATCH, TYP)] == "0.251 / 0.252"  # the kit's typ Liberty at its anchor
    assert "the kit's GATE is our G" in md


def test_our_columns_follow_our_liberty(tmp_path, kit):
    root = fb.make_build(tmp_path / "build", kit, kll, scale={(SLOW, "rising_edge", "cell_rise"): 1.2},
                         caps={(TYP, "data"): 3.0})
    _cache_kit(kit, root)
    md = report_against(root, kit, KIT_LATCH, compute=False)
    gq = _row(md, "G->Q delay")
    ours, theirs = gq[_col(md, "dice_lat_x1", SLOW)], gq[_col(md, KIT_LATCH, SLOW)]
    assert float(ours.split(" / ")[0]) == pytest.approx(1.2 * float(theirs.split(" / ")[0]), abs=1e-3)
    assert ours.split(" / ")[1] == theirs.split(" / ")[1]
    cap = _row(md, "pin capacitance, data")
    assert float(cap[_col(md, "dice_lat_x1", TYP)]) == pytest.approx(3 * float(cap[_col(md, KIT_LATCH, TYP)]), abs=0.01)
    assert _row(md, "area")[_col(md, "dice_lat_x1", TYP)] == "55.64 (11.04 x 5.04)"


def test_qcrit_rows_stay_apart(build, kit):
    """Hold, same-value pair, opposite-value pair and closing-edge Qcrit are
    four rows next to each other; a bound is written as a bound."""
    md = report_against(build, kit, KIT_LATCH, compute=False)
    labels = list(_rows(md))
    q = [k for k in labels if k.startswith("Qcrit")]
    assert len(q) == 4 and labels.index(q[-1]) - labels.index(q[0]) == 3
    o, k = _col(md, "dice_lat_x1", TYP), _col(md, KIT_LATCH, TYP)
    hold = _row(md, "Qcrit, one storage node struck in hold")
    assert (hold[o], hold[k]) == ("no flip up to 200 fC", "8.57 (qint/1)")
    same = _row(md, "Qcrit, two same-value")
    assert (same[o], same[k]) == ("20.40 (X0+X2/1)", "none struck")
    opp = _row(md, "Qcrit, two opposite-value")
    assert (opp[o], opp[k]) == ("18.20 (X0+X3/1)", "5.20 (qint+qint_b/1)")
    win = _row(md, "Qcrit, one storage node struck while the latch closes")
    assert (win[o], win[k]) == ("38.20 (X0/1 at -40 ps)", "4.40 (qint/1 at -20 ps)")
    s = _col(md, "dice_lat_x1", SLOW)
    assert win[s] == "no flip up to 200 fC, -500 to 100 ps from the closing edge"
    assert _row(md, "hold, one storage node struck, every node")[o] == "no flip at 50 fC"
    assert _row(md, "hold, one storage node struck, every node")[k] == "FLIPS at 50 fC"
    assert "> 200" not in md


def test_kit_figures_are_computed_once_then_cached(tmp_path, kit, spy):
    spec = get_kit_cell(KIT_LATCH, kit)
    ups = corners.upset_names()
    assert kf.kit_upsets(kit, spec, ups, tmp_path, compute=False) == {c: None for c in ups}
    assert spy.calls == []
    first = kf.kit_upsets(kit, spec, ups, tmp_path, run_root=tmp_path / "run", jobs=2)
    assert spy.calls == [("extract", KIT_LATCH)] + [("upset", KIT_LATCH, c) for c in ups]
    assert first[TYP]["hold"]["min_fc"] == 8.57
    assert kf.kit_upsets(kit, spec, ups, tmp_path) == first and len(spy.calls) == 1 + len(ups)
    # a cache from another kit or code version is not used
    p = tmp_path / "kit" / KIT_LATCH / f"upset_{SLOW}.json"
    d = json.loads(p.read_text())
    d["key"]["code"] = "0" * 16
    p.write_text(json.dumps(d))
    kf.kit_upsets(kit, spec, ups, tmp_path)
    assert spy.calls[-2:] == [("extract", KIT_LATCH), ("upset", KIT_LATCH, SLOW)]


def test_kit_figures_are_computed_under_the_kit_cells_lock(tmp_path, kit, spy, monkeypatch):
    """Two builds that need the same kit cell's figures at once (the two
    flip-flops of `make`) share build/kit/<name>/: the figures are computed
    while build/kit/<name>/.lock is held, so a second caller waits and then
    reads the cache instead of simulating into the same run folder."""
    import fcntl

    import itsel.sim.upset

    spec = get_kit_cell(KIT_LATCH, kit)
    lock = tmp_path / "kit" / KIT_LATCH / ".lock"
    held = []
    real = spy.upset

    def upset(*a, **k):
        with open(lock, "a") as fh:
            try:
                fcntl.flock(fh, fcntl.LOCK_EX | fcntl.LOCK_NB)
                held.append(False)
            except BlockingIOError:
                held.append(True)
        return real(*a, **k)

    monkeypatch.setattr(itsel.sim.upset, "upset_figures", upset, raising=False)
    ups = corners.upset_names()
    kf.kit_upsets(kit, spec, ups, tmp_path, jobs=1)
    assert held == [True] * len(ups)  # every corner simulated while the lock was held elsewhere
    n = len(spy.calls)
    kf.kit_upsets(kit, spec, ups, tmp_path, jobs=1)  # the second caller: from the cache
    assert len(spy.calls) == n


def test_report_computes_a_kit_cell_not_yet_cached(build, kit, spy):
    """The flop is not cached: its figures come from the bench (here the spy),
    each latch's under its name; the weakest of both latches is shown."""
    spy.data = "flop_upset.json"
    md = report_against(build, kit, f"{KIT_LATCH},{KIT_FLOP}", jobs=2)
    assert [c for c in spy.calls if c[0] == "upset"] == [("upset", KIT_FLOP, c) for c in corners.upset_names()]
    assert "## dice_lat_x1 beside sg13g2_dlhq_1" in md and "## dice_lat_x1 beside sg13g2_dfrbp_1" in md
    flop = md.split("beside sg13g2_dfrbp_1", 1)[1]
    k = _col(flop, KIT_FLOP, TYP)
    assert _row(flop, "Qcrit, one storage node struck in hold")[k] == "9.50 (slave:net5/0)"
    assert _row(flop, "Qcrit, one storage node struck while the latch closes")[k] == \
        "6.00 (master:net4/1 at -30 ps; closing edges swept: master, slave)"
    assert _row(flop, "pin capacitance, enable or clock")[k] == \
        f"{kf.kit_lib_cell(kit, TYP, KIT_FLOP).pin('CLK').capacitance * 1000:.2f}"
    assert _row(flop, "pin capacitance, clear")[_col(flop, "dice_lat_x1", TYP)] == "—"


def test_a_corner_not_built_is_said(tmp_path, kit):
    root = fb.make_build(tmp_path / "build", kit, kll, corner_names=CORNERS[:2])
    _cache_kit(kit, root)
    md = report_against(root, kit, KIT_LATCH, compute=False)
    assert _row(md, "G->Q delay")[_col(md, "dice_lat_x1", CORNERS[2])] == "not built at this corner"


def test_only_passing_storage_cells_are_reported(tmp_path, kit):
    root = fb.make_build(tmp_path / "build", kit, kll, status="fail")
    with pytest.raises(ItselError, match="no storage cell built"):
        report_against(root, kit, KIT_LATCH, compute=False)


# ---------------------------------------------------------------------------
# Qcrit figures read from upset_figures(...).as_dict()
# ---------------------------------------------------------------------------
def test_qcrit_figures_of_a_flop_and_a_dice():
    flop, dice = get_kit_cell(KIT_FLOP), get_cell("dice_lat_x1")
    f = fb.load("flop_upset.json")
    assert qf.hold_qcrit(f, flop) == qf.Qcrit("value", 9.5, at="slave:net5/0")
    assert qf.pair_qcrit(f, flop, same=True).state == "absent"
    assert qf.pair_qcrit(f, flop, same=False) == qf.Qcrit("value", 7.5, at="master:net4+net6/1")
    d = fb.load("dice_upset.json")[SLOW]
    assert qf.hold_qcrit(d, dice).text() == "no flip up to 200 fC"
    assert qf.hold_qcrit(d, dice).at_least(200) and not qf.hold_qcrit(d, dice).at_least(200.1)
    w = qf.window_qcrit(d, dice)
    assert w.state == "none" and w.at_least(200) and not w.at_least(200.1)
    # no flip at the scan charge, but the bisection up to 200 fC found one
    d["window"].update(qcrit_min_fc=120.3125, qcrit_min_at={"node": "X3", "stored": 0, "t_ps": -20})
    assert qf.window_qcrit(d, dice).text() == "120.31 (X3/0 at -20 ps)"
    # a bracket the bisection left open is shown and judged as one
    d["hold"]["qcrit_fc"]["X1/1"] = [12.5, 14.0625]
    h = qf.hold_qcrit(d, dice)
    assert h.text() == "between 12.50 and 14.06 (X1/1)" and h.at_least(12.5) and not h.at_least(12.6)
    # an older shape: flips at the window charge, not bisected, no top
    d["window"] = {"charge_fc": 50, "flips": [["X0", 1, -40]], "qcrit_min_fc": None}
    assert qf.window_qcrit(d, dice).text() == "flips at 50 fC (not bisected)"
    assert not qf.window_qcrit(d, dice).at_least(1)
    assert qf.hold_qcrit(None, dice).text() == "—" and not qf.hold_qcrit(None, dice).at_least(0)


# ---------------------------------------------------------------------------
# README table
# ---------------------------------------------------------------------------
def test_readme_table_is_written_between_the_markers(build, kit, tmp_path):
    t = readme_table(build, kit, compute=False)
    assert t.splitlines()[0].startswith("| figure | dice_lat_x1 typ | sg13g2_dlhq_1 typ | dice_lat_x1 slow |")
    assert t == "\n".join(l for l in report_against(build, kit, KIT_LATCH, compute=False).splitlines()
                          if l.startswith("|"))
    readme = tmp_path / "README.md"
    readme.write_text(f"# x\n\n{TABLE_BEGIN}\n| old |\n{TABLE_END}\n\nafter\n")
    assert write_readme_table(readme, t) is True
    text = readme.read_text()
    assert text == f"# x\n\n{TABLE_BEGIN}\n{t}\n{TABLE_END}\n\nafter\n"
    assert write_readme_table(readme, t) is False
    readme.write_text("# no markers\n")
    with pytest.raises(ItselError, match="no figure markers"):
        write_readme_table(readme, t)


# ---------------------------------------------------------------------------
# GAPS
# ---------------------------------------------------------------------------
def test_the_fake_build_meets_every_target(both, kit, tmp_path):
    """Our cells = the kit's latch and flop, no flip at 50 fC while closing at
    slow, area within 2 x the kit flop's: no row."""
    from itsel.report import crosscheck_gap_rows

    build = both
    assert build_gap_rows(build, kit) == []
    assert gap_rows(build, kit) == crosscheck_gap_rows()  # no cell left out
    text = gaps_text(build, kit, with_release=False)  # the release-1 rows: tests/test_gaps.py
    assert "Targets met by this build" in text
    # the only rows of the figure table: the open cross-check rows of targets.json (they do not
    # depend on the build); the listed misses follow in their own section
    figures = text.split("## Listed misses")[0]
    assert ([ln for ln in figures.splitlines() if ln.startswith("| ") and "figure" not in ln]
            == [r.markdown() for r in crosscheck_gap_rows()])
    from itsel.kitfigures import load_targets

    no_open = {k: v for k, v in load_targets().items() if k != "crosscheck_open"}
    assert "(No row" in gaps_text(build, kit, targets=no_open)
    p = tmp_path / "GAPS.md"
    assert write_gaps(p, text) is True and write_gaps(p, text) is False


EPS = 1e-3
GAP_CASES = {
    "G->Q delay, Q rising": {"scale": {(TYP, "rising_edge", "cell_rise"): 1.10}},
    "G->Q delay, Q falling": {"scale": {(TYP, "rising_edge", "cell_fall"): 1.10}},
    "D pin capacitance": {"caps": {(TYP, "data"): 2.0}},
    "G pin capacitance": {"caps": {(TYP, "enable"): 2.0}},
}


def _nudged(case: dict, f: float) -> dict:
    return {k: {kk: v * f for kk, v in d.items()} for k, d in case.items()}


@pytest.mark.parametrize("past", [True, False], ids=["just-past", "just-inside"])
@pytest.mark.parametrize("figure", list(GAP_CASES))
def test_a_figure_just_past_its_target_is_a_gap(tmp_path, kit, figure, past):
    root = fb.make_build(tmp_path / "build", kit, kll, **_nudged(GAP_CASES[figure], 1 + EPS if past else 1 - EPS))
    rows = build_gap_rows(root, kit)
    assert [r.figure.split(" ", 1)[1].split(" (")[0] for r in rows] == ([figure] if past else [])


FLOP_GAP_CASES = {  # dice_dffr_x1's targets (targets.json), each made to sit on its limit x (1 +- EPS)
    "CLK->Q delay, Q rising": {"scale": {(TYP, "rising_edge", "cell_rise"): 1.10}},
    "CLK->Q delay, Q falling": {"scale": {(TYP, "rising_edge", "cell_fall"): 1.10}},
    "CLK pin capacitance": {"caps": {(TYP, "clock"): 2.0}},
    "D pin capacitance": {"caps": {(TYP, "data"): 2.0}},
}


@pytest.mark.parametrize("past", [True, False], ids=["just-past", "just-inside"])
@pytest.mark.parametrize("figure", list(FLOP_GAP_CASES) + ["area"])
def test_a_flop_figure_just_past_its_target_is_a_gap(tmp_path, kit, figure, past):
    f = 1 + EPS if past else 1 - EPS
    if figure == "area":
        kit_area = L.read_liberty(kit.stdcell_lib(TYP)).cell(KIT_FLOP_CELL).area
        a = round(2.0 * kit_area * f, 4)
        root = make_flop(tmp_path / "build", kit, area=a, ms_area=a)  # the reference as large: its target met
    else:
        root = make_flop(tmp_path / "build", kit, **_nudged(FLOP_GAP_CASES[figure], f))
    rows = build_gap_rows(root, kit)
    assert [r.figure.split(" ", 1)[1].split(" (")[0] for r in rows] == ([figure] if past else [])
    assert all(r.figure.startswith("dice_dffr_x1 ") for r in rows)


@pytest.mark.parametrize("past", [True, False], ids=["just-past", "just-inside"])
def test_flop_toggle_rate_just_under_0p9_of_the_kit_is_a_gap(tmp_path, kit, past):
    """dice_dffr_x1's chain at slow against 0.9 x the kit flop's on the same
    bench (targets.json): just under a row, just over none."""
    rate = 0.9 * KIT_RATE * (1 - EPS if past else 1 + EPS)
    rows = build_gap_rows(make_flop(tmp_path / "build", kit, rate=rate), kit)
    assert [r.figure for r in rows] == (["dice_dffr_x1 toggle rate of an 8-stage chain (itsel chain) (MHz), slow"]
                                        if past else [])
    if past:
        assert rows[0].target == f">= {0.9 * KIT_RATE:.4g} (0.9 x {KIT_FLOP_CELL}'s {KIT_RATE:.4g})"
        assert rows[0].measured == f"{rate:.4g}" and "build/chain/dice_dffr_x1_slow_1p08V_125C_8" in rows[0].where


@pytest.mark.parametrize("side", ["cell", "kit"])
def test_a_toggle_rate_without_its_record_is_a_gap(tmp_path, kit, side):
    """No chain record of the cell (not measured) or of the kit flop (no limit): a row, never met."""
    root = make_flop(tmp_path / "build", kit, **({"rate": None} if side == "cell" else {"kit_rate": None}))
    (r,) = build_gap_rows(root, kit)
    assert "toggle rate" in r.figure
    assert (r.measured.startswith("not measured") if side == "cell" else "no limit" in r.target), r


def test_a_garbled_chain_record_is_an_error(tmp_path, kit):
    root = make_flop(tmp_path / "build", kit)
    p = root / "chain" / f"dice_dffr_x1_{SLOW}_8" / "chain.json"
    p.write_text('{"cell": "dice_dffr_x1", "corner": "' + SLOW + '", "stages": 8}')  # no rate
    with pytest.raises(ItselError, match="no toggle rate"):
        build_gap_rows(root, kit)
    p.write_text("{not json")
    with pytest.raises(ItselError, match="unreadable chain record"):
        build_gap_rows(root, kit)


@pytest.mark.parametrize("past", [True, False], ids=["just-past", "just-inside"])
def test_flop_area_just_over_1p3_of_the_reference_is_a_gap(tmp_path, kit, past):
    """dice_dffr_x1's area against 1.3 x the reference flip-flop's (its
    build's area, targets.json max_x_cell): just over a row, just under none."""
    ms_area = FLOP_AREA / 1.3 / (1 + EPS if past else 1 - EPS)
    rows = build_gap_rows(make_flop(tmp_path / "build", kit, ms_area=round(ms_area, 4)), kit)
    assert [r.figure for r in rows] == (["dice_dffr_x1 area (um2), typ, against ms_dffr_x1"] if past else [])
    if past:
        assert rows[0].target == f"<= {1.3 * round(ms_area, 4):.4g} (1.3 x ms_dffr_x1's {round(ms_area, 4):.4g})"


def test_area_against_a_reference_not_built_is_a_gap(tmp_path, kit):
    root = make_flop(tmp_path / "build", kit)
    (root / "ms_dffr_x1" / "summary.json").unlink()
    rows = [r for r in gap_rows(root, kit) if r.figure.endswith("against ms_dffr_x1")]
    assert len(rows) == 1 and "no limit" in rows[0].target and "not built" in rows[0].target, rows


@pytest.mark.parametrize("past", [True, False], ids=["just-past", "just-inside"])
def test_flop_closing_edge_qcrit_just_under_50_fc_is_a_gap(tmp_path, kit, past):
    rows = build_gap_rows(make_flop(tmp_path / "build", kit, upset=flop_upset(50 * (1 - EPS if past else 1 + EPS))),
                          kit)
    assert [r.measured.split(" (")[0] for r in rows] == (["49.95"] if past else [])
    if past:
        assert rows[0].target == ">= 50" and "slow" in rows[0].figure and rows[0].figure.startswith("dice_dffr_x1")


@pytest.mark.parametrize("past", [True, False], ids=["just-past", "just-inside"])
def test_closing_edge_qcrit_just_under_100_fc_is_a_gap(tmp_path, kit, past):
    up = lat_upset(20.0, 20.0)
    w = up[SLOW]["window"]
    w["flips"] = [["DB0", 1, -50]]
    w["qcrit_min_fc"] = 100 * (1 - EPS if past else 1 + EPS)
    w["qcrit_min_at"] = {"node": "DB0", "stored": 1, "t_ps": -50}
    rows = build_gap_rows(fb.make_build(tmp_path / "build", kit, kll, upset=up), kit)
    assert [r.measured for r in rows] == (["99.90 (DB0/1 at -50 ps)"] if past else [])
    if past:
        assert rows[0].target == ">= 100" and "slow" in rows[0].figure and "closes" in rows[0].figure


KIT_HOLD_TYP = 8.57  # kit_latch_upset.json: sg13g2_dlhq_1's weakest hold node at typ (qint/1)


@pytest.mark.parametrize("past", [True, False], ids=["just-past", "just-inside"])
@pytest.mark.parametrize("kind", ["same", "opposite"])
def test_a_pair_just_under_twice_the_kit_hold_is_a_gap(tmp_path, kit, kind, past):
    """Each pair target (targets.json: at least 2 x the kit latch's weakest
    hold node on the same bench, at typ), the other pair well above: just
    under the limit a row naming that kind, just over none."""
    q = 2 * KIT_HOLD_TYP * (1 - EPS if past else 1 + EPS)
    up = lat_upset(q if kind == "same" else 40.0, q if kind == "opposite" else 40.0)
    rows = build_gap_rows(fb.make_build(tmp_path / "build", kit, kll, upset=up), kit)
    assert [kind + "-value" in r.figure for r in rows] == ([True] if past else []), [r.figure for r in rows]
    if past:
        assert rows[0].target == f">= {2 * KIT_HOLD_TYP:.4g} (2 x sg13g2_dlhq_1's hold_qcrit_fc {KIT_HOLD_TYP:.4g})"
        assert "typ" in rows[0].figure and rows[0].measured.startswith(f"{q:.2f}")


def test_a_pair_target_without_the_kit_figure_is_a_gap(tmp_path, kit):
    """The kit latch's figures not cached in the build: the pair targets have
    no limit and are rows, never met."""
    root = fb.make_build(tmp_path / "build", kit, kll, upset=lat_upset(150.0, 150.0))
    rows = build_gap_rows(root, kit, cache_kit=False)
    assert len(rows) == 2 and all("no limit" in r.target and "not measured" in r.target for r in rows)


def test_a_target_not_measured_is_a_gap(tmp_path, kit):
    up = fb.load("dice_upset.json")
    up[SLOW] = None
    root = fb.make_build(tmp_path / "build", kit, kll, upset=up, corner_names=CORNERS[1:])
    rows = {r.figure: r for r in build_gap_rows(root, kit)}
    assert len(rows) == 5
    assert {r.measured for r in rows.values()} == {"not measured (no Liberty at this corner)", "not measured"}
    root = fb.make_build(tmp_path / "b2", kit, kll, status="fail")
    assert {r.measured for r in build_gap_rows(root, kit)} == {"not built (status fail)"}


def test_gap_row_shows_target_measured_and_where(tmp_path, kit):
    root = fb.make_build(tmp_path / "build", kit, kll, scale={(TYP, "rising_edge", "cell_rise"): 1.5})
    (r,) = build_gap_rows(root, kit)
    kv = kf.kit_lib_cell(kit, TYP, KIT_LATCH).pin("Q").timing("GATE", "rising_edge").tables["cell_rise"].lookup(*ANCHOR)
    assert r.figure == "dice_lat_x1 G->Q delay, Q rising (ns), typ"
    assert r.target == f"<= {1.1 * kv:.4g} (1.1 x sg13g2_dlhq_1's {kv:.4g})"
    assert r.measured == f"{1.5 * kv:.4g}"
    assert r.where.startswith("build/dice_lat_x1/dice_lat_x1_typ_1p20V_25C.lib at the kit anchor (0.0966 ns, 23.4 fF)")
    assert r.markdown() in gaps_text(root, kit)


def test_targets_are_data(tmp_path, kit, build):
    bad = {"compare_with": {"latch": KIT_LATCH}, "targets": [
        {"cell": "dice_lat_x1", "corner": TYP, "figure": "no_such_figure", "max": 1}]}
    with pytest.raises(ItselError, match="unknown figure"):
        evaluate_targets(build, kit, bad)
    other = {"compare_with": {"latch": KIT_LATCH}, "targets": [
        {"cell": "dice_lat_x1", "corner": SLOW, "figure": "leakage_pW", "max": 1.0}]}
    (r,) = evaluate_targets(build, kit, other)
    assert not r.met and r.figure == "dice_lat_x1 leakage (pW), slow"
    with pytest.raises(ItselError, match="targets"):
        kf.load_targets(tmp_path / "none.json")


# ---------------------------------------------------------------------------
# GAPS: the characterizer on the kit's cells (build/kitcheck/summary.json)
# ---------------------------------------------------------------------------
def _kitcheck_rows(changes: dict) -> dict:
    rows = fb.load("kitcheck_rows.json")
    for (cell, etype), upd in changes.items():
        if upd is None:
            rows[cell] = None
            continue
        (r,) = [r for r in rows[cell] if r["type"] == etype]
        r.update(upd)
    return rows


def test_kitcheck_rows_follow_the_targets_rows(tmp_path, kit):
    """A kit type outside its tolerance is a row after the targets.json rows,
    with the record's worst entry; a kit cell with no record is one row, not measured."""
    rows = _kitcheck_rows({(KIT_LATCH, "setup"): {"within": False, "n_out": 2, "rel_pct": 17.2,
                                                     "ours": 0.1027, "kit": 0.0876},
                             (KIT_FLOP, None): None})
    root = fb.make_build(tmp_path / "build", kit, kll, scale={(TYP, "rising_edge", "cell_rise"): 1.5}, kitcheck=rows)
    got = build_gap_rows(root, kit)
    assert [r.figure for r in got] == [
        "dice_lat_x1 G->Q delay, Q rising (ns), typ",
        f"characterizer on the kit's {KIT_LATCH} netlist vs its Liberty: setup (typ)",
        f"characterizer on the kit's {KIT_FLOP} netlist vs its Liberty (typ)"]
    s = got[1]
    assert s.target == "within 10 % (floor 10 ps)"
    assert s.measured == ("17.2 % (D<-GATE setup_falling rise_constraint [0.0186, 0.51636]: ours 0.1027 vs kit "
                          "0.0876 ns; 2 of 8 entries outside)")
    assert s.where == "build/kitcheck/summary.json"
    assert got[2].measured == "not measured" and got[2].target == "within 10 % on every entry type"
    from itsel.report import crosscheck_gap_rows

    make_flop(root, kit, kitcheck=rows)  # the flop's targets met: only the rows above remain
    text = gaps_text(root, kit, with_release=False).split("## Listed misses")[0]
    assert ([ln for ln in text.splitlines() if ln.startswith("| ") and "figure" not in ln]
            == [r.markdown() for r in got + crosscheck_gap_rows()])


@pytest.mark.parametrize("within", [False, True], ids=["outside", "within"])
def test_a_kitcheck_type_is_a_row_only_when_outside(tmp_path, kit, within):
    rows = _kitcheck_rows({(KIT_FLOP, "capacitance"): {"within": within, "n_out": 0 if within else 1}})
    root = fb.make_build(tmp_path / "build", kit, kll, kitcheck=rows)
    got = build_gap_rows(root, kit)
    assert [r.figure for r in got] == ([] if within else [
        f"characterizer on the kit's {KIT_FLOP} netlist vs its Liberty: pin capacitance (typ)"])
    if not within:
        assert got[0].target == "within 10 %"


def test_a_kitcheck_record_of_another_plan_is_not_measured(tmp_path, kit):
    root = fb.make_build(tmp_path / "build", kit, kll)
    p = root / "kitcheck" / "summary.json"
    d = json.loads(p.read_text())
    d["plan"] = {"slews": [0.0186]}
    p.write_text(json.dumps(d))
    assert {r.measured for r in build_gap_rows(root, kit)} == {"not measured"}
    p.unlink()
    assert len(build_gap_rows(root, kit)) == 2
