"""Deliberate test bugs: planted faults in a COPY of a flip-flop's Liberty text.

Every function below takes the text of a Liberty file and returns a changed
copy with one deliberate fault in one entry of one flip-flop cell; the
cross-check (itsel.libcheck.crosscheck against the separate benches) must
catch it.  Nothing here is used by the product: tests/test_benches_flop.py
applies the faults to copies of the kit's Liberty and of the built cell's.

A fault gets (text, cell name, pins by role, the same cell's Liberty text at
another corner or None) and knows its pins only by their roles.  FAULTS maps
each fault's name to (function, the other corner it needs: 'slow', 'fast' or
None, the text a failing cross-check row must contain, formatted with the
pins by role).  The text helpers find a group by its header and its matching
braces; a group that is not there raises (a fault that cannot be planted is a
test error, never a silent pass).
"""
from __future__ import annotations

import re

# ---------------------------------------------------------------------------
# Liberty text helpers
# ---------------------------------------------------------------------------


class PlantError(Exception):
    """The fault's group or attribute is not in the text."""


def _close(text: str, open_idx: int) -> int:
    """Index of the brace closing the one at ``open_idx``."""
    depth = 0
    for i in range(open_idx, len(text)):
        ch = text[i]
        if ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
            if depth == 0:
                return i
    raise PlantError("unbalanced braces")


def _groups(text: str, a: int, b: int, head: str) -> list[tuple[int, int]]:
    """(start of header, index after the closing brace) of every group in
    text[a:b] whose header matches the regex ``head`` (e.g. r'pin\\s*\\(\\s*"?Q"?\\s*\\)')."""
    out = []
    for m in re.finditer(head + r"\s*\{", text[a:b]):
        start = a + m.start()
        open_idx = a + m.end() - 1
        out.append((start, _close(text, open_idx) + 1))
    return out


def _one(spans: list, what: str) -> tuple[int, int]:
    if len(spans) != 1:
        raise PlantError(f"{len(spans)} groups for {what} (need one)")
    return spans[0]


def _name(n: str) -> str:
    return r'\s*\(\s*"?' + re.escape(n) + r'"?\s*\)'


def cell_span(text: str, cell: str) -> tuple[int, int]:
    return _one(_groups(text, 0, len(text), r"\bcell" + _name(cell)), f"cell {cell}")


def pin_span(text: str, cell: str, pin: str) -> tuple[int, int]:
    a, b = cell_span(text, cell)
    return _one(_groups(text, a, b, r"\bpin" + _name(pin)), f"pin {pin} of {cell}")


def _attr(block: str, name: str) -> str | None:
    m = re.search(r"\b" + name + r'\s*:\s*"?([^";\n]+)"?\s*;', block)
    return m.group(1).strip() if m else None


def timing_span(text: str, cell: str, pin: str, related: str, ttype: str) -> tuple[int, int]:
    """The timing() group of ``pin`` with that related_pin and timing_type."""
    a, b = pin_span(text, cell, pin)
    hits = [s for s in _groups(text, a, b, r"\btiming\s*\(\s*\)")
            if _attr(text[s[0]:s[1]], "related_pin") == related and _attr(text[s[0]:s[1]], "timing_type") == ttype]
    return _one(hits, f"{pin}<-{related} {ttype}")


def _edit(text: str, span: tuple[int, int], fn) -> str:
    return text[:span[0]] + fn(text[span[0]:span[1]]) + text[span[1]:]


