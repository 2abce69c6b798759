"""Hand-written Liberty libraries for the characterizer's tests (no
simulation): a flip-flop with clear (ff group, clear/preset arcs,
recovery/removal, pulse widths, capacitance ranges) and a latch whose table
indices are given (for the index-range rule).  Figures are made up; only the
structure matters."""
from __future__ import annotations

from itsel.views import liberty as L

KIT_SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
KIT_LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
KIT_CONS = [0.0186, 0.51636, 1.263, 2.5074]


def _t(tpl, i1, i2, base, step=0.01):
    if i2 is None:
        return L.Table(tpl, list(i1), None, [[base + step * i] for i in range(len(i1))])
    return L.Table(tpl, list(i1), list(i2), [[base + step * (i + j) for j in range(len(i2))]
                                             for i in range(len(i1))])


def _templates(slews, loads, cons):
    n1, n2, nc = len(slews), len(loads), len(cons)
    return [L.Template(f"delay_{n1}x{n2}", "lu_table_template",
                       ["input_net_transition", "total_output_net_capacitance"], [list(slews), list(loads)]),
            L.Template(f"power_{n1}x{n2}", "power_lut_template",
                       ["input_transition_time", "total_output_net_capacitance"], [list(slews), list(loads)]),
            L.Template(f"passive_{n1}", "power_lut_template", ["input_transition_time"], [list(slews)]),
            L.Template(f"constraint_{nc}x{nc}", "lu_table_template",
                       ["constrained_pin_transition", "related_pin_transition"], [list(cons), list(cons)]),
            L.Template(f"mpw_constraint_{nc}", "lu_table_template", ["constrained_pin_transition"],
                       [list(cons)])]


def flop_library(slews=KIT_SLEWS[:2], loads=KIT_LOADS[:2], cons=KIT_CONS[:2]) -> L.Library:
    n1, n2, nc = len(slews), len(loads), len(cons)
    dly, pwr, psv, con, mpw = (f"delay_{n1}x{n2}", f"power_{n1}x{n2}", f"passive_{n1}",
                               f"constraint_{nc}x{nc}", f"mpw_constraint_{nc}")

    def arc(rel, ttype, sense, rise, fall):
        tabs = {}
        if rise:
            tabs |= {"cell_rise": _t(dly, slews, loads, 0.20), "rise_transition": _t(dly, slews, loads, 0.03)}
        if fall:
            tabs |= {"cell_fall": _t(dly, slews, loads, 0.22), "fall_transition": _t(dly, slews, loads, 0.02)}
        return L.Timing(rel, ttype, sense, tabs, sdf_edges="start_edge")

    cons_ = cons

    def cons_t(ttype, both=True):
        tabs = {"rise_constraint": _t(con, cons_, cons_, 0.1)}
        if both:
            tabs["fall_constraint"] = _t(con, cons_, cons_, 0.12)
        return L.Timing("CK", ttype, None, tabs, sdf_edges="both_edges")

    def ip(rel, rise=True, fall=True):
        return L.InternalPower(rel, None, _t(pwr, slews, loads, 0.01) if rise else None,
                               _t(pwr, slews, loads, 0.012) if fall else None)

    def passive(when=None):
        return L.InternalPower(None, when, _t(psv, slews, None, 0.002), _t(psv, slews, None, 0.003))

    mx, mxc, mnc = max(max(slews), max(cons_)), max(loads), min(loads)
    q = L.Pin("Q", "output", function="IQ", max_capacitance=mxc, min_capacitance=mnc,
              timings=[arc("CK", "rising_edge", "non_unate", True, True),
                       arc("RN", "clear", "positive_unate", False, True)],
              internal_power=[ip("CK"), ip("RN", rise=False)])
    qn = L.Pin("QN", "output", function="IQN", max_capacitance=mxc, min_capacitance=mnc,
               timings=[arc("CK", "rising_edge", "non_unate", True, True),
                        arc("RN", "preset", "negative_unate", True, False)],
               internal_power=[ip("CK"), ip("RN", fall=False)])
    d = L.Pin("D", "input", 0.0015, 0.0014, 0.0016, max_transition=mx,
              timings=[cons_t("setup_rising"), cons_t("hold_rising")], internal_power=[passive("CK"), passive()],
              rise_capacitance_range=(0.0013, 0.0016), fall_capacitance_range=(0.0015, 0.0017))
    ck = L.Pin("CK", "input", 0.0028, 0.0029, 0.0027, clock=True, max_transition=mx,
               timings=[L.Timing("CK", "min_pulse_width", None, {
                   "rise_constraint": _t(mpw, cons_, None, 0.11), "fall_constraint": _t(mpw, cons_, None, 0.13)})],
               internal_power=[passive()])
    rn = L.Pin("RN", "input", 0.005, 0.0051, 0.0049, max_transition=mx,
               timings=[cons_t("recovery_rising", both=False), cons_t("removal_rising", both=False),
                        L.Timing("RN", "min_pulse_width", None, {"fall_constraint": _t(mpw, cons_, None, 0.11)})],
               internal_power=[passive()])
    cell = L.Cell("test_dfr", 52.6, 560.0, [L.LeakageState("!CK&!D&!RN&!Q&QN", 480.0),
                                            L.LeakageState("CK&D&RN&Q&!QN", 640.0)],
                  [d, ck, rn, q, qn], footprint="test_dfr",
                  ff=L.FF("IQ", "IQN", "CK", "D", "!RN"))
    return L.Library("itsel_test_typ", 1.2, 25.0, 1.0, _templates(slews, loads, cons_), [cell],
                     default_max_transition=mx)


