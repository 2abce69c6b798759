"""Root searches of constraints and pulse widths against the dense bisections.

On the main job's extraction of dice_lat_x1 (build/dice_lat_x1/pex, read
only) at typ: itsel.char.constraints.root_search and
itsel.char.mpw.root_search_mpw, without a guess and with one, give the
figures of bisect / bisect_mpw (the dense references) within the
bisection's own resolution (its final bracket) plus 1 ps, at a fast point
(0.0186 ns slews) and a slow one (the constrained pin or the pulse at
2.5074 ns).  A guess far from the point (the other point, 2.5 ns of slew
away) must cost no more than none; a guess that brackets the point (a
finished search at the same slews) must cost fewer trials than the
bisection.  A deliberately wrong search (tests/cases/faults/char_search.py:
it stops at its first passing trial) must fail the agreement check, and a
search that reaches its count of trials raises.
"""
from __future__ import annotations

import pytest

from conftest import load_case
from itsel.cells import get_cell
from itsel.char import make_bench
from itsel.char.constraints import ConsPoint, bisect, root_search
from itsel.char.drivers import calibrate_all, calibrate_gate_driven
from itsel.char.mpw import bisect_mpw, root_search_mpw
from itsel.char.plan import BISECT_STEPS, CONSTRAINT_LOAD, MPW_STEPS
from itsel.char.stimuli import constraint_specs, pulse_specs
from itsel.errors import ItselError

CORNER = "typ_1p20V_25C"
FAST, SLOW = 0.0186, 2.5074
POINTS = ((FAST, FAST), (SLOW, FAST))  # (constrained pin slew, related pin slew), ns
SLACK = 0.001  # ns: the agreement allowed beyond the bisection's own resolution
RESOLUTION = 0.001  # ns: the root searches' stop
SPECS = ("setup_falling.rise_constraint", "setup_falling.fall_constraint",
         "hold_falling.rise_constraint", "hold_falling.fall_constraint")


def agrees(root, dense) -> bool:
    """The root search's figure is within the dense search's resolution (its
    final bracket) plus SLACK of the dense figure."""
    res = dense.bracket[1] - dense.bracket[0]
    return abs(root.value - dense.value) <= res + SLACK


def resolved(pt) -> bool:
    """Measured (fail, pass) at most RESOLUTION apart, the figure their mid-point."""
    f, p = pt.bracket
    return 0 <= p - f <= RESOLUTION and pt.value == pytest.approx(0.5 * (f + p), abs=1e-12)


@pytest.fixture(scope="module")
def bench(kit, extracted, tmp_path_factory):
    run = tmp_path_factory.mktemp("char_search")
    b = make_bench(kit, extracted, get_cell("dice_lat_x1"), CORNER, run)
    drv = calibrate_all(b, (FAST, SLOW), run, jobs=1)
    return b, drv, run


def _drivers(b, drv, spec, p):
    d = {r: drv[(r, FAST)] for r in b.roles.inputs}
    d[spec.pin] = drv[(spec.pin, p[0])]
    d[spec.related] = drv[(spec.related, p[1])]
    return d


def _spec(b, name):
    return next(s for s in constraint_specs(b.roles) if f"{s.timing_type}.{s.table}" == name)


