"""The run plan of a characterization: table indices, counts of steps.

The default plan is the build's: the kit Liberty's own indices (7 slews x 7
loads for delay, transition and power tables; its 4 constraint slews 0.0186,
0.51636, 1.263, 2.5074 ns for the constraint and pulse-width tables: with 3
of them, 0.0186 / 0.51636 / 2.5074, STA's interpolation near 1 ns was 11 %
off a direct measurement of the setup at the fast corner).  Tests pass
smaller plans (subsets of the same points), and so may a cell's data
(``CharPlan.for_cell``: the build's plan of that cell).  ``CharPlan()`` is the
fast method the build uses; ``CharPlan.dense()`` the dense reference it is checked against
(tests/test_char_fast.py).
"""
from __future__ import annotations

from dataclasses import dataclass

from ..errors import ItselError

# the kit Liberty's indices (libs.ref/sg13g2_stdcell/lib/*.lib, rev 0.1.4): ns, pF
KIT_SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
KIT_LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
KIT_CONS_SLEWS = (0.0186, 0.51636, 1.263, 2.5074)
BUILD_CONS_SLEWS = KIT_CONS_SLEWS  # the build's constraint/pulse index: the kit's
ANCHOR_SLEW = 0.0966  # ns: the kit's anchor point for headline figures
ANCHOR_LOAD = 0.0234  # pF

BISECT_STEPS = 9  # bisection trials per constraint (window / 2^9: 1-4 ps)
MPW_STEPS = 8  # trials per pulse-width bisection
CAP_STEPS = 3  # secant steps of the delay-equivalent pin capacitance (after one sweep deck)
CONSTRAINT_LOAD = 0.0048  # pF on the outputs while constraints and pulse widths are measured


@dataclass(frozen=True)
class CharPlan:
    slews: tuple[float, ...] = KIT_SLEWS
    loads: tuple[float, ...] = KIT_LOADS
    c_slews: tuple[float, ...] | None = BUILD_CONS_SLEWS  # constraint/pulse slews (None: slews)
    bisect_steps: int = BISECT_STEPS
    mpw_steps: int = MPW_STEPS
    cap_steps: int = CAP_STEPS
    constraint_load: float = CONSTRAINT_LOAD
    cap_slew: float = ANCHOR_SLEW  # pin capacitance at the plan slew nearest to this
    steps: str = "events"  # arc benches (and the leakage walk): "events", time steps that follow the events
    #                        (bench.run); "dense": the deck's own step throughout.  Trials, driver
    #                        calibration and pin capacitance run at their own steps in both
    search: str = "root"  # constraints and pulse widths: "root" search on the margin from the neighbouring
    #                       points; "bisect": pass/fail bisection with a fixed count of trials

    @classmethod
    def dense(cls, **kw) -> "CharPlan":
        """The reference method: fixed steps over every run, pass/fail bisections (the same points)."""
        return cls(**{"steps": "dense", "search": "bisect", **kw})

    def __post_init__(self):
        if self.steps not in ("events", "dense") or self.search not in ("root", "bisect"):
            raise ValueError(f"CharPlan: steps must be events|dense, search root|bisect: {self.steps}, {self.search}")
        for name in ("slews", "loads"):
            v = tuple(getattr(self, name))
            if len(v) < 1 or list(v) != sorted(set(v)) or v[0] <= 0:
                raise ValueError(f"CharPlan.{name} must be increasing and positive: {v}")
            object.__setattr__(self, name, tuple(float(x) for x in v))
        if self.c_slews is not None:
            object.__setattr__(self, "c_slews", tuple(float(x) for x in sorted(set(self.c_slews))))

    @classmethod
    def for_cell(cls, cell, **kw) -> "CharPlan":
        """The build's plan for a cell: the kit's indices, or the parts of them
        its cell data name (``characterization``: slews, loads,
        constraint_slews), each keeping both ends of the kit's range (a
        Liberty over the kit's index range)."""
        given = dict(getattr(cell, "characterization", ()) or ())
        args = {}
        for key, arg, kit_ix in (("slews", "slews", KIT_SLEWS), ("loads", "loads", KIT_LOADS),
                                 ("constraint_slews", "c_slews", BUILD_CONS_SLEWS)):
            if key not in given:
                continue
            v = tuple(sorted(set(float(x) for x in given[key])))
            stray = [x for x in v if not any(abs(x - k) <= 1e-9 for k in kit_ix)]
            if stray or len(v) < 2 or abs(v[0] - kit_ix[0]) > 1e-9 or abs(v[-1] - kit_ix[-1]) > 1e-9:
                raise ItselError(f"cell {cell.name}: characterization.{key} {list(v)} must be a part of the "
                                 f"kit's index {list(kit_ix)} with both of its ends"
                                 + (f" ({stray} not in it)" if stray else ""))
            args[arg] = v
        return cls(**{**args, **kw})

    @property
    def cons_slews(self) -> tuple[float, ...]:
        return tuple(self.c_slews) if self.c_slews else self.slews

    @property
    def cap_slew_point(self) -> float:
        return min(self.slews, key=lambda s: (abs(s - self.cap_slew), s))

    @property
    def all_slews(self) -> tuple[float, ...]:
        return tuple(sorted(set(self.slews) | set(self.cons_slews)))