def latch_library(slews=KIT_SLEWS, loads=KIT_LOADS, cons=KIT_CONS, max_transition=None,
                  max_capacitance=None, min_capacitance=None) -> L.Library:
    """A latch with every table kind over the given indices; pin limits at
    the table bounds unless given."""
    n1, n2, nc = len(slews), len(loads), len(cons)
    dly, pwr, psv, con, mpw = (f"delay_{n1}x{n2}", f"power_{n1}x{n2}", f"passive_{n1}",
                               f"constraint_{nc}x{nc}", f"mpw_constraint_{nc}")
    mx = max_transition if max_transition is not None else max(max(slews), max(cons))
    tabs = {k: _t(dly, slews, loads, 0.1) for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    q = L.Pin("Q", "output", function="IQ",
              max_capacitance=max_capacitance if max_capacitance is not None else max(loads),
              min_capacitance=min_capacitance if min_capacitance is not None else min(loads),
              timings=[L.Timing("G", "rising_edge", "non_unate", dict(tabs)),
                       L.Timing("D", "combinational", "positive_unate", dict(tabs))],
              internal_power=[L.InternalPower("G", None, _t(pwr, slews, loads, 0.01), _t(pwr, slews, loads, 0.01))])
    d = L.Pin("D", "input", 0.002, 0.002, 0.002, max_transition=mx, timings=[
        L.Timing("G", "setup_falling", None, {"rise_constraint": _t(con, cons, cons, 0.1),
                                              "fall_constraint": _t(con, cons, cons, 0.1)}),
        L.Timing("G", "hold_falling", None, {"rise_constraint": _t(con, cons, cons, -0.1),
                                             "fall_constraint": _t(con, cons, cons, -0.1)})],
        internal_power=[L.InternalPower(None, None, _t(psv, slews, None, 0.003), _t(psv, slews, None, 0.003))])
    g = L.Pin("G", "input", 0.002, 0.002, 0.002, clock=True, max_transition=mx, timings=[
        L.Timing("G", "min_pulse_width", None, {"rise_constraint": _t(mpw, cons, None, 0.1)})])
    cell = L.Cell("test_lat", 30.0, 350.0, [L.LeakageState("!D&G&!Q", 350.0)], [d, g, q],
                  L.Latch("IQ", "IQN", "G", "D"), footprint="test_lat")
    return L.Library("itsel_test_typ", 1.2, 25.0, 1.0, _templates(slews, loads, cons), [cell],
                     default_max_transition=mx)
