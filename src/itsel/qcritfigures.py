"""Qcrit figures read from itsel.sim.upset.upset_figures(...).as_dict().

Four different measurements, never merged: one storage node struck in hold
(weakest node and stored value), two same-value nodes struck together, two
opposite-value nodes struck together (the class read from the nodes'
polarity in the cell's data), and one node struck while the latch closes
(the window).  A figure is a float, a [lo, hi] bracket the bisection left, or
null (no flip up to the top charge): :class:`Qcrit` keeps which, and its text
says a bound as a bound.  A flip-flop's figures sit under each storage
latch's name; the weakest over its latches is taken (named latch:node); a
record without one of the cell's latches is an error, and the window figure
of a flip-flop says which latches and edges it covers (its slave's window is
not swept: itsel.sim.upset.window_latches).
"""
from __future__ import annotations

from dataclasses import dataclass, replace

from .cells import CellSpec
from .errors import ItselError

MISSING = "—"


@dataclass(frozen=True)
class Qcrit:
    """One Qcrit figure as measured: a value, or what was seen instead.
    state: value (``fc``; with ``lo`` when the bisection left a bracket
    (lo, fc]) | none (no flip up to ``top``) | flips (flips at ``top``, not
    bisected) | absent (nothing of this kind was struck) | missing (not run)."""
    state: str
    fc: float | None = None
    top: float | None = None
    at: str = ""
    single: bool = False  # ``top`` is the only charge tried, not a bisection's top
    lo: float | None = None

    def text(self) -> str:
        if self.state == "value":
            v = f"{self.fc:.2f}" if self.lo is None else f"between {self.lo:.2f} and {self.fc:.2f}"
            return v + (f" ({self.at})" if self.at else "")
        if self.state == "none":
            return (f"no flip at {self.top:g} fC" if self.single else f"no flip up to {self.top:g} fC") \
                + (f", {self.at}" if self.at else "")
        if self.state == "flips":
            return f"flips at {self.top:g} fC (not bisected)"
        if self.state == "absent":
            return "none struck"
        return MISSING

    def at_least(self, fc: float) -> bool:
        """True only when the measurement shows Qcrit >= fc."""
        if self.state == "value":
            return (self.fc if self.lo is None else self.lo) >= fc
        if self.state == "none":
            return self.top >= fc
        return False

    def at_most(self, fc: float) -> bool:
        if self.state == "value":
            return self.fc <= fc
        if self.state == "flips":
            return self.top <= fc
        return False


def figure_qcrit(v, at: str = "") -> Qcrit | None:
    """A figure of upset_figures: float, [lo, hi] (bracket) or None (no flip)."""
    if v is None:
        return None
    if isinstance(v, (list, tuple)):
        return Qcrit("value", float(v[1]), at=at, lo=float(v[0]))
    return Qcrit("value", float(v), at=at)


def _latches(d: dict | None, spec: CellSpec) -> list[tuple[str, dict]]:
    """(latch name, figures) of an upset dict: a latch's figures sit at the top,
    a flop's under each storage latch's name."""
    if not d:
        return []
    if "hold" in d or "window" in d or "pair" in d:
        return [("", d)]
    missing = [s.name for s in spec.storage if not isinstance(d.get(s.name), dict)]
    if missing:  # a figure over the latches is never taken over some of them without a word
        raise ItselError(f"{spec.name}: the upset record has no figures of storage latch(es) "
                         f"{', '.join(missing)}")
    return [(s.name, d[s.name]) for s in spec.storage]


def _pfx(name: str, many: bool) -> str:
    return f"{name}:" if many and name else ""


def _min_of(entries: list[tuple[str, object]], top: float | None) -> Qcrit:
    """The weakest entry (smallest upper end) or, if none flips, the bound."""
    qs = [q for q in (figure_qcrit(v, k) for k, v in entries) if q is not None]
    if qs:
        return min(qs, key=lambda q: (q.fc, q.at))
    return Qcrit("none", top=top) if top is not None else Qcrit("missing")


def hold_qcrit(d: dict | None, spec: CellSpec) -> Qcrit:
    ls = _latches(d, spec)
    entries, tops = [], []
    for name, f in ls:
        h = f.get("hold") or {}
        q = h.get("qcrit_fc") or {}
        entries += [(_pfx(name, len(ls) > 1) + k, v) for k, v in q.items()]
        if not q and h.get("min_fc") is not None:
            entries.append((_pfx(name, len(ls) > 1) + "weakest", h["min_fc"]))
        if h.get("top_fc") is not None:
            tops.append(h["top_fc"])
    if not entries:
        return Qcrit("missing")
    return _min_of(entries, min(tops) if tops else None)


