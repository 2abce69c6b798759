"""The figures at the kit's anchor (slew 0.0966 ns, load 0.0234 pF): THE one
computation, for any Liberty cell (ours or the kit's) with its CellSpec
(pins found by role).  Tables are interpolated bilinearly (extrapolated
linearly beyond an index, as STA does).  Keys (the readers of these
figures, itsel.compare, itsel.report and the datasheet, use these names):

  clk_q_rise_ns, clk_q_fall_ns, clk_q_rise_tran_ns, clk_q_fall_tran_ns
                      enable/clock -> q edge arc
  d_q_rise_ns, d_q_fall_ns        data -> q (latch)
  setup_rise_ns, setup_fall_ns, hold_rise_ns, hold_fall_ns
                      data vs the gate, both slews at the anchor
  recovery_ns, removal_ns, clear_q_ns      (cells with a clear)
  cap_fF              {pin: Liberty capacitance in fF} of every input
  energy_toggle_fJ    (E_rise + E_fall) / 2 of the gate -> q internal power
                      + C_anchor x VDD^2 / 2 (per output toggle, load included)
  leakage_pW          cell_leakage_power
  mpw_high_ns, mpw_low_ns          the gate's min pulse widths where present
A figure the Liberty lacks is absent from the dict.
"""
from __future__ import annotations

from ..cells import CellSpec
from ..errors import ItselError
from ..views import liberty as lib
from .plan import ANCHOR_LOAD, ANCHOR_SLEW
from .roles import roles_of


def _timing(pin: lib.Pin, related: str, *types: str) -> lib.Timing | None:
    for t in pin.timings:
        if t.related_pin == related and t.timing_type in types:
            return t
    return None


def _power(pin: lib.Pin, related: str) -> lib.InternalPower | None:
    for ip in pin.internal_power:
        if ip.related_pin == related and not ip.when:
            return ip
    return next((ip for ip in pin.internal_power if ip.related_pin == related), None)


def anchor_figures(lib_cell: lib.Cell, spec: CellSpec, vdd: float) -> dict:
    s, c = ANCHOR_SLEW, ANCHOR_LOAD
    roles = roles_of(spec)
    P = roles.pin
    out: dict = {}
    try:
        q = lib_cell.pin(P("q"))
        g = lib_cell.pin(P(roles.gate))
        d = lib_cell.pin(P("data"))
    except ItselError as e:
        raise ItselError(f"anchor_figures: {lib_cell.name} does not match its roles: {e}") from e

    def put(key, tab, *xy, nd=4):
        if tab is not None:
            out[key] = round(tab.lookup(*xy), nd)

    arc = _timing(q, g.name, "rising_edge")
    if arc:
        put("clk_q_rise_ns", arc.tables.get("cell_rise"), s, c)
        put("clk_q_fall_ns", arc.tables.get("cell_fall"), s, c)
        put("clk_q_rise_tran_ns", arc.tables.get("rise_transition"), s, c)
        put("clk_q_fall_tran_ns", arc.tables.get("fall_transition"), s, c)
    if roles.kind == "latch":
        da = _timing(q, d.name, "combinational")
        if da:
            put("d_q_rise_ns", da.tables.get("cell_rise"), s, c)
            put("d_q_fall_ns", da.tables.get("cell_fall"), s, c)
    for kind in ("setup", "hold"):
        t = _timing(d, g.name, f"{kind}_rising", f"{kind}_falling")
        if t:
            put(f"{kind}_rise_ns", t.tables.get("rise_constraint"), s, s)
            put(f"{kind}_fall_ns", t.tables.get("fall_constraint"), s, s)
    if roles.has("clear"):
        clr = lib_cell.pin(P("clear"))
        for kind in ("recovery", "removal"):
            t = _timing(clr, g.name, f"{kind}_rising", f"{kind}_falling")
            if t:
                put(f"{kind}_ns", t.tables.get("rise_constraint"), s, s)
        t = _timing(q, clr.name, "clear")
        if t:
            put("clear_q_ns", t.tables.get("cell_fall"), s, c)
    out["cap_fF"] = {p.name: round(p.capacitance * 1e3, 4) for p in lib_cell.pins
                     if p.direction == "input" and p.capacitance is not None}
    ip = _power(q, g.name)
    if ip and ip.rise_power and ip.fall_power:
        e = 0.5 * (ip.rise_power.lookup(s, c) + ip.fall_power.lookup(s, c)) + 0.5 * c * vdd ** 2
        out["energy_toggle_fJ"] = round(e * 1e3, 3)
    out["leakage_pW"] = round(lib_cell.cell_leakage_power, 2)
    mpw = _timing(g, g.name, "min_pulse_width")
    if mpw:
        put("mpw_high_ns", mpw.tables.get("rise_constraint"), s)
        put("mpw_low_ns", mpw.tables.get("fall_constraint"), s)
    return out
