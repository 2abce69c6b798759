"""The block's spec file (block/spec.json): the ONE source of its constraints.

:func:`load_spec` reads and checks it.  The cells the block is made of are
named in the spec (``cells``: latch, flop, tapcap) and read as data
(:func:`itsel.cells.get_cell`); their pins are taken by role
(:func:`chain_pins` for the latch, :func:`flop_pins` for the flip-flop).
The clocks are the chain's two phases (``phases``) and the read-out
pipeline's clock (``flop_clock``: a clock of its own or one of the phases).
The spec's ``corners`` are the corners of :mod:`itsel.corners` (each OpenSTA
corner is the table's short name, paired with one RC setting).
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from .. import corners as corner_table
from ..cells import REPO, CellSpec, get_cell
from ..errors import ItselError

BLOCK_DIR = REPO / "block"
DEFAULT_SPEC = BLOCK_DIR / "spec.json"
EPS = 1e-9


@dataclass(frozen=True)
class RcSetting:
    name: str
    rules: str  # OpenRCX rules file, relative to the platform directory (or absolute)
    model_index: int
    res_factor: float
    cc_factor: float
    gndc_factor: float


@dataclass(frozen=True)
class Corner:
    name: str  # OpenSTA corner name: the corner table's short name (typ, slow, fast)
    liberty: str  # corner of itsel.corners (its Liberty: <cell>_<liberty>.lib)
    rc: RcSetting


@dataclass(frozen=True)
class Clock:
    name: str
    period: float
    rise: float
    fall: float


EDGES = ("rise", "fall")
# OpenSTA's path group of recovery/removal checks: no clock may take its name
ASYNC_GROUP = "asynchronous"


@dataclass(frozen=True)
class IoDelay:
    port: str
    clock: str
    max: float
    min: float
    edge: str = "rise"  # the clock edge the delay is counted from (SDC -clock_fall for "fall")


@dataclass(frozen=True)
class ChainPins:
    """Pin names of the latch (and the supplies) taken from the cells' roles."""
    data: str
    enable: str
    q: str
    power: str
    ground: str
    signal: frozenset  # signal pins of the latch
    every: frozenset  # every pin of the latch


@dataclass(frozen=True)
class FlopPins:
    """Pin names of the read-out flip-flop taken from its roles."""
    data: str
    clock: str
    clear: str
    q: str
    power: str
    ground: str
    signal: frozenset  # signal pins of the flop
    every: frozenset  # every pin of the flop


@dataclass(frozen=True)
class BlockSpec:
    path: Path
    raw: dict
    design: str
    netlist: Path
    n_latches: int
    n_flops: int  # the read-out pipeline: flip-flops after the chain's last latch
    latch: str
    flop: str
    tapcap: str
    data_in: str
    data_out: str
    clear_in: str  # input port driving every flop's clear (active low)
    clocks: tuple[Clock, ...]
    phases: tuple[str, ...]  # the chain's two non-overlapping phases (latch i: phases[i % 2])
    flop_clock: str  # the read-out clock (its own, or one of the phases)
    site: str
    site_w: float
    site_h: float
    die_area: tuple[float, float, float, float]
    core_area: tuple[float, float, float, float]
    track_layers: tuple[str, ...]
    h_pitch: float
    h_offset: float
    v_pitch: float
    v_offset: float
    top_tracks: dict
    tap_distance: float
    pin_hor_layer: str
    pin_ver_layer: str
    place_mode: str  # "rows": abutted rows [tap][latches][tap (mirrored)]; "global": tapcell + global placement
    fill_cells: tuple[str, ...]  # global mode: filler_placement masters (every gap filled)
    latches_per_row: int
    place_density: float
    forbid_one_site_gaps: bool
    min_layer: str
    max_layer: str
    or_seed: int
    threads: int
    uncertainty_setup: float
    uncertainty_hold: float
    input_delays: tuple[IoDelay, ...]
    output_delays: tuple[IoDelay, ...]
    input_transition: float
    output_load: float
    max_transition: float
    max_capacitance: float
    derate_early: float
    derate_late: float
    corners: tuple[Corner, ...]

    def clock(self, name: str) -> Clock:
        for c in self.clocks:
            if c.name == name:
                return c
        raise ItselError(f"{self.path}: no clock {name}")

    @property
    def cells(self) -> tuple[str, str, str]:
        """The block's cell masters (latch, flop, tapcap)."""
        return (self.latch, self.flop, self.tapcap)

    @property
    def inputs(self) -> tuple[str, ...]:
        """The block's input ports: data, clear, then the clocks."""
        return (self.data_in, self.clear_in) + tuple(c.name for c in self.clocks)

    def io_delay(self, port: str) -> IoDelay:
        for d in self.input_delays + self.output_delays:
            if d.port == port:
                return d
        raise ItselError(f"{self.path}: no input or output delay on {port}")

    def corner(self, name: str) -> Corner:
        for c in self.corners:
            if c.name == name:
                return c
        raise ItselError(f"{self.path}: no corner {name}")