def pair_qcrit(d: dict | None, spec: CellSpec, same: bool) -> Qcrit:
    """Two storage nodes struck together, both holding the same value (same)
    or opposite values; the class is read from the nodes' polarity."""
    pol = spec.storage_polarity()
    ls = _latches(d, spec)
    if not ls:
        return Qcrit("missing")
    entries, tops, seen = [], [], False
    for name, f in ls:
        p = f.get("pair")
        if not p:
            continue
        seen = True
        if p.get("top_fc") is not None:
            tops.append(p["top_fc"])
        for k, v in (p.get("qcrit_fc") or {}).items():
            a, _, b = k.split("/", 1)[0].partition("+")
            if a in pol and b in pol and (pol[a] == pol[b]) == same:
                entries.append((_pfx(name, len(ls) > 1) + k, v))
    if not seen:
        return Qcrit("missing")
    if not entries:
        return Qcrit("absent")
    return _min_of(entries, min(tops) if tops else None)


def window_qcrit(d: dict | None, spec: CellSpec) -> Qcrit:
    """One node struck while the latch closes, swept over the window; the
    lowest Qcrit over its strike points (bisected up to top_fc)."""
    ls = _latches(d, spec)
    best, flips, none = None, None, None
    swept = [(name, (f.get("window") or {}).get("edge", "")) for name, f in ls if f.get("window")]
    unswept = [name or "the latch" for name, f in ls if not f.get("window")]
    for name, f in ls:
        w = f.get("window")
        if not w:
            continue
        span = f"{w.get('from_ps', 0):g} to {w.get('to_ps', 0):g} ps from the closing edge"
        at = w.get("qcrit_min_at") or {}
        where = _pfx(name, len(ls) > 1) + (f"{at.get('node')}/{at.get('stored')} at {at.get('t_ps'):g} ps"
                                            if at.get("t_ps") is not None else "")
        q = figure_qcrit(w.get("qcrit_min_fc"), where)
        if q is not None:
            best = q if best is None or q.fc < best.fc else best
        elif w.get("top_fc") is not None:
            q = Qcrit("none", top=float(w["top_fc"]), at=span)
            none = q if none is None or q.top < none.top else none
        elif w.get("flips"):
            flips = Qcrit("flips", top=w.get("charge_fc"), at=span)
        elif w.get("charge_fc") is not None:
            q = Qcrit("none", top=float(w["charge_fc"]), at=span, single=True)
            none = q if none is None or q.top < none.top else none
    q = best or flips or none or Qcrit("missing")
    if q.state != "missing" and len(ls) > 1:  # say which latches and edges the figure covers
        cover = "closing edges swept: " + ", ".join(f"{n} ({e})" if e else n for n, e in swept) + \
            (f"; not swept: {', '.join(unswept)}" if unswept else "")
        q = replace(q, at=f"{q.at}; {cover}" if q.at else cover)
    return q


def gate_text(d: dict | None, spec: CellSpec) -> str:
    ls = _latches(d, spec)
    oks = [f.get("gate_ok") for _, f in ls if f.get("gate_ok") is not None]
    if d and d.get("gate_ok") is not None and not oks:
        oks = [d["gate_ok"]]
    charge = next((f.get("gate_charge_fc") for _, f in ls if f.get("gate_charge_fc") is not None),
                  (d or {}).get("gate_charge_fc"))
    if not oks:
        return MISSING
    return (f"no flip at {charge:g} fC" if all(oks) else f"FLIPS at {charge:g} fC")


def pulse_text(d: dict | None, spec: CellSpec) -> str:
    ls = _latches(d, spec)
    f = ls[0][1] if ls else (d or {})
    r, fl = f.get("tau_r_ps", (d or {}).get("tau_r_ps")), f.get("tau_f_ps", (d or {}).get("tau_f_ps"))
    return MISSING if r is None or fl is None else f"{r:g} / {fl:g}"


UPSET_FIGURES = {
    "hold_qcrit_fc": lambda d, s: hold_qcrit(d, s),
    "pair_same_qcrit_fc": lambda d, s: pair_qcrit(d, s, True),
    "pair_opposite_qcrit_fc": lambda d, s: pair_qcrit(d, s, False),
    "window_qcrit_fc": lambda d, s: window_qcrit(d, s),
}
UPSET_LABELS = {
    "hold_qcrit_fc": "Qcrit, one storage node struck in hold, weakest node/value",
    "pair_same_qcrit_fc": "Qcrit, two same-value storage nodes struck together in hold",
    "pair_opposite_qcrit_fc": "Qcrit, two opposite-value storage nodes struck together in hold",
    "window_qcrit_fc": "Qcrit, one storage node struck while the latch closes, weakest time (over the latches "
                       "whose closing edge is swept: a flip-flop's master at its capturing edge)",
}