@pytest.mark.parametrize("name", SPECS)
def test_constraint_root_search_agrees_with_bisection(bench, name):
    b, drv, run = bench
    spec = _spec(b, name)
    out = run / name
    dense, root, guessed = {}, {}, {}
    for p in POINTS:
        d = _drivers(b, drv, spec, p)
        dense[p] = bisect(b, ConsPoint(spec, *p), d, CONSTRAINT_LOAD, BISECT_STEPS, out / f"dense_{p[0]}_{p[1]}")
        root[p] = root_search(b, ConsPoint(spec, *p), d, CONSTRAINT_LOAD, out / f"root_{p[0]}_{p[1]}")
    for p, q in zip(POINTS, POINTS[::-1]):
        guessed[p] = root_search(b, ConsPoint(spec, *p), _drivers(b, drv, spec, p), CONSTRAINT_LOAD,
                                 out / f"guess_{p[0]}_{p[1]}", guess=root[q])
    p = POINTS[0]
    near = root_search(b, ConsPoint(spec, *p), _drivers(b, drv, spec, p), CONSTRAINT_LOAD, out / "near",
                       guess=root[p])
    rows = []
    for p in POINTS:
        for how, r in (("no guess", root[p]), ("far guess", guessed[p])) + ((("near guess", near),) if p == POINTS[0]
                                                                             else ()):
            rows.append(f"{name} {p}: {how} {r.value:.5f} ns ({r.steps} trials), dense {dense[p].value:.5f} ns "
                        f"({dense[p].steps} trials, bracket {1e3 * (dense[p].bracket[1] - dense[p].bracket[0]):.2f} ps)")
            assert agrees(r, dense[p]), rows[-1]
            assert resolved(r), (rows[-1], r.bracket)
        assert guessed[p].steps <= root[p].steps, rows
    assert near.steps < dense[POINTS[0]].steps, rows
    print("\n".join(rows))


def test_agreement_check_catches_a_search_that_stops_at_its_first_pass(bench):
    """The planted bug (a deliberate test bug, tests/cases/faults/char_search.py) fails the check."""
    fault = load_case("faults/char_search.py")
    b, drv, run = bench
    spec = _spec(b, SPECS[0])
    p = POINTS[0]
    d = _drivers(b, drv, spec, p)
    dense = bisect(b, ConsPoint(spec, *p), d, CONSTRAINT_LOAD, BISECT_STEPS, run / "fault" / "dense")
    bad = fault.first_pass_search(b, ConsPoint(spec, *p), d, CONSTRAINT_LOAD, run / "fault" / "bad")
    assert not agrees(bad, dense), (bad.value, dense.value, dense.bracket)


def test_a_root_search_that_reaches_its_count_raises(bench):
    b, drv, run = bench
    spec = _spec(b, SPECS[0])
    p = POINTS[0]
    with pytest.raises(ItselError, match=r"after 3 trials \(count bound; resolution 1 ps not reached\)"):
        root_search(b, ConsPoint(spec, *p), _drivers(b, drv, spec, p), CONSTRAINT_LOAD, run / "bound", max_trials=4)


# the 2.5074 ns width is compared with the dense bisection in tests/test_char_fast.py (dice_lat_x1, typ,
# the corner plan: root search against bisection, the dense bracket plus 1 ps), not again here
@pytest.mark.parametrize("slew", (FAST,))
def test_pulse_width_root_search_agrees_with_bisection(bench, slew):
    b, drv, run = bench
    spec = pulse_specs(b.roles)[0]  # the enable's high pulse
    out = run / f"mpw_{slew:g}"
    gd = calibrate_gate_driven(b, spec.pin, slew, out / "cal_pre")
    other = {r: drv[(r, FAST)] for r in b.roles.inputs}
    dense = bisect_mpw(b, spec, gd, other, MPW_STEPS, out / "dense")
    root = root_search_mpw(b, spec, gd, other, out / "root")
    row = (f"enable pulse {slew} ns: root {root.value:.5f} ns ({root.steps} trials, {root.binding}), dense "
           f"{dense.value:.5f} ns ({dense.steps} trials, bracket {1e3 * (dense.bracket[1] - dense.bracket[0]):.2f} ps, "
           f"{dense.binding})")
    assert agrees(root, dense), row
    assert resolved(root), (row, root.bracket)
    if slew == FAST:  # the cheap point: a guess that brackets it, and the count bound
        near = root_search_mpw(b, spec, gd, other, out / "near", guess=root)
        row += f"; near guess {near.value:.5f} ns ({near.steps} trials)"
        assert agrees(near, dense) and resolved(near), row
        assert near.steps < dense.steps, row
        with pytest.raises(ItselError, match=r"after 1 trials \(count bound"):
            root_search_mpw(b, spec, gd, other, out / "bound", max_trials=2)
    print(row)


