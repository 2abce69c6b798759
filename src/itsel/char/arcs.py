"""The arc bench: one deck per (slew, load) plays the kind's arc sequence
(:func:`itsel.char.stimuli.arc_events`) through calibrated drivers, with the
load on every output.  Each event has its own window, [t - before, t + after]
around its time t (the 50 % point of the driver's input ramp); from it come
the delays (50 % of the input pin to 50 % of each output that switches),
output transitions (20-80 %), the supply energy, the driver delay (pin 50 %
minus t: the delay-equivalent pin capacitance is found from it) and the charge
through the pin probe.  The model's expected output after every event is
checked: a cell that does not latch or capture fails here.

The energy's quiescent share is the mean supply current over 88-98 % of the
window: the window must end after the driver's tail and the output's RC tail
(10 time constants of the load) have died out.  A settle check compares that
mean with the one over 78-88 %: a drift (as energy over the window) over
SETTLE_PJ and over SETTLE_REL of the event's energy, or an output or an
exposed storage node not within SETTLE_V x VDD of a rail at the window's end,
reruns the point with a window SETTLE_GROW x longer (at most SETTLE_RERUNS
times), then fails.  The time steps follow the events (itsel.char.bench.run):
fine where a node moves, coarse in the quiet tail of each window.
(Measured on the dice latch, typ, 1.263 ns,
0.3 pF: with the old 8 ns/pF and 1.5 slews the Q rise energy was 5 % (25 % of
the internal share) low; the passive ones at 2.5 ns 15-25 % low.)"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from ..errors import ItselError
from .bench import Bench, control, run, tmax_for
from .drivers import Driver, driver_lines
from .measure import edge, integral, mean
from .stimuli import Event, arc_events, arc_prefix

T0 = 0.3e-9  # s before the first window
SLEW_SETTLE = 2.0  # window after the event: driver delay + this many slews ...
LOAD_SETTLE = 16e3  # ... + 0.6 ns x tscale + this many s/F of output load
SETTLE_PJ = 2e-4  # pJ: largest drift of the quiescent current (78-88 % vs 88-98 %) x window x VDD ...
SETTLE_REL = 0.01  # ... or this fraction of the event's energy, whichever is larger (the drift is about
#                    6x the error it leaves at a 0.5 ns tail: 1.263 ns, 0.3 pF, drift 0.0012 pJ, energy
#                    0.567 pJ within 0.04 % of a 3x longer window's)
SETTLE_V = 0.02  # ... and every output and exposed storage node within this fraction of VDD of a rail
SETTLE_GROW = 1.6  # window factor of a rerun when an event has not settled
SETTLE_RERUNS = 2


@dataclass
class EventResult:
    k: int
    role: str
    rising: bool
    t_event: float  # s: 50 % of the driver's input ramp
    t50: float  # s: 50 % at the pin
    in_slew: float  # ns at the pin
    outs: dict[str, tuple[bool, float, float]] = field(default_factory=dict)  # role -> (rises, delay ns, slew ns)
    energy: float = 0.0  # pJ from the cell supply, quiescent share removed, loads not removed
    when: str = ""  # the condition of a passive event ('' when outputs switch)
    pin_charge: float = 0.0  # C through the pin probe over the window
    drift: float = 0.0  # pJ: settle_drift of the window (the energy's quiescent share is good to about this)
    unsettled: tuple[str, ...] = ()  # outputs / storage nodes not within SETTLE_V x VDD of a rail at the window's end
    reruns: int = 0  # the window of the run that settled: SETTLE_GROW ** reruns

    @property
    def drv_delay(self) -> float:
        return self.t50 - self.t_event


def arc_window(b: Bench, drivers: dict[str, Driver], load: float) -> tuple[float, float]:
    """(before, after) an event's time, s: from the start of the driver's
    input ramp to the pin's settling (driver delay + SLEW_SETTLE slews) plus
    the cell's own settling (0.6 ns x tscale + LOAD_SETTLE s/F of load)."""
    slew = max(d.slew for d in drivers.values())
    before = 0.5 * slew * 1e-9 / 0.6 + 0.15e-9 * b.tscale
    after = (max(max(d.d_rise, d.d_fall) for d in drivers.values()) + SLEW_SETTLE * slew * 1e-9
             + b.tscale * 0.6e-9 + LOAD_SETTLE * load * 1e-12)
    return before, after


def settle_drift(t, i, t_a: float, t_b: float, vdd: float) -> float:
    """pJ: |mean current over 78-88 % minus over 88-98 % of [t_a, t_b]| x
    (t_b - t_a) x vdd -- what a quiescent share read while the current still
    drifts can be off by (at most about this much)."""
    L = t_b - t_a
    i1 = mean(t, i, t_b - 0.22 * L, t_b - 0.12 * L)
    i2 = mean(t, i, t_b - 0.12 * L, t_b - 0.02 * L)
    return abs(i1 - i2) * L * vdd * 1e12


def settled(r: EventResult) -> bool:
    return r.drift <= max(SETTLE_PJ, SETTLE_REL * abs(r.energy)) and not r.unsettled


