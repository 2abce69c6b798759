"""Plumbing of the separate benches: one context per (netlist, cell, corner).

Role-based: the bench templates use their own net names (d, g, q, vdd, 0; a
flop's c, r, qn) and the wrapper made by itsel.sim.netlist.prepare_netlist
takes the cell's pins in the CellSpec's order; which pin gets which bench net
is read from the pins' roles (data -> d, enable -> g, clock -> c, clear -> r,
q -> q, qn -> qn, power -> vdd, ground -> 0).  No pin or cell name is written
here.

The one driver of every input is a fixed chain of two kit-model inverters
(x1 sizes, then a weaker 0.84u/0.42u stage) whose output node carries a fixed
capacitor: CHAIN_ANCHOR_PF gives an edge near the kit's anchor slew
(0.0966 ns), CHAIN_LARGE_PF one in the upper part of the kit's slew index
(1.263-2.5074 ns), none at all the fastest edge (for the pulse width, whose
kit table has no point between 0.0186 and 0.516 ns).  The chain is never tuned to a slew: the Liberty is looked
up at the slews the bench measures at the pins.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

HERE = Path(__file__).resolve().parent

# bench net of each pin role of a latch, and of a flip-flop (its clear, active
# low, is required: the flop benches measure the clear's arcs and checks; a
# second output, the complement, is optional and carries QN_LOAD_PF)
LATCH_NETS = {"data": "d", "enable": "g", "q": "q", "power": "vdd", "ground": "0"}
FLOP_NETS = {"data": "d", "clock": "c", "clear": "r", "q": "q", "qn": "qn", "power": "vdd", "ground": "0"}
NETS = {"latch": LATCH_NETS, "flop": FLOP_NETS}
OPTIONAL_ROLES = ("qn",)

CHAIN_ANCHOR_PF = 0.012  # fixed capacitor at the chain's output: edge near 0.1 ns
CHAIN_FAST_PF = 0.0  # none: the chain's fastest edge, near the kit's smallest slew (0.0186 ns)
CHAIN_LARGE_PF = 0.25  # edge of about 1.4 (typ) to 2.4 ns (slow), 0.9 ns (fast corner)
LOAD_ANCHOR_PF = 0.0234  # the kit's anchor load
LOAD_LARGE_PF = 0.3  # the kit's largest load (its max_capacitance)
CONS_LOAD_PF = 0.0048  # load on the output while checking setup/hold (the constraint definition)
PERIOD_ANCHOR_NS = 3.0  # one event slot of the anchor decks (long enough at every kit corner)
PERIOD_LARGE_NS = 9.0  # one trial slot of the large-end setup/hold and pulse-width decks
PERIOD_LARGE_ARC_NS = 12.0  # one event slot of the large-end arc deck (energy window)
QN_LOAD_PF = 0.001  # on a flop's complementary output: the kit's smallest load index
BISECT_STEPS = 10
SRC_RAMP_NS = 0.04  # 0-100 % ramp of the ideal source in front of each chain


@dataclass
class BenchFigures:
    corner: str
    values: dict[str, float] = field(default_factory=dict)  # figure -> value (ns, pF, pJ, pW)
    slews: dict[str, tuple] = field(default_factory=dict)  # figure -> (x1[, x2]) to look the Liberty up at
    facts: dict[str, str] = field(default_factory=dict)  # structural findings (sense, edges)
    states: dict[str, dict[str, int]] = field(default_factory=dict)  # figure -> {pin: 0/1} (leakage, power)
    pins: dict[str, str] = field(default_factory=dict)  # role -> pin name of the cell measured
    vdd: float = math.nan
    extra: dict = field(default_factory=dict)  # for the record (per-edge capacitances, VDD-only leakage)

    def to_dict(self) -> dict:
        """The figures as JSON data (:func:`to_json`), every field: read back
        by :meth:`from_dict` with the same types, values and key order."""
        return {"bench_figures": FIGURES_FORMAT,
                "fields": {f: to_json(getattr(self, f)) for f in FIELDS}}

    @classmethod
    def from_dict(cls, data: dict) -> "BenchFigures":
        """The figures :meth:`to_dict` gave (also after a JSON text round trip)."""
        if data.get("bench_figures") != FIGURES_FORMAT or set(data.get("fields", ())) != set(FIELDS):
            raise ValueError(f"not bench figures of format {FIGURES_FORMAT}: {sorted(data)}")
        return cls(**{f: from_json(data["fields"][f]) for f in FIELDS})


FIELDS = ("corner", "values", "slews", "facts", "states", "pins", "vdd", "extra")
FIGURES_FORMAT = 1


def to_json(v):
    """``v`` as JSON data that keep what the JSON text would lose: a dict
    becomes {"~keys": [...], "~values": [...]} (its key order and non-string
    keys kept, also when the text is written with sorted keys), a tuple
    {"~tuple": [...]}, a NaN or infinite float {"~float": "nan" | "inf" |
    "-inf"}; str, int, bool, finite float and None stay as they are.  Any
    other type is refused (TypeError)."""
    if v is None or isinstance(v, (str, bool, int)):
        return v
    if isinstance(v, float):
        return float(v) if math.isfinite(v) else {"~float": repr(float(v))}
    if isinstance(v, tuple):
        return {"~tuple": [to_json(x) for x in v]}
    if isinstance(v, list):
        return [to_json(x) for x in v]
    if isinstance(v, dict):
        return {"~keys": [to_json(k) for k in v], "~values": [to_json(x) for x in v.values()]}
    raise TypeError(f"bench figures hold a {type(v).__name__} ({v!r}), which to_json does not keep")


def from_json(v):
    """The value :func:`to_json` was given."""
    if isinstance(v, list):
        return [from_json(x) for x in v]
    if not isinstance(v, dict):
        return v
    if set(v) == {"~keys", "~values"}:
        return dict(zip((from_json(k) for k in v["~keys"]), (from_json(x) for x in v["~values"]), strict=True))
    if set(v) == {"~tuple"}:
        return tuple(from_json(x) for x in v["~tuple"])
    if set(v) == {"~float"} and v["~float"] in ("nan", "inf", "-inf"):
        return float(v["~float"])
    raise ValueError(f"not data of to_json: an object with keys {sorted(v)}")


def template(name: str) -> Template:
    return Template((HERE / name).read_text())


class Ctx:
    """What every deck of one cross-check needs."""

    def __init__(self, kit, netlist: Path, cell, corner: str, run_dir: Path):
        from itsel import corners
        from itsel.errors import ItselError
        from itsel.sim.netlist import prepare_netlist, wrapper_name
        from itsel.sim.ngspice import Ledger, kit_lib_lines

        if cell.kind not in NETS:
            raise ItselError(f"the separate benches measure {' and '.join(NETS)} cells; {cell.name} is a "
                             f"{cell.kind}")
        self.kind = cell.kind
        nets = NETS[cell.kind]
        self.kit = kit
        self.cell = cell
        self.netlist = Path(netlist)
        self.corner = corners.get(corner).name
        self.vdd = corners.get(corner).vdd
        self.models = kit_lib_lines(kit, self.corner)
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.role_pin = {r: cell.pin_by_role(r) for r in nets
                         if r not in OPTIONAL_ROLES or cell.has_role(r)}
        self.net_of_pin = {}
        for p in cell.pins:
            if p.role not in nets:
                raise ItselError(f"{cell.name}: pin {p.name} has role {p.role!r}, which a {cell.kind} bench "
                                 f"cannot drive (roles {', '.join(nets)})")
            self.net_of_pin[p.name] = nets[p.role]
        self.inc = self.run_dir / "bench_netlist.spice"
        self.inc.write_text(prepare_netlist(netlist, cell))
        self.wrapper = wrapper_name(cell)
        self.dut_nets = " ".join(self.net_of_pin[p] for p in cell.pin_names)
        self.ledger = Ledger()  # runs, time points and CPU of every deck of this context

    def has(self, role: str) -> bool:
        return role in self.role_pin

    @property
    def data(self) -> str:
        return self.role_pin["data"]

    @property
    def enable(self) -> str:
        return self.role_pin["enable"]

    @property
    def q(self) -> str:
        return self.role_pin["q"]

    @property
    def clock(self) -> str:
        return self.role_pin["clock"]

    @property
    def clear(self) -> str:
        return self.role_pin["clear"]

    def common(self) -> dict:
        v = self.vdd
        return {"MODELS": self.models, "NETLIST": str(self.inc.resolve()), "VDD": f"{v:g}",
                "VH": f"{0.5 * v:g}", "VL": f"{0.2 * v:g}", "VU": f"{0.8 * v:g}",
                "DUT_NETS": self.dut_nets, "WRAPPER": self.wrapper}

    def run(self, text: str, name: str) -> dict[str, float]:
        from itsel.errors import ItselError
        from itsel.sim.ngspice import run_deck

        r = run_deck(self.kit, text, self.run_dir / name, "bench", ledger=self.ledger, stage=name.split("_")[0])
        if "aborted" in r.stdout.lower():
            raise ItselError(f"bench {name}: ngspice aborted")
        return r.measures


def pwl(points) -> str:
    """PWL text from (time ns, volts) points."""
    return "PWL(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


def steps(v0: float, events, vdd: float, ramp: float = SRC_RAMP_NS) -> str:
    """PWL of an ideal source starting at level v0 (0/1) that switches to each
    (time ns, level) of ``events`` with a ``ramp`` ns ramp."""
    pts = [(0.0, v0 * vdd)]
    cur = v0
    for t, lv in events:
        if lv == cur:
            continue
        pts += [(t, cur * vdd), (t + ramp, lv * vdd)]
        cur = lv
    return pwl(pts)