# ---------------------------------------------------------------------------
# seeds (itsel.char.seeds): a start, never a result
# ---------------------------------------------------------------------------
def _seeded_agree(search, base, seeds: dict[str, float]) -> list[str]:
    """``search(name, seed)`` at each seed agrees with the unseeded ``base``:
    resolved, within the resolution of it; seeded on its own figure it takes
    at most 4 trials, and fewer than ``base``."""
    rows = [f"no seed {base.value:.5f} ns ({base.steps} trials)"]
    for name, seed in seeds.items():
        got = search(name.replace(" ", "_"), seed)
        rows.append(f"seed {name}: {got.value:.5f} ns ({got.steps} trials)")
        assert resolved(got), rows
        assert abs(got.value - base.value) <= RESOLUTION + 1e-9, rows
        if name == "on":
            assert got.steps <= 4 and got.steps < base.steps, rows
    return rows


def test_a_seeded_constraint_search_finds_the_same_boundary(bench):
    """Seeded at the figure an unseeded search found, a root search takes
    fewer trials and finds the figure again (both resolved, within the
    resolution of each other); seeded 30 ps off, it still finds it.  The
    unseeded search is compared with the dense bisection above."""
    b, drv, run = bench
    spec = _spec(b, SPECS[0])
    p = POINTS[0]
    d = _drivers(b, drv, spec, p)
    base = root_search(b, ConsPoint(spec, *p), d, CONSTRAINT_LOAD, run / "seed" / "none")
    rows = _seeded_agree(lambda name, seed: root_search(b, ConsPoint(spec, *p), d, CONSTRAINT_LOAD,
                                                         run / "seed" / name, seed=seed),
                         base, {"on": base.value, "30 ps over": base.value + 0.030,
                                "30 ps under": base.value - 0.030})
    print("\n".join(rows))


def test_a_seeded_pulse_width_search_finds_the_same_width(bench):
    """The same for the enable's pulse width, seeded on its flat top and 20 ps over it."""
    b, drv, run = bench
    spec = pulse_specs(b.roles)[0]
    out = run / "seed_mpw"
    gd = calibrate_gate_driven(b, spec.pin, FAST, out / "cal_pre")
    other = {r: drv[(r, FAST)] for r in b.roles.inputs}
    base = root_search_mpw(b, spec, gd, other, out / "none")
    rows = _seeded_agree(lambda name, seed: root_search_mpw(b, spec, gd, other, out / name, seed=seed),
                         base, {"on": base.top, "20 ps over": base.top + 0.020})
    print("\n".join(rows))


def test_a_seeded_driver_calibration_lands_in_tolerance(bench, tmp_path):
    """A driver seeded with the widths a calibration found takes one run and
    lands within the tolerance; a seed four times too wide still lands, or
    the calibration starts again without it."""
    from itsel.char.drivers import CAL_TOL, calibrate_fingered

    b, drv, run = bench
    ref = drv[("data", SLOW)]
    seed = {"wp": ref.wp, "wn": ref.wn, "ng": ref.ng, "pre_fo": ref.pre_fo}
    tol = max(CAL_TOL[0] * SLOW, CAL_TOL[1])
    on = calibrate_fingered(b, "data", SLOW, tmp_path / "on", seed)
    assert sorted(p.name for p in (tmp_path / "on").rglob("r*") if p.is_dir()) == ["r1"]
    off = calibrate_fingered(b, "data", SLOW, tmp_path / "off", dict(seed, wp=4 * ref.wp, wn=4 * ref.wn))
    for d in (on, off):
        assert abs(d.rise - SLOW) <= tol and abs(d.fall - SLOW) <= tol, (d.rise, d.fall)