def _scale_numbers(s: str, f: float) -> str:
    return re.sub(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?", lambda m: repr(float(m.group(0)) * f), s)


def scale_table(block: str, table: str, f: float) -> str:
    """Every value of the ``table`` group(s) (e.g. cell_rise) in ``block`` times f."""
    spans = _groups(block, 0, len(block), r"\b" + table + r"\s*\([^)]*\)")
    if not spans:
        raise PlantError(f"no {table} table")
    for a, b in reversed(spans):
        g = block[a:b]
        m = re.search(r"values\s*\((.*?)\)\s*;", g, re.S)
        if not m:
            raise PlantError(f"{table}: no values")
        g = g[:m.start(1)] + _scale_numbers(m.group(1), f) + g[m.end(1):]
        block = block[:a] + g + block[b:]
    return block


def rename_tables(block: str, pairs: dict[str, str]) -> str:
    """Table groups renamed at once (a swap when the map goes both ways)."""
    pat = r"\b(" + "|".join(map(re.escape, pairs)) + r")(\s*\([^)]*\)\s*\{)"
    new, n = re.subn(pat, lambda m: pairs[m.group(1)] + m.group(2), block)
    if n == 0:
        raise PlantError(f"no table among {sorted(pairs)}")
    return new


def set_attr(block: str, name: str, old: str, new: str) -> str:
    out, n = re.subn(r"(\b" + name + r'\s*:\s*"?)' + re.escape(old) + r'("?\s*;)', r"\g<1>" + new + r"\g<2>", block)
    if n != 1:
        raise PlantError(f"{n} '{name} : {old}' attributes (need one)")
    return out


def _swap_values(block: str, a: str, b: str) -> str:
    """The values of two simple attributes (e.g. rise_capacitance / fall_capacitance) exchanged."""
    va, vb = _attr(block, a), _attr(block, b)
    if va is None or vb is None:
        raise PlantError(f"no {a} or {b}")
    block = re.sub(r"(\b" + a + r"\s*:\s*)[^;]+;", lambda m: m.group(1) + "@B@;", block, count=1)
    block = re.sub(r"(\b" + b + r"\s*:\s*)[^;]+;", lambda m: m.group(1) + va + ";", block, count=1)
    return block.replace("@B@", vb)


def _scale_attr(block: str, name: str, f: float) -> str:
    out, n = re.subn(r"(\b" + name + r"\s*:\s*)([-+0-9.eE]+)(\s*;)",
                     lambda m: m.group(1) + repr(float(m.group(2)) * f) + m.group(3), block)
    if n != 1:
        raise PlantError(f"{n} {name} attributes (need one)")
    return out


def _range(block: str, name: str) -> tuple[float, float]:
    m = re.search(r"\b" + name + r"\s*\(\s*([-+0-9.eE]+)\s*,\s*([-+0-9.eE]+)\s*\)\s*;", block)
    if not m:
        raise PlantError(f"no {name}")
    return float(m.group(1)), float(m.group(2))


def _set_range(block: str, name: str, lo: float, hi: float) -> str:
    return re.sub(r"(\b" + name + r"\s*\()[^)]*(\)\s*;)", lambda m: f"{m.group(1)}{lo!r}, {hi!r}{m.group(2)}",
                  block, count=1)


def _take_group(text: str, span: tuple[int, int], alt: str, alt_span: tuple[int, int]) -> str:
    return text[:span[0]] + alt[alt_span[0]:alt_span[1]] + text[span[1]:]


# ---------------------------------------------------------------------------
# the faults: (text, cell, pins by role, other corner's text) -> text
# ---------------------------------------------------------------------------
def _arc(text, cell, p, ttype_rel):
    rel, ttype = ttype_rel
    return timing_span(text, cell, p["q"], p[rel], ttype)


def rising_edge_x2(text, cell, p, alt=None):
    """Deliberate test bug: the clock->q cell_rise table doubled."""
    return _edit(text, _arc(text, cell, p, ("clock", "rising_edge")), lambda b: scale_table(b, "cell_rise", 2.0))


def rising_edge_rise_fall_swapped(text, cell, p, alt=None):
    """Deliberate test bug: the clock->q rise and fall tables exchanged (delays and transitions)."""
    return _edit(text, _arc(text, cell, p, ("clock", "rising_edge")), lambda b: rename_tables(
        b, {"cell_rise": "cell_fall", "cell_fall": "cell_rise", "rise_transition": "fall_transition",
            "fall_transition": "rise_transition"}))


def rising_edge_as_falling_edge(text, cell, p, alt=None):
    """Deliberate test bug: the clock->q arc labelled falling_edge."""
    return _edit(text, _arc(text, cell, p, ("clock", "rising_edge")),
                 lambda b: set_attr(b, "timing_type", "rising_edge", "falling_edge"))


def rising_edge_fast_for_typ(text, cell, p, alt=None):
    """Deliberate test bug: the clock->q arc of the fast corner (shorter delays) in place of this corner's."""
    return _take_group(text, _arc(text, cell, p, ("clock", "rising_edge")), alt,
                       _arc(alt, cell, p, ("clock", "rising_edge")))


def clear_x2(text, cell, p, alt=None):
    """Deliberate test bug: the clear->q cell_fall table doubled."""
    return _edit(text, _arc(text, cell, p, ("clear", "clear")), lambda b: scale_table(b, "cell_fall", 2.0))


def clear_rise_fall_swapped(text, cell, p, alt=None):
    """Deliberate test bug: the clear->q tables labelled as q rising (cell_rise, rise_transition)."""
    return _edit(text, _arc(text, cell, p, ("clear", "clear")), lambda b: rename_tables(
        b, {"cell_fall": "cell_rise", "fall_transition": "rise_transition"}))


def clear_sense_swapped(text, cell, p, alt=None):
    """Deliberate test bug: the clear->q arc's timing_sense negative_unate."""
    return _edit(text, _arc(text, cell, p, ("clear", "clear")),
                 lambda b: set_attr(b, "timing_sense", "positive_unate", "negative_unate"))


def clear_fast_for_typ(text, cell, p, alt=None):
    """Deliberate test bug: the clear->q arc of the fast corner in place of this corner's."""
    return _take_group(text, _arc(text, cell, p, ("clear", "clear")), alt, _arc(alt, cell, p, ("clear", "clear")))


def _cons(text, cell, p, pin_role, ttype):
    return timing_span(text, cell, p[pin_role], p["clock"], ttype)


def _cons_fault(pin_role, ttype, fn):
    def f(text, cell, p, alt=None):
        return _edit(text, _cons(text, cell, p, pin_role, ttype), fn)
    return f


def recovery_x2(text, cell, p, alt=None):
    """Deliberate test bug: the recovery table doubled."""
    return _cons_fault("clear", "recovery_rising", lambda b: scale_table(b, "rise_constraint", 2.0))(text, cell, p)


def recovery_halved(text, cell, p, alt=None):
    """Deliberate test bug: the recovery table halved."""
    return _cons_fault("clear", "recovery_rising", lambda b: scale_table(b, "rise_constraint", 0.5))(text, cell, p)


def recovery_rise_fall_swapped(text, cell, p, alt=None):
    """Deliberate test bug: the recovery table labelled fall_constraint (the clear falling)."""
    return _cons_fault("clear", "recovery_rising",
                       lambda b: rename_tables(b, {"rise_constraint": "fall_constraint"}))(text, cell, p)


def recovery_edge_swapped(text, cell, p, alt=None):
    """Deliberate test bug: recovery_rising labelled recovery_falling."""
    return _cons_fault("clear", "recovery_rising",
                       lambda b: set_attr(b, "timing_type", "recovery_rising", "recovery_falling"))(text, cell, p)


def recovery_slow_for_typ(text, cell, p, alt=None):
    """Deliberate test bug: the recovery of the slow corner in place of this corner's."""
    return _take_group(text, _cons(text, cell, p, "clear", "recovery_rising"), alt,
                       _cons(alt, cell, p, "clear", "recovery_rising"))


def removal_x2(text, cell, p, alt=None):
    """Deliberate test bug: the removal table doubled."""
    return _cons_fault("clear", "removal_rising", lambda b: scale_table(b, "rise_constraint", 2.0))(text, cell, p)


def removal_rise_fall_swapped(text, cell, p, alt=None):
    """Deliberate test bug: the removal table labelled fall_constraint."""
    return _cons_fault("clear", "removal_rising",
                       lambda b: rename_tables(b, {"rise_constraint": "fall_constraint"}))(text, cell, p)


def removal_edge_swapped(text, cell, p, alt=None):
    """Deliberate test bug: removal_rising labelled removal_falling."""
    return _cons_fault("clear", "removal_rising",
                       lambda b: set_attr(b, "timing_type", "removal_rising", "removal_falling"))(text, cell, p)


def removal_slow_for_typ(text, cell, p, alt=None):
    """Deliberate test bug: the removal of the slow corner in place of this corner's."""
    return _take_group(text, _cons(text, cell, p, "clear", "removal_rising"), alt,
                       _cons(alt, cell, p, "clear", "removal_rising"))


def setup_x2(text, cell, p, alt=None):
    """Deliberate test bug: both setup tables doubled."""
    return _cons_fault("data", "setup_rising", lambda b: scale_table(scale_table(b, "rise_constraint", 2.0),
                                                                     "fall_constraint", 2.0))(text, cell, p)


def setup_halved(text, cell, p, alt=None):
    """Deliberate test bug: both setup tables halved (an optimistic setup)."""
    return _cons_fault("data", "setup_rising", lambda b: scale_table(scale_table(b, "rise_constraint", 0.5),
                                                                     "fall_constraint", 0.5))(text, cell, p)


def hold_x2(text, cell, p, alt=None):
    """Deliberate test bug: both hold tables doubled."""
    return _cons_fault("data", "hold_rising", lambda b: scale_table(scale_table(b, "rise_constraint", 2.0),
                                                                   "fall_constraint", 2.0))(text, cell, p)


def setup_rise_fall_swapped(text, cell, p, alt=None):
    """Deliberate test bug: the setup rise_constraint and fall_constraint tables exchanged."""
    return _cons_fault("data", "setup_rising", lambda b: rename_tables(
        b, {"rise_constraint": "fall_constraint", "fall_constraint": "rise_constraint"}))(text, cell, p)


def hold_rise_fall_swapped(text, cell, p, alt=None):
    """Deliberate test bug: the hold rise_constraint and fall_constraint tables exchanged."""
    return _cons_fault("data", "hold_rising", lambda b: rename_tables(
        b, {"rise_constraint": "fall_constraint", "fall_constraint": "rise_constraint"}))(text, cell, p)


def setup_edge_swapped(text, cell, p, alt=None):
    """Deliberate test bug: setup_rising labelled setup_falling."""
    return _cons_fault("data", "setup_rising",
                       lambda b: set_attr(b, "timing_type", "setup_rising", "setup_falling"))(text, cell, p)


def hold_edge_swapped(text, cell, p, alt=None):
    """Deliberate test bug: hold_rising labelled hold_falling."""
    return _cons_fault("data", "hold_rising",
                       lambda b: set_attr(b, "timing_type", "hold_rising", "hold_falling"))(text, cell, p)


def setup_hold_swapped(text, cell, p, alt=None):
    """Deliberate test bug: the setup and hold groups exchange their timing_type."""
    sp = _cons(text, cell, p, "data", "setup_rising")
    hp = _cons(text, cell, p, "data", "hold_rising")
    s_new = set_attr(text[sp[0]:sp[1]], "timing_type", "setup_rising", "hold_rising")
    h_new = set_attr(text[hp[0]:hp[1]], "timing_type", "hold_rising", "setup_rising")
    (a, a_new), (b, b_new) = sorted([(sp, s_new), (hp, h_new)])
    return text[:a[0]] + a_new + text[a[1]:b[0]] + b_new + text[b[1]:]


def setup_slow_for_typ(text, cell, p, alt=None):
    """Deliberate test bug: the setup of the slow corner in place of this corner's."""
    return _take_group(text, _cons(text, cell, p, "data", "setup_rising"), alt,
                       _cons(alt, cell, p, "data", "setup_rising"))


def hold_slow_for_typ(text, cell, p, alt=None):
    """Deliberate test bug: the hold of the slow corner in place of this corner's."""
    return _take_group(text, _cons(text, cell, p, "data", "hold_rising"), alt,
                       _cons(alt, cell, p, "data", "hold_rising"))


def _mpw(text, cell, pin):
    return timing_span(text, cell, pin, pin, "min_pulse_width")


def clock_mpw_high_x2(text, cell, p, alt=None):
    """Deliberate test bug: the clock's high pulse width (rise_constraint) doubled."""
    return _edit(text, _mpw(text, cell, p["clock"]), lambda b: scale_table(b, "rise_constraint", 2.0))


def clock_mpw_low_x2(text, cell, p, alt=None):
    """Deliberate test bug: the clock's low pulse width (fall_constraint) doubled."""
    return _edit(text, _mpw(text, cell, p["clock"]), lambda b: scale_table(b, "fall_constraint", 2.0))


def clear_mpw_low_x2(text, cell, p, alt=None):
    """Deliberate test bug: the clear's low pulse width doubled."""
    return _edit(text, _mpw(text, cell, p["clear"]), lambda b: scale_table(b, "fall_constraint", 2.0))


def clock_mpw_high_low_swapped(text, cell, p, alt=None):
    """Deliberate test bug: the clock's high and low pulse widths exchanged."""
    return _edit(text, _mpw(text, cell, p["clock"]), lambda b: rename_tables(
        b, {"rise_constraint": "fall_constraint", "fall_constraint": "rise_constraint"}))


def clear_mpw_as_high(text, cell, p, alt=None):
    """Deliberate test bug: the clear's low pulse width labelled as a high pulse (rise_constraint)."""
    return _edit(text, _mpw(text, cell, p["clear"]), lambda b: rename_tables(b, {"fall_constraint": "rise_constraint"}))


def clock_mpw_slow_for_typ(text, cell, p, alt=None):
    """Deliberate test bug: the clock's pulse widths of the slow corner in place of this corner's."""
    return _take_group(text, _mpw(text, cell, p["clock"]), alt, _mpw(alt, cell, p["clock"]))


def clear_mpw_slow_for_typ(text, cell, p, alt=None):
    """Deliberate test bug: the clear's pulse width of the slow corner in place of this corner's."""
    return _take_group(text, _mpw(text, cell, p["clear"]), alt, _mpw(alt, cell, p["clear"]))


def _pin_fault(role, fn):
    def f(text, cell, p, alt=None):
        return _edit(text, pin_span(text, cell, p[role]), fn)
    return f


def _caps_x2(b):
    for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
        b = _scale_attr(b, a, 2.0)
    for a in ("rise_capacitance_range", "fall_capacitance_range"):
        lo, hi = _range(b, a)
        b = _set_range(b, a, 2 * lo, 2 * hi)
    return b


def _caps_swapped(b):
    b = _swap_values(b, "rise_capacitance", "fall_capacitance")
    r, f = _range(b, "rise_capacitance_range"), _range(b, "fall_capacitance_range")
    return _set_range(_set_range(b, "rise_capacitance_range", *f), "fall_capacitance_range", *r)


def _caps_min_of_range(b):
    """rise/fall capacitance given as the low end of its range, and each range's high end as its low end."""
    r, f = _range(b, "rise_capacitance_range"), _range(b, "fall_capacitance_range")
    b = re.sub(r"(\brise_capacitance\s*:\s*)[^;]+;", lambda m: f"{m.group(1)}{r[0]!r};", b, count=1)
    b = re.sub(r"(\bfall_capacitance\s*:\s*)[^;]+;", lambda m: f"{m.group(1)}{f[0]!r};", b, count=1)
    b = re.sub(r"(\bcapacitance\s*:\s*)[^;]+;", lambda m: f"{m.group(1)}{0.5 * (r[0] + f[0])!r};", b, count=1)
    return _set_range(_set_range(b, "rise_capacitance_range", r[0], r[0]), "fall_capacitance_range", f[0], f[0])


def clock_cap_x2(text, cell, p, alt=None):
    """Deliberate test bug: the clock pin's capacitances doubled."""
    return _pin_fault("clock", _caps_x2)(text, cell, p)


def clock_cap_rise_fall_swapped(text, cell, p, alt=None):
    """Deliberate test bug: the clock pin's rise and fall capacitances (and ranges) exchanged."""
    return _pin_fault("clock", _caps_swapped)(text, cell, p)


def clock_cap_min_for_max(text, cell, p, alt=None):
    """Deliberate test bug: the clock pin's capacitances and range tops given as their ranges' low ends."""
    return _pin_fault("clock", _caps_min_of_range)(text, cell, p)


def clear_cap_x2(text, cell, p, alt=None):
    """Deliberate test bug: the clear pin's capacitances doubled."""
    return _pin_fault("clear", _caps_x2)(text, cell, p)


def clear_cap_rise_fall_swapped(text, cell, p, alt=None):
    """Deliberate test bug: the clear pin's rise and fall capacitances (and ranges) exchanged."""
    return _pin_fault("clear", _caps_swapped)(text, cell, p)


def clear_cap_min_for_max(text, cell, p, alt=None):
    """Deliberate test bug: the clear pin's capacitances and range tops given as their ranges' low ends."""
    return _pin_fault("clear", _caps_min_of_range)(text, cell, p)


# name -> (function, other corner needed, text a failing row must contain ({q}, {clock}, {clear}, {data}))
FAULTS = {
    "rising_edge_x2": (rising_edge_x2, None, "{q}<-{clock}.cell_rise"),
    "rising_edge_rise_fall_swapped": (rising_edge_rise_fall_swapped, None, "{q}<-{clock}."),
    "rising_edge_as_falling_edge": (rising_edge_as_falling_edge, None, "{q}<-{clock} timing_type"),
    "rising_edge_fast_for_typ": (rising_edge_fast_for_typ, "fast", "{q}<-{clock}."),
    "clear_x2": (clear_x2, None, "{q}<-{clear}.cell_fall"),
    "clear_rise_fall_swapped": (clear_rise_fall_swapped, None, "{q}<-{clear}.cell_fall"),
    "clear_sense_swapped": (clear_sense_swapped, None, "{q}<-{clear} timing_sense"),
    "clear_fast_for_typ": (clear_fast_for_typ, "fast", "{q}<-{clear}."),
    "recovery_x2": (recovery_x2, None, "{clear}<-{clock}.recovery_rising"),
    "recovery_halved": (recovery_halved, None, "{clear}<-{clock}.recovery_rising"),
    "recovery_rise_fall_swapped": (recovery_rise_fall_swapped, None, "{clear}<-{clock}.recovery_rising"),
    "recovery_edge_swapped": (recovery_edge_swapped, None, "{clear}<-{clock} recovery timing_type"),
    "recovery_slow_for_typ": (recovery_slow_for_typ, "slow", "{clear}<-{clock}.recovery_rising"),
    "removal_x2": (removal_x2, None, "{clear}<-{clock}.removal_rising"),
    "removal_rise_fall_swapped": (removal_rise_fall_swapped, None, "{clear}<-{clock}.removal_rising"),
    "removal_edge_swapped": (removal_edge_swapped, None, "{clear}<-{clock} removal timing_type"),
    "removal_slow_for_typ": (removal_slow_for_typ, "slow", "{clear}<-{clock}.removal_rising"),
    "setup_x2": (setup_x2, None, "{data}<-{clock}.setup_rising"),
    "setup_halved": (setup_halved, None, "{data}<-{clock}.setup_rising"),
    "hold_x2": (hold_x2, None, "{data}<-{clock}.hold_rising"),
    "setup_rise_fall_swapped": (setup_rise_fall_swapped, None, "{data}<-{clock}.setup_rising"),
    "hold_rise_fall_swapped": (hold_rise_fall_swapped, None, "{data}<-{clock}.hold_rising"),
    "setup_edge_swapped": (setup_edge_swapped, None, "{data}<-{clock} setup timing_type"),
    "hold_edge_swapped": (hold_edge_swapped, None, "{data}<-{clock} hold timing_type"),
    "setup_hold_swapped": (setup_hold_swapped, None, "{data}<-{clock}.setup_rising"),
    "setup_slow_for_typ": (setup_slow_for_typ, "slow", "{data}<-{clock}.setup_rising"),
    "hold_slow_for_typ": (hold_slow_for_typ, "slow", "{data}<-{clock}.hold_rising"),
    "clock_mpw_high_x2": (clock_mpw_high_x2, None, "{clock}<-{clock}.min_pulse_width.rise_constraint"),
    "clock_mpw_low_x2": (clock_mpw_low_x2, None, "{clock}<-{clock}.min_pulse_width.fall_constraint"),
    "clear_mpw_low_x2": (clear_mpw_low_x2, None, "{clear}<-{clear}.min_pulse_width.fall_constraint"),
    "clock_mpw_high_low_swapped": (clock_mpw_high_low_swapped, None, "{clock}<-{clock}.min_pulse_width"),
    "clear_mpw_as_high": (clear_mpw_as_high, None, "min_pulse_width arcs"),
    "clock_mpw_slow_for_typ": (clock_mpw_slow_for_typ, "slow", "{clock}<-{clock}.min_pulse_width"),
    "clear_mpw_slow_for_typ": (clear_mpw_slow_for_typ, "slow", "{clear}<-{clear}.min_pulse_width"),
    "clock_cap_x2": (clock_cap_x2, None, "{clock} "),
    "clock_cap_rise_fall_swapped": (clock_cap_rise_fall_swapped, None, "{clock} "),
    "clock_cap_min_for_max": (clock_cap_min_for_max, None, "{clock} "),
    "clear_cap_x2": (clear_cap_x2, None, "{clear} "),
    "clear_cap_rise_fall_swapped": (clear_cap_rise_fall_swapped, None, "{clear} "),
    "clear_cap_min_for_max": (clear_cap_min_for_max, None, "{clear} "),
}