def arc_deck(b: Bench, drivers: dict[str, Driver], load: float, events: list[Event], grow: float = 1.0
             ) -> tuple[str, list[float], tuple[float, float]]:
    slew = max(d.slew for d in drivers.values())
    before, after = arc_window(b, drivers, load)
    after *= grow
    P = before + after
    times = [T0 + before + k * P for k in range(len(events))]
    start = b.roles.start().inputs
    deck = b.header(f"arc bench, slew {slew} ns, load {load} pF")
    for r in b.roles.inputs:
        ev = [(t, e.value) for t, e in zip(times, events) if e.role == r]
        deck += driver_lines(r, b.net(r), drivers[r], ev, start[r], b.vdd)
    deck += b.dut("dut") + b.loads("", load)
    vecs = [f"v({b.net(r)})" for r in b.roles.inputs + b.roles.outputs] + ["i(vvdd)"]
    vecs += [f"v({b.node_net(n)})" for n, _ in b.storage]
    vecs += [f"i(v{r}_probe)" for r in b.roles.inputs]
    t_end = times[-1] + after
    return deck + control(t_end, vecs, tmax_for(slew, load_pf=load)), times, (before, after)


def analyse_arcs(b: Bench, w, events: list[Event], times: list[float], win: tuple[float, float],
                 where: str = "") -> list[EventResult]:
    before, after = win
    vdd = b.vdd
    ivdd = -w["i(vvdd)"]
    res = []
    for k, (e, t) in enumerate(zip(events, times)):
        t_a, t_b = t - before, t + after
        try:
            t50, sl = edge(w.t, w[f"v({b.net(e.role)})"], vdd, e.rising, t_a, t_b)
        except ItselError as x:
            raise ItselError(f"arc bench{where}: event {k} ({b.roles.pin(e.role)} -> {e.value}): {x}") from x
        r = EventResult(k, e.role, e.rising, t, t50, sl * 1e9)
        sw = e.switching(b.roles)
        for o in b.roles.outputs:
            vo = w[f"v({b.net(o)})"]
            want = b.roles.out_value(o, e.after.q) if e.after.q is not None else None
            end = w.at(f"v({b.net(o)})", t_b - 0.02 * (t_b - t_a)) > 0.5 * vdd
            if want is not None and int(end) != want:
                raise ItselError(f"arc bench{where}: after event {k} ({b.roles.pin(e.role)} -> {e.value}) "
                                 f"{b.roles.pin(o)} is {int(end)}, the {b.roles.kind} model says {want}")
            if o in sw:
                try:
                    o50, osl = edge(w.t, vo, vdd, sw[o], t_a, t_b)
                except ItselError as x:
                    raise ItselError(f"arc bench{where}: event {k} ({b.roles.pin(e.role)} -> {e.value}), "
                                     f"output {b.roles.pin(o)}: {x}") from x
                r.outs[o] = (sw[o], (o50 - t50) * 1e9, osl * 1e9)
        r.drift = settle_drift(w.t, ivdd, t_a, t_b, vdd)
        ends = {b.roles.pin(o): w.at(f"v({b.net(o)})", t_b) for o in b.roles.outputs}
        ends |= {n: w.at(f"v({b.node_net(n)})", t_b) for n, _ in b.storage}
        r.unsettled = tuple(n for n, v in ends.items() if min(v, vdd - v) > SETTLE_V * vdd)
        i_q = mean(w.t, ivdd, t_b - 0.12 * (t_b - t_a), t_b - 0.02 * (t_b - t_a))
        r.energy = vdd * (integral(w.t, ivdd, t_a, t_b) - i_q * (t_b - t_a)) * 1e12
        r.pin_charge = integral(w.t, w[f"i(v{e.role}_probe)"], t_a, t_b)
        if not sw and e.before.q is not None:
            r.when = e.passive_when(b.roles)
        res.append(r)
    return res


def run_arc_point(b: Bench, drivers: dict[str, Driver], load: float, run_dir: Path,
                  full: bool = True, reruns: int = 0) -> list[EventResult]:
    """The arc sequence at one (slew, load): ``drivers`` maps each input role
    to its driver (all at the same slew); ``full=False``: only its prefix
    that makes every arc switch once (:func:`arc_prefix`).  ``reruns``: where
    the runs start among the SETTLE_RERUNS + 1 windows (a seed,
    :mod:`itsel.char.seeds`: the window an earlier run settled at; the longer
    windows after it as without one, the longest the same)."""
    events = arc_events(b.roles)
    if not full:
        events = arc_prefix(b.roles, events)
    run_dir = Path(run_dir)
    if not (isinstance(reruns, int) and 0 <= reruns <= SETTLE_RERUNS):
        raise ItselError(f"arc bench ({run_dir}): start at window {reruns!r} (0 to {SETTLE_RERUNS})")
    slew = max(dv.slew for dv in drivers.values())
    for n in range(reruns, SETTLE_RERUNS + 1):
        grow = SETTLE_GROW ** n
        d = run_dir if n == 0 else run_dir / f"grow{n}"
        deck, times, win = arc_deck(b, drivers, load, events, grow)
        res = analyse_arcs(b, run(b, deck, d, slew_ns=slew), events, times, win, f" ({d})")
        bad = [r for r in res if not settled(r)]
        if not bad:
            for r in res:
                r.reruns = n
            return res
    r = max(bad, key=lambda x: x.drift)
    if r.unsettled:
        raise ItselError(f"arc bench ({run_dir}): event {r.k} ({b.roles.pin(r.role)}): {', '.join(r.unsettled)} not "
                         f"within {SETTLE_V:.0%} of VDD of a rail at the end of its window after {SETTLE_RERUNS} "
                         f"longer reruns")
    raise ItselError(f"arc bench ({run_dir}): event {r.k} ({b.roles.pin(r.role)}) has not settled: the supply "
                     f"current drifts by {r.drift:.2g} pJ over its window (limit {SETTLE_PJ:g} pJ or {SETTLE_REL:.0%}) after "
                     f"{SETTLE_RERUNS} longer reruns")