def _num(d: dict, key: str, where: str) -> float:
    if key not in d:
        raise ItselError(f"spec {where}: missing {key!r}")
    v = d[key]
    if not isinstance(v, (int, float)) or isinstance(v, bool):
        raise ItselError(f"spec {where}.{key}: not a number: {v!r}")
    return float(v)


def _on_grid(v: float, pitch: float) -> bool:
    return abs(v / pitch - round(v / pitch)) < 1e-6


def load_spec(path: Path | str = DEFAULT_SPEC) -> BlockSpec:
    """Read and check block/spec.json (raises ItselError naming the bad value)."""
    path = Path(path)
    if not path.is_file():
        raise ItselError(f"block spec not found: {path}")
    try:
        raw = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise ItselError(f"{path}: not valid JSON: {e}") from e
    w = str(path)
    try:
        clocks = tuple(Clock(n, _num(c, "period", f"{w}:clocks.{n}"), float(c["waveform"][0]),
                             float(c["waveform"][1])) for n, c in raw["clocks"].items())
        rcs = {n: RcSetting(n, r["rules"], int(r["model_index"]), _num(r, "res_factor", n),
                            _num(r, "cc_factor", n), _num(r, "gndc_factor", n))
               for n, r in raw["rc"].items()}
        corners = []
        for n, c in raw["corners"].items():
            if c["rc"] not in rcs:
                raise ItselError(f"{w}: corner {n} names unknown RC setting {c['rc']!r}")
            corners.append(Corner(n, c["liberty"], rcs[c["rc"]]))
        io_in = tuple(IoDelay(p, d["clock"], _num(d, "max", p), _num(d, "min", p), d.get("edge", "rise"))
                      for p, d in raw["input_delays"].items())
        io_out = tuple(IoDelay(p, d["clock"], _num(d, "max", p), _num(d, "min", p), d.get("edge", "rise"))
                       for p, d in raw["output_delays"].items())
        fp, tr = raw["floorplan"], raw["tracks"]
        spec = BlockSpec(
            path=path, raw=raw, design=raw["design"], netlist=(path.parent / raw["netlist"]).resolve(),
            n_latches=int(raw["n_latches"]), n_flops=int(raw["n_flops"]), latch=raw["cells"]["latch"],
            flop=raw["cells"]["flop"], tapcap=raw["cells"]["tapcap"],
            data_in=raw["ports"]["data_in"], data_out=raw["ports"]["data_out"], clear_in=raw["ports"]["clear"],
            clocks=clocks, phases=tuple(raw["phases"]), flop_clock=raw["flop_clock"],
            site=raw["site"]["name"], site_w=_num(raw["site"], "width", "site"),
            site_h=_num(raw["site"], "height", "site"),
            die_area=tuple(float(v) for v in fp["die_area"]),
            core_area=tuple(float(v) for v in fp["core_area"]),
            track_layers=tuple(tr["layers"]), h_pitch=_num(tr["horizontal"], "pitch", "tracks"),
            h_offset=_num(tr["horizontal"], "offset", "tracks"),
            v_pitch=_num(tr["vertical"], "pitch", "tracks"),
            v_offset=_num(tr["vertical"], "offset", "tracks"), top_tracks=dict(tr.get("top_layers", {})),
            tap_distance=_num(raw["tapcell"], "distance", "tapcell"),
            pin_hor_layer=raw["pins"]["hor_layer"], pin_ver_layer=raw["pins"]["ver_layer"],
            place_mode=raw["place"].get("mode", "rows"),
            fill_cells=tuple(raw["place"].get("fill_cells", [])),
            latches_per_row=int(raw["place"].get("latches_per_row", 4)),
            place_density=_num(raw["place"], "density", "place"),
            forbid_one_site_gaps=bool(raw["place"].get("forbid_one_site_gaps", True)),
            min_layer=raw["route"]["min_layer"], max_layer=raw["route"]["max_layer"],
            or_seed=int(raw["route"]["or_seed"]), threads=int(raw["route"]["threads"]),
            uncertainty_setup=_num(raw["clock_uncertainty"], "setup", "clock_uncertainty"),
            uncertainty_hold=_num(raw["clock_uncertainty"], "hold", "clock_uncertainty"),
            input_delays=io_in, output_delays=io_out,
            input_transition=_num(raw, "input_transition", w), output_load=_num(raw, "output_load", w),
            max_transition=_num(raw, "max_transition", w), max_capacitance=_num(raw, "max_capacitance", w),
            derate_early=_num(raw["derate"], "early", "derate"), derate_late=_num(raw["derate"], "late", "derate"),
            corners=tuple(corners))
    except (KeyError, IndexError, TypeError) as e:
        raise ItselError(f"{path}: spec is missing or malforms {e}") from e
    _check_spec(spec)
    return spec


