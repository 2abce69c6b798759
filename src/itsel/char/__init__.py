"""Characterization of latches and flip-flops into Liberty (ngspice, kit models).

``characterize(kit, netlist, cell, corner, run_dir, jobs=4, plan=None)``
simulates the extracted netlist (it refuses one without parasitics) and
returns a :class:`itsel.views.liberty.Cell`; ``make_library(cells, corner)``
wraps cells into a Library; ``anchor_figures(lib_cell, spec, vdd)`` gives the
figures at the kit's anchor; ``check_index_range(lib)`` lists tables that stop
short of the kit's index range.

Modules, by concern:
  roles        kind + pin roles, the kind's logic model, state search
  stimuli      arc sequence, leakage states, constraint and pulse kinds (from roles)
  drivers      calibrated input drivers
  bench        deck pieces, runs, the worker pool
  measure      waveform analysis
  arcs         the arc bench (delays, transitions, energies, driver delays)
  pincap       delay-equivalent pin capacitance
  leakage      static power per state (DC operating points)
  constraints  setup/hold/recovery/removal bisections
  mpw          minimum pulse widths
  seeds        where the searches start: an earlier run's figures (a start, never a result)
  assemble     the Liberty cell, the library, the index-range rule
  figures      anchor_figures
  core         characterize()

Definitions follow the kit's Liberty (libs.ref/sg13g2_stdcell/lib/*.lib):
delays 50 %-50 %, slews 20-80 % as is; see each module's doc.
"""
from __future__ import annotations

from types import SimpleNamespace

from ..sim.netlist import require_parasitics
from .arcs import EventResult, run_arc_point as _run_arc_point
from .assemble import check_index_range, make_library
from .bench import Bench, make_bench
from .core import CharLog, characterize
from .drivers import Driver, calibrate_all
from .figures import anchor_figures
from .plan import ANCHOR_LOAD, ANCHOR_SLEW, KIT_CONS_SLEWS, KIT_LOADS, KIT_SLEWS, CharPlan

__all__ = ["characterize", "make_library", "anchor_figures", "check_index_range", "CharPlan", "CharLog",
           "KIT_SLEWS", "KIT_LOADS", "KIT_CONS_SLEWS", "ANCHOR_SLEW", "ANCHOR_LOAD", "require_parasitics",
           "make_bench", "calibrate_all", "run_arc_point", "point_figures", "Bench", "Driver", "EventResult"]


def point_figures(b: Bench, drivers: dict, load: float, run_dir) -> dict[str, dict]:
    """The arc bench at one (slew, load): {'<in pin>-><out pin>.<rise|fall>':
    {'delay', 'out_slew', 'in_slew'}} for the first event of every arc."""
    res = _run_arc_point(b, drivers, load, run_dir)
    out: dict[str, dict] = {}
    for r in res:
        for o, (rises, delay, osl) in r.outs.items():
            key = f"{b.roles.pin(r.role)}->{b.roles.pin(o)}.{'rise' if rises else 'fall'}"
            out.setdefault(key, {"delay": delay, "out_slew": osl, "in_slew": r.in_slew})
    return out


def run_arc_point(b: Bench, *args):
    """``run_arc_point(b, drivers, load, run_dir)`` -> list[EventResult].
    Legacy form for a latch, ``run_arc_point(b, data_driver, enable_driver,
    load, run_dir)`` -> {'gq_rise', 'gq_fall', 'dq_rise', 'dq_fall': object with
    .delay and .out_slew} (kept for itsel.libcheck until it moves to
    point_figures)."""
    if isinstance(args[0], dict):
        return _run_arc_point(b, *args)
    dd, gd, load, run_dir = args
    res = _run_arc_point(b, {"data": dd, b.roles.gate: gd}, load, run_dir)
    out = {}
    for r in res:
        for o, (rises, delay, osl) in r.outs.items():
            if o != "q":
                continue
            tag = ("gq" if r.role == b.roles.gate else "dq") + ("_rise" if rises else "_fall")
            out.setdefault(tag, SimpleNamespace(delay=delay, out_slew=osl, in_slew=r.in_slew))
    return out