def check_corners(spec: BlockSpec) -> list[str]:
    """The spec's corners against the one corner table: each table corner
    exactly once, each under its short name.  Empty list: they agree."""
    bad = []
    libs = [c.liberty for c in spec.corners]
    for c in spec.corners:
        try:
            short = corner_table.short(c.liberty)
        except ItselError as e:
            bad.append(f"corner {c.name}: {e}")
            continue
        if c.name != short:
            bad.append(f"corner {c.name} pairs with Liberty corner {c.liberty} (its name would be {short})")
    if sorted(libs) != sorted(corner_table.names()):
        bad.append(f"corners {', '.join(libs)} are not the corner table's {', '.join(corner_table.names())}")
    return bad


def _check_clocks(s: BlockSpec) -> None:
    """The two phases: same period, pulses within the period, never high
    together; the read-out clock: a clock of the spec at the phases' period;
    no clock that drives nothing."""
    p = s.path
    names = [c.name for c in s.clocks]
    if len(s.phases) != 2 or len(set(s.phases)) != 2:
        raise ItselError(f"{p}: a two-phase chain needs exactly two phases, got {list(s.phases)}")
    for n in s.phases + (s.flop_clock,):
        if n not in names:
            raise ItselError(f"{p}: {n} is not a clock of the spec ({', '.join(names)})")
    unused = [n for n in names if n not in s.phases and n != s.flop_clock]
    if unused:
        raise ItselError(f"{p}: clock(s) {', '.join(unused)} drive nothing (neither a phase nor the flop clock)")
    if ASYNC_GROUP in names:
        raise ItselError(f"{p}: a clock may not be named {ASYNC_GROUP} (OpenSTA's recovery/removal group)")
    a, b = s.clock(s.phases[0]), s.clock(s.phases[1])
    for c in s.clocks:
        if abs(c.period - a.period) > EPS:
            raise ItselError(f"{p}: clocks {a.name} and {c.name} must have the same period "
                             "(the read-out captures once per chain period)")
        if not (0 <= c.rise < c.fall <= c.rise + c.period):
            raise ItselError(f"{p}: clock {c.name} waveform {c.rise} {c.fall} is not a pulse within the period")
    # non-overlap: the high phases of the two clocks must not intersect (mod period)
    T = a.period
    for k in (-1, 0, 1):
        lo, hi = max(a.rise, b.rise + k * T), min(a.fall, b.fall + k * T)
        if lo < hi - EPS:
            raise ItselError(f"{p}: {a.name} and {b.name} overlap ({lo:.3f}..{hi:.3f} ns): "
                             "two-phase clocks must be non-overlapping")


def _check_ports(s: BlockSpec) -> None:
    """Ports distinct; each data / clear input has an input delay, the output an
    output delay, on a clock of the spec; the clear's is on the flop clock (its
    recovery and removal are checked against that clock)."""
    p = s.path
    ports = [s.data_in, s.clear_in, s.data_out] + [c.name for c in s.clocks]
    if len(set(ports)) != len(ports):
        raise ItselError(f"{p}: ports and clocks must be distinct: {ports}")
    names = {c.name for c in s.clocks}
    for kind, got, want in (("input", s.input_delays, [s.data_in, s.clear_in]),
                            ("output", s.output_delays, [s.data_out])):
        if sorted(d.port for d in got) != sorted(want):
            raise ItselError(f"{p}: {kind}_delays are on {sorted(d.port for d in got)}, "
                             f"the block's {kind}s are {sorted(want)}")
    for d in s.input_delays + s.output_delays:
        if d.clock not in names:
            raise ItselError(f"{p}: delay on {d.port} names unknown clock {d.clock}")
        if d.min > d.max:
            raise ItselError(f"{p}: delay on {d.port}: min {d.min} > max {d.max}")
        if d.edge not in EDGES:
            raise ItselError(f"{p}: delay on {d.port}: edge must be one of {EDGES}, got {d.edge!r}")
    if s.io_delay(s.clear_in).clock != s.flop_clock:
        raise ItselError(f"{p}: the clear {s.clear_in} is timed against {s.io_delay(s.clear_in).clock}, "
                         f"its flip-flops are clocked by {s.flop_clock}")


def _check_spec(s: BlockSpec) -> None:
    p = s.path
    if s.n_latches < 8 or s.n_latches % 2:
        raise ItselError(f"{p}: n_latches must be even and >= 8, got {s.n_latches}")
    if s.n_flops < 1:
        raise ItselError(f"{p}: n_flops must be >= 1 (the read-out pipeline), got {s.n_flops}")
    _check_clocks(s)
    _check_ports(s)
    for key in ("max_transition", "max_capacitance", "input_transition", "derate_early", "derate_late"):
        if getattr(s, key) <= 0:
            raise ItselError(f"{p}: {key} must be positive")
    if s.derate_early > 1 + EPS or s.derate_late < 1 - EPS:
        raise ItselError(f"{p}: derates must be early <= 1 <= late (got {s.derate_early}, {s.derate_late})")
    if s.raw.get("pdn", "platform") != "platform":
        raise ItselError(f"{p}: pdn must be 'platform' (the ihp-sg13g2 platform's pdn.tcl)")
    if s.place_mode not in ("rows", "global"):
        raise ItselError(f"{p}: place.mode must be 'rows' or 'global', got {s.place_mode!r}")
    if s.latches_per_row < 1:
        raise ItselError(f"{p}: place.latches_per_row must be >= 1")
    bad = check_corners(s)
    if bad:
        raise ItselError(f"{p}: " + "; ".join(bad))
    for role, name in (("latch", s.latch), ("flop", s.flop), ("tapcap", s.tapcap)):
        kind = get_cell(name).kind
        if kind != role:
            raise ItselError(f"{p}: cells.{role} is {name}, a {kind} cell (needs a {role})")
    chain_pins(s)  # the latch has the roles the chain needs
    flop_pins(s)  # the flop has the roles the read-out needs
    dx0, dy0, dx1, dy1 = s.die_area
    cx0, cy0, cx1, cy1 = s.core_area
    if not (dx0 <= cx0 < cx1 <= dx1 and dy0 <= cy0 < cy1 <= dy1):
        raise ItselError(f"{p}: core area {s.core_area} is not inside die area {s.die_area}")
    if not (_on_grid(cx1 - cx0, s.site_w) and _on_grid(cy1 - cy0, s.site_h)):
        raise ItselError(f"{p}: core area must be whole sites ({s.site_w} x {s.site_h})")
    # cell pins sit on the slice's tracks: rows must start on the track grid
    if not (_on_grid(cy0 - dy0, s.h_pitch) and _on_grid(cx0 - dx0, s.v_pitch)):
        raise ItselError(f"{p}: core origin ({cx0}, {cy0}) must be on the track grid "
                         f"({s.v_pitch} x {s.h_pitch}) so that cell pins stay on tracks")


def cell_data(spec: BlockSpec) -> dict[str, CellSpec]:
    """name -> cell data of the block's cells."""
    return {n: get_cell(n) for n in spec.cells}


def chain_pins(spec: BlockSpec) -> ChainPins:
    """The latch's pins by role (data, enable, q, power, ground); the tapcap's
    supplies must be the latch's (the rails abut)."""
    lat, tap = get_cell(spec.latch), get_cell(spec.tapcap)
    power, ground = lat.pin_by_role("power"), lat.pin_by_role("ground")
    if (tap.pin_by_role("power"), tap.pin_by_role("ground")) != (power, ground):
        raise ItselError(f"{spec.path}: supplies of {spec.tapcap} ({tap.pin_by_role('power')}, "
                         f"{tap.pin_by_role('ground')}) are not those of {spec.latch} ({power}, {ground})")
    return ChainPins(data=lat.pin_by_role("data"), enable=lat.pin_by_role("enable"), q=lat.pin_by_role("q"),
                     power=power, ground=ground, signal=frozenset(p.name for p in lat.signal_pins),
                     every=frozenset(lat.pin_names))


def flop_pins(spec: BlockSpec) -> FlopPins:
    """The flip-flop's pins by role (data, clock, clear, q, power, ground); its
    supplies must be the latch's (the rails abut and are one net)."""
    ff, lat = get_cell(spec.flop), chain_pins(spec)
    power, ground = ff.pin_by_role("power"), ff.pin_by_role("ground")
    if (power, ground) != (lat.power, lat.ground):
        raise ItselError(f"{spec.path}: supplies of {spec.flop} ({power}, {ground}) are not those of "
                         f"{spec.latch} ({lat.power}, {lat.ground})")
    return FlopPins(data=ff.pin_by_role("data"), clock=ff.pin_by_role("clock"), clear=ff.pin_by_role("clear"),
                    q=ff.pin_by_role("q"), power=power, ground=ground,
                    signal=frozenset(p.name for p in ff.signal_pins), every=frozenset(ff.pin_names))
