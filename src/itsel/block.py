"""The ITSEL block: a two-phase shift chain of DICE latches, placed and routed
by OpenROAD on the 5.04 um ``itsel_slice`` site, signed off by the kit.

One spec file (block/spec.json) holds every constraint.  From it this module
writes the SDC, the OpenROAD script and the OpenSTA script (all into the run
folder), runs OpenROAD (floorplan, tracks, tapcaps and placement -- tapcell +
global placement, or abutted rows --, the ihp-sg13g2 platform's pdn.tcl, pins,
global + detailed route, OpenRCX per corner), merges our cells' GDS into the
routed DEF with KLayout, and checks the gates:

* ``netlist``     the structural netlist (and the routed one) is the chain of the spec;
* ``constraints`` the SDC and the corner/RC lines handed to OpenROAD/OpenSTA agree
                  with the spec (:func:`check_constraints`);
* ``route``       OpenROAD's detailed router reports no violation, placement legal;
* ``drc``         kit DRC (extra rules on, no density) of the merged GDS: zero;
* ``lvs``         kit LVS of the merged GDS against ``write_cdl -include_fillers``;
* ``sta``         OpenSTA, each corner (typ, slow Liberty + its SPEF): worst setup
                  and hold slack >= 0, no max-transition / max-capacitance violator.

``run_chain(kit, cell_views, out_dir, spec_path)`` runs it all and returns a
:class:`ChainResult`; ``result.check()`` raises :class:`GateFailed` for the
first failed gate.  Command line: ``python -m itsel.block --build build
--out build/block`` (``--spec block/spec.json`` by default).
"""
from __future__ import annotations

import json
import math
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from .errors import GateFailed, ItselError
from .kit import Kit

REPO = Path(__file__).resolve().parents[2]
BLOCK_DIR = REPO / "block"
DEFAULT_SPEC = BLOCK_DIR / "spec.json"
PLATFORM = "ihp-sg13g2"
GATES = ("netlist", "constraints", "route", "drc", "lvs", "sta")
EPS = 1e-9


# ---------------------------------------------------------------------------
# spec
# ---------------------------------------------------------------------------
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
    name: str  # OpenSTA corner name (typ, slow)
    liberty: str  # ITSEL corner of the Liberty file (typ_1p20V_25C ...)
    rc: RcSetting


@dataclass(frozen=True)
class Clock:
    name: str
    period: float
    rise: float
    fall: float


@dataclass(frozen=True)
class IoDelay:
    port: str
    clock: str
    max: float
    min: float


@dataclass(frozen=True)
class BlockSpec:
    path: Path
    raw: dict
    design: str
    netlist: Path
    n_latches: int
    latch: str
    tapcap: str
    data_in: str
    data_out: str
    clocks: tuple[Clock, ...]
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
    strap_halo: float  # latches keep this far from the PDN's TopMetal1 straps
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
        io_in = tuple(IoDelay(p, d["clock"], _num(d, "max", p), _num(d, "min", p))
                      for p, d in raw["input_delays"].items())
        io_out = tuple(IoDelay(p, d["clock"], _num(d, "max", p), _num(d, "min", p))
                       for p, d in raw["output_delays"].items())
        fp, tr = raw["floorplan"], raw["tracks"]
        spec = BlockSpec(
            path=path, raw=raw, design=raw["design"], netlist=(path.parent / raw["netlist"]).resolve(),
            n_latches=int(raw["n_latches"]), latch=raw["cells"]["latch"], tapcap=raw["cells"]["tapcap"],
            data_in=raw["ports"]["data_in"], data_out=raw["ports"]["data_out"], clocks=clocks,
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
            strap_halo=float(raw["place"].get("strap_halo", 0.48)),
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


def _check_spec(s: BlockSpec) -> None:
    p = s.path
    if s.n_latches < 8 or s.n_latches % 2:
        raise ItselError(f"{p}: n_latches must be even and >= 8, got {s.n_latches}")
    if len(s.clocks) != 2:
        raise ItselError(f"{p}: a two-phase chain needs exactly two clocks")
    a, b = s.clocks
    if abs(a.period - b.period) > EPS:
        raise ItselError(f"{p}: clocks {a.name} and {b.name} must have the same period")
    for c in s.clocks:
        if not (0 <= c.rise < c.fall <= c.rise + c.period):
            raise ItselError(f"{p}: clock {c.name} waveform {c.rise} {c.fall} is not a pulse within the period")
    # non-overlap: the high phases of the two clocks must not intersect (mod period)
    T = a.period
    for k in (-1, 0, 1):
        lo, hi = max(a.rise, b.rise + k * T), min(a.fall, b.fall + k * T)
        if lo < hi - EPS:
            raise ItselError(f"{p}: {a.name} and {b.name} overlap ({lo:.3f}..{hi:.3f} ns): "
                             "two-phase clocks must be non-overlapping")
    names = {c.name for c in s.clocks}
    for d in s.input_delays + s.output_delays:
        if d.clock not in names:
            raise ItselError(f"{p}: delay on {d.port} names unknown clock {d.clock}")
        if d.min > d.max:
            raise ItselError(f"{p}: delay on {d.port}: min {d.min} > max {d.max}")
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
    if {c.name for c in s.corners} != {"typ", "slow"}:
        raise ItselError(f"{p}: corners must be typ and slow, got {', '.join(c.name for c in s.corners)}")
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


# ---------------------------------------------------------------------------
# SDC: written from the spec, parsed back for the constraints gate
# ---------------------------------------------------------------------------
def _f(v: float) -> str:
    return f"{v:.6g}"


def write_sdc(spec: BlockSpec) -> str:
    L = [f"# {spec.design}: generated from {spec.path.name} by itsel.block.write_sdc -- do not edit",
         "set_units -time ns -capacitance pF"]
    for c in spec.clocks:
        L.append(f"create_clock -name {c.name} -period {_f(c.period)} -waveform {{{_f(c.rise)} {_f(c.fall)}}} "
                 f"[get_ports {c.name}]")
    L.append("set_propagated_clock [all_clocks]")
    L.append(f"set_clock_uncertainty -setup {_f(spec.uncertainty_setup)} [all_clocks]")
    L.append(f"set_clock_uncertainty -hold {_f(spec.uncertainty_hold)} [all_clocks]")
    for d in spec.input_delays:
        L.append(f"set_input_delay -clock {d.clock} -max {_f(d.max)} [get_ports {d.port}]")
        L.append(f"set_input_delay -clock {d.clock} -min {_f(d.min)} [get_ports {d.port}]")
    for d in spec.output_delays:
        L.append(f"set_output_delay -clock {d.clock} -max {_f(d.max)} [get_ports {d.port}]")
        L.append(f"set_output_delay -clock {d.clock} -min {_f(d.min)} [get_ports {d.port}]")
    ins = " ".join([d.port for d in spec.input_delays] + [c.name for c in spec.clocks])
    L.append(f"set_input_transition {_f(spec.input_transition)} [get_ports {{{ins}}}]")
    outs = " ".join(d.port for d in spec.output_delays)
    L.append(f"set_load {_f(spec.output_load)} [get_ports {{{outs}}}]")
    L.append(f"set_max_transition {_f(spec.max_transition)} [current_design]")
    L.append(f"set_max_capacitance {_f(spec.max_capacitance)} [current_design]")
    L.append(f"set_timing_derate -early {_f(spec.derate_early)}")
    L.append(f"set_timing_derate -late {_f(spec.derate_late)}")
    return "\n".join(L) + "\n"


_NUM = r"(-?[0-9.]+(?:e[-+]?\d+)?)"


def parse_sdc(text: str) -> dict:
    """The constraints an SDC file states (only the commands write_sdc uses;
    any other command is reported under 'unknown')."""
    out: dict = {"clocks": {}, "uncertainty": {}, "input_delays": {}, "output_delays": {},
                 "input_transition": {}, "load": {}, "derate": {}, "unknown": [], "propagated": False}
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        m = re.fullmatch(r"create_clock -name (\S+) -period " + _NUM + r" -waveform \{" + _NUM + " " + _NUM
                         + r"\} \[get_ports (\S+)\]", s)
        if m:
            out["clocks"][m.group(1)] = {"period": float(m.group(2)), "waveform": [float(m.group(3)),
                                         float(m.group(4))], "port": m.group(5)}
            continue
        m = re.fullmatch(r"set_clock_uncertainty -(setup|hold) " + _NUM + r" \[all_clocks\]", s)
        if m:
            out["uncertainty"][m.group(1)] = float(m.group(2))
            continue
        m = re.fullmatch(r"set_(input|output)_delay -clock (\S+) -(max|min) " + _NUM + r" \[get_ports (\S+)\]", s)
        if m:
            d = out[f"{m.group(1)}_delays"].setdefault(m.group(5), {})
            if "clock" in d and d["clock"] != m.group(2):
                d["clock"] = "CONFLICT"
            else:
                d["clock"] = m.group(2)
            d[m.group(3)] = float(m.group(4))
            continue
        m = re.fullmatch(r"set_input_transition " + _NUM + r" \[get_ports \{([^}]*)\}\]", s)
        if m:
            for p in m.group(2).split():
                out["input_transition"][p] = float(m.group(1))
            continue
        m = re.fullmatch(r"set_load " + _NUM + r" \[get_ports \{([^}]*)\}\]", s)
        if m:
            for p in m.group(2).split():
                out["load"][p] = float(m.group(1))
            continue
        m = re.fullmatch(r"set_max_(transition|capacitance) " + _NUM + r" \[current_design\]", s)
        if m:
            out[f"max_{m.group(1)}"] = float(m.group(2))
            continue
        m = re.fullmatch(r"set_timing_derate -(early|late) " + _NUM, s)
        if m:
            out["derate"][m.group(1)] = float(m.group(2))
            continue
        if s == "set_propagated_clock [all_clocks]":
            out["propagated"] = True
            continue
        if s == "set_units -time ns -capacitance pF":
            out["units"] = "ns pF"
            continue
        out["unknown"].append(f"line {n}: {s}")
    return out


def compare_sdc(spec: BlockSpec, sdc_text: str) -> list[str]:
    """Every difference between the SDC's constraints and the spec (empty: agree)."""
    got = parse_sdc(sdc_text)
    bad: list[str] = []

    def eq(what, a, b):
        if a is None or b is None or abs(float(a) - float(b)) > EPS:
            bad.append(f"{what}: SDC {a} != spec {b}")

    if set(got["clocks"]) != {c.name for c in spec.clocks}:
        bad.append(f"clocks: SDC {sorted(got['clocks'])} != spec {[c.name for c in spec.clocks]}")
    for c in spec.clocks:
        g = got["clocks"].get(c.name)
        if g:
            eq(f"clock {c.name} period", g["period"], c.period)
            eq(f"clock {c.name} rise", g["waveform"][0], c.rise)
            eq(f"clock {c.name} fall", g["waveform"][1], c.fall)
            if g["port"] != c.name:
                bad.append(f"clock {c.name} on port {g['port']}")
    eq("uncertainty setup", got["uncertainty"].get("setup"), spec.uncertainty_setup)
    eq("uncertainty hold", got["uncertainty"].get("hold"), spec.uncertainty_hold)
    for kind, want in (("input_delays", spec.input_delays), ("output_delays", spec.output_delays)):
        if set(got[kind]) != {d.port for d in want}:
            bad.append(f"{kind}: SDC ports {sorted(got[kind])} != spec {[d.port for d in want]}")
        for d in want:
            g = got[kind].get(d.port, {})
            if g.get("clock") != d.clock:
                bad.append(f"{kind} {d.port} clock: SDC {g.get('clock')} != spec {d.clock}")
            eq(f"{kind} {d.port} max", g.get("max"), d.max)
            eq(f"{kind} {d.port} min", g.get("min"), d.min)
    ins = [d.port for d in spec.input_delays] + [c.name for c in spec.clocks]
    if set(got["input_transition"]) != set(ins):
        bad.append(f"input_transition ports: SDC {sorted(got['input_transition'])} != spec {sorted(ins)}")
    for p in ins:
        eq(f"input_transition {p}", got["input_transition"].get(p), spec.input_transition)
    for d in spec.output_delays:
        eq(f"load {d.port}", got["load"].get(d.port), spec.output_load)
    eq("max_transition", got.get("max_transition"), spec.max_transition)
    eq("max_capacitance", got.get("max_capacitance"), spec.max_capacitance)
    eq("derate early", got["derate"].get("early"), spec.derate_early)
    eq("derate late", got["derate"].get("late"), spec.derate_late)
    if not got["propagated"]:
        bad.append("clocks are not propagated (set_propagated_clock missing)")
    if got.get("units") != "ns pF":
        bad.append("set_units -time ns -capacitance pF missing")
    bad += [f"unexpected SDC command {u}" for u in got["unknown"]]
    return bad


# ---------------------------------------------------------------------------
# the chain netlist
# ---------------------------------------------------------------------------
def parse_structural(text: str, top: str, cell: str) -> tuple[dict, list[tuple[str, dict]]]:
    """(ports {name: direction}, [(instance, {pin: net})]) of ``cell`` instances in module ``top``."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    m = re.search(rf"\bmodule\s+{re.escape(top)}\b(.*?)\bendmodule", text, re.S)
    if not m:
        raise ItselError(f"netlist has no module {top}")
    body = m.group(1)
    ports: dict[str, str] = {}
    for d, names in re.findall(r"\b(input|output|inout)\s+(?:wire\s+)?([^;]+);", body):
        for n in names.split(","):
            ports[n.strip()] = d
    insts = []
    for iname, conns in re.findall(rf"\b{re.escape(cell)}\s+(\S+)\s*\((.*?)\)\s*;", body, re.S):
        pins = {p: n.strip() for p, n in re.findall(r"\.(\w+)\s*\(\s*([^)]*?)\s*\)", conns)}
        insts.append((iname.lstrip("\\"), {k: v.lstrip("\\").strip() for k, v in pins.items()}))
    return ports, insts


def check_chain_netlist(spec: BlockSpec, text: str, supplies: tuple[str, ...] = ()) -> list[str]:
    """Problems with the netlist as a two-phase chain of the spec (empty: good).
    Latch i: G = first clock for even i, second for odd i; D from the previous Q.
    ``supplies``: supply ports allowed besides the signal ports (routed netlist)."""
    bad: list[str] = []
    try:
        ports, insts = parse_structural(text, spec.design, spec.latch)
    except ItselError as e:
        return [str(e)]
    phi = [c.name for c in spec.clocks]
    want_ports = {spec.data_in: "input", spec.data_out: "output", phi[0]: "input", phi[1]: "input"}
    want_ports.update({s: "inout" for s in supplies if s in ports})
    if ports != want_ports:
        bad.append(f"ports {ports} != {want_ports}")
    if len(insts) != spec.n_latches:
        bad.append(f"{len(insts)} {spec.latch} instances, spec wants {spec.n_latches}")
        return bad
    by_d = {}
    for name, pins in insts:
        if set(pins) != {"D", "G", "Q"} and set(pins) != {"D", "G", "Q", "VDD", "VSS"}:
            bad.append(f"{name}: pins {sorted(pins)}")
            return bad
        by_d.setdefault(pins["D"], []).append((name, pins))
    net = spec.data_in
    seen = set()
    for i in range(spec.n_latches):
        cand = by_d.get(net, [])
        if len(cand) != 1:
            bad.append(f"stage {i}: {len(cand)} latches take D from net {net}")
            return bad
        name, pins = cand[0]
        if name in seen:
            bad.append(f"stage {i}: loop at {name}")
            return bad
        seen.add(name)
        if pins["G"] != phi[i % 2]:
            bad.append(f"stage {i} ({name}): G = {pins['G']}, two-phase chain wants {phi[i % 2]}")
        net = pins["Q"]
    if net != spec.data_out:
        bad.append(f"last latch drives {net}, not {spec.data_out}")
    return bad


# ---------------------------------------------------------------------------
# views
# ---------------------------------------------------------------------------
def cell_views_from_build(build: Path | str, corners=("typ_1p20V_25C", "slow_1p08V_125C"),
                          latch: str = "dice_lat_x1", tapcap: str = "tapcap_x1") -> dict:
    """The cell_views dict for run_chain from the build tree (build/CELL/...)."""
    b = Path(build)
    views = {}
    for cell in (latch, tapcap):
        d = b / cell
        views[cell] = {k: d / f"{cell}.{k}" for k in ("gds", "lef", "cdl")}
    views[latch]["lib"] = {c: b / latch / f"{latch}_{c}.lib" for c in corners}
    return views


def _check_views(spec: BlockSpec, views: dict) -> dict:
    out = {}
    for cell in (spec.latch, spec.tapcap):
        if cell not in views:
            raise ItselError(f"cell_views has no entry for {cell}")
        v = {k: Path(p).resolve() for k, p in views[cell].items() if k != "lib"}
        for k in ("gds", "lef", "cdl"):
            if k not in v or not v[k].is_file():
                raise ItselError(f"{cell}: {k} view not found: {v.get(k)}")
        if cell == spec.latch:
            libs = {c: Path(p).resolve() for c, p in views[cell].get("lib", {}).items()}
            for c in spec.corners:
                if c.liberty not in libs or not libs[c.liberty].is_file():
                    raise ItselError(f"{cell}: Liberty for corner {c.liberty} not found: {libs.get(c.liberty)}")
            v["lib"] = libs
        out[cell] = v
    return out


def site_lef(spec: BlockSpec) -> str:
    return (f"VERSION 5.8 ;\nSITE {spec.site}\n  CLASS CORE ;\n  SYMMETRY X ;\n"
            f"  SIZE {spec.site_w:.3f} BY {spec.site_h:.3f} ;\nEND {spec.site}\n")


def _lef_defines_site(path: Path, site: str) -> bool:
    return re.search(rf"^\s*SITE\s+{re.escape(site)}\s*$", path.read_text(), re.M) is not None


# ---------------------------------------------------------------------------
# tools
# ---------------------------------------------------------------------------
def flow_home() -> Path:
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def platform_dir() -> Path:
    d = flow_home() / "platforms" / PLATFORM
    if not (d / "pdn.tcl").is_file():
        raise ItselError(f"ORFS platform {PLATFORM} not found at {d} (set FLOW_HOME)")
    return d


def _tool(name: str) -> str:
    p = shutil.which(name)
    if not p:
        raise ItselError(f"{name} not found on PATH")
    return p


def _run(cmd: list[str], cwd: Path, log: Path, env: dict | None = None) -> subprocess.CompletedProcess:
    p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, env=env)
    log.write_text(p.stdout + ("\n--- stderr ---\n" + p.stderr if p.stderr else ""))
    return p


def _tcl_list(paths) -> str:
    return "{" + " ".join(str(p) for p in paths) + "}"


# ---------------------------------------------------------------------------
# place and route
# ---------------------------------------------------------------------------
@dataclass
class PnrResult:
    out_dir: Path
    exit_code: int
    runtime_s: float
    script: Path
    log: Path
    def_file: Path | None = None
    netlist: Path | None = None
    cdl: Path | None = None
    spef: dict = field(default_factory=dict)  # corner -> path
    route_violations: int | None = None
    placement_ok: bool = False
    gaps: list = field(default_factory=list)  # one-site gaps, overlaps, latches under PDN straps (DEF)
    lefs: list = field(default_factory=list)  # every LEF OpenROAD read (tech first)
    metrics: dict = field(default_factory=dict)

    @property
    def ok(self) -> bool:
        return self.exit_code == 0 and self.route_violations == 0 and self.placement_ok

    def summary(self) -> dict:
        return {"ok": self.ok, "exit_code": self.exit_code, "runtime_s": round(self.runtime_s, 1),
                "route_violations": self.route_violations, "placement_ok": self.placement_ok,
                "gaps": self.gaps,
                "metrics": self.metrics, "log": str(self.log)}


# tapcap_x1 is a one-sided end-cap (it closes the ring of the cell on its right):
# the right end-cap of a row must be mirrored about Y.  tapcell mirrors it only
# when the LEF states SYMMETRY Y; this puts every right end-cap (tapcell's
# PHY_EDGE_ROW_*_Right_*) in MY / R180 on the same spot, whatever the LEF says.
MIRROR_RIGHT_ENDCAPS = """foreach inst [[ord::get_db_block] getInsts] {
  if {[string match "PHY_EDGE_ROW_*_Right_*" [$inst getName]]} {
    set bb [$inst getBBox]
    set x [$bb xMin]
    set y [$bb yMin]
    set st [$inst getPlacementStatus]
    $inst setPlacementStatus PLACED
    set o [$inst getOrient]
    if {$o == "R0"} { $inst setOrient MY } elseif {$o == "MX"} { $inst setOrient R180 }
    $inst setLocation $x $y
    $inst setPlacementStatus $st
  }
}"""


@dataclass(frozen=True)
class Placement:
    inst: str
    master: str
    x: float  # lower-left of the placed cell (um)
    y: float
    orient: str  # R0 | MX | MY | R180


def row_plan(spec: BlockSpec, sizes: dict, keepout: tuple = ()) -> list[Placement]:
    """'rows' placement: the chain in abutted runs of latches, each run
    between two tapcaps -- the left one as drawn (it closes the ring of the
    cell on its right), the right one mirrored (row end).  A run holds at most
    floor(2 x tap distance / latch width) latches (its middle is then within
    the tap distance of a tap) and at most place.latches_per_row; the runs are
    balanced and packed into rows left to right, outside the ``keepout``
    x-ranges (the PDN's TopMetal1 straps, whose via stacks land on the
    rails), at most latches_per_row latches per row.  The chain snakes (even
    rows left to right, odd rows right to left).  Rows alternate R0 / MX from
    the core's bottom row (as initialize_floorplan makes them)."""
    wl, hl = sizes[spec.latch]
    wt, ht = sizes[spec.tapcap]
    if abs(hl - spec.site_h) > EPS or abs(ht - spec.site_h) > EPS:
        raise ItselError(f"cells must be {spec.site_h} um high (the {spec.site} site): "
                         f"{spec.latch} {hl}, {spec.tapcap} {ht}")
    per_row = spec.latches_per_row
    run_max = min(per_row, max(1, int((2 * spec.tap_distance + EPS) // wl)))
    n_runs = -(-spec.n_latches // run_max)
    runs = [spec.n_latches // n_runs + (1 if k < spec.n_latches % n_runs else 0) for k in range(n_runs)]
    cx0, cy0, cx1, cy1 = spec.core_area
    core_rows = int(round((cy1 - cy0) / spec.site_h))
    up = lambda v: cx0 + math.ceil((v - cx0) / spec.site_w - 1e-6) * spec.site_w  # noqa: E731

    def free_x(x: float, width: float) -> float | None:
        """First site-aligned x >= x where [x, x+width] misses every keep-out range."""
        moved = True
        while moved:
            moved = False
            for k0, k1 in keepout:
                if x < k1 - EPS and x + width > k0 + EPS:
                    x, moved = up(k1), True
        return x if x + width <= cx1 + EPS else None

    rows: list[list[tuple[float, int]]] = [[]]  # per row: (x, latches) of each run
    x, in_row = cx0, 0
    for n in runs:
        w = 2 * wt + n * wl
        xx = free_x(x, w) if in_row + n <= per_row else None
        if xx is None:
            rows.append([])
            x, in_row = cx0, 0
            xx = free_x(x, w)
            if xx is None:
                raise ItselError(f"a run of {n} latches with its tapcaps ({w:.2f} um) fits nowhere in a "
                                 f"core row ({cx1 - cx0:.2f} um) outside the PDN straps {keepout}")
        rows[-1].append((xx, n))
        x, in_row = xx + w, in_row + n
    r0 = (core_rows - len(rows)) // 2
    if r0 < 0:
        raise ItselError(f"{len(rows)} rows of latches do not fit in {core_rows} core rows")
    out: list[Placement] = []
    idx = 0
    for r, row_runs in enumerate(rows):
        row = r0 + r
        y = round(cy0 + row * spec.site_h, 6)
        flip = row % 2 == 1
        o_tap, o_end = ("MX", "R180") if flip else ("R0", "MY")
        xs = []
        for k, (x, n) in enumerate(row_runs):
            out.append(Placement(f"tapcap_r{r}_{k}a", spec.tapcap, round(x, 6), y, o_tap))
            xs += [round(x + wt + j * wl, 6) for j in range(n)]
            out.append(Placement(f"tapcap_r{r}_{k}b", spec.tapcap, round(x + wt + n * wl, 6), y, o_end))
        for xx in (xs if r % 2 == 0 else xs[::-1]):
            out.append(Placement(f"l{idx}", spec.latch, xx, y, "MX" if flip else "R0"))
            idx += 1
    return out


def pdn_keepout(spec: BlockSpec, pdn_tcl: Path | None = None, halo: float | None = None) -> tuple:
    """x-ranges (um) of the platform pdn.tcl's vertical straps (TopMetal1,
    via-stacked down to the Metal1 rails) widened by ``halo``: no latch goes
    there (the stack's Metal2/Metal3 pads sit on the rail, where a cell's
    Metal3 clock track may end)."""
    pdn_tcl = pdn_tcl or platform_dir() / "pdn.tcl"
    halo = spec.strap_halo if halo is None else halo
    text = pdn_tcl.read_text().replace("\\\n", " ")
    cx0, _cy0, cx1, _cy1 = spec.core_area
    out = []
    for line in text.splitlines():
        if not line.strip().startswith("add_pdn_stripe") or "-followpins" in line:
            continue
        m = {k: re.search(rf"-{k}\s+\{{?([^}}\s]+)\}}?", line) for k in ("layer", "width", "pitch", "offset")}
        if not all(m.values()) or m["layer"].group(1) != "TopMetal1":
            continue
        w, pitch, off = (float(m[k].group(1)) for k in ("width", "pitch", "offset"))
        c = cx0 + off
        while c - w / 2 < cx1:
            out.append((round(c - w / 2 - halo, 6), round(c + w / 2 + halo, 6)))
            c += pitch
    return tuple(out)


def pnr_script(spec: BlockSpec, views: dict, kit: Kit, out: Path, sdc: Path, lefs: list[Path],
               sizes: dict | None = None, threads: int | None = None, keepout: tuple = ()) -> str:
    """The whole OpenROAD script, explicit line by line (no loops), so that the
    constraints gate can read what OpenROAD was given."""
    plat = platform_dir()
    lat, tap = views[spec.latch], views[spec.tapcap]
    L = [f"# {spec.design}: generated by itsel.block.pnr_script from {spec.path} -- do not edit",
         f"set_thread_count {threads or spec.threads}",
         f"read_lef {plat / 'lef/sg13g2_tech.lef'}"]
    L += [f"read_lef {p}" for p in lefs]
    L.append(f"define_corners {' '.join(c.name for c in spec.corners)}")
    for c in spec.corners:
        L.append(f"read_liberty -corner {c.name} {lat['lib'][c.liberty]}")
    L += [f"read_verilog {spec.netlist.resolve()}",
          f"link_design {spec.design}",
          f"read_sdc {sdc}",
          f"initialize_floorplan -site {spec.site} -die_area {{{' '.join(_f(v) for v in spec.die_area)}}} "
          f"-core_area {{{' '.join(_f(v) for v in spec.core_area)}}}"]
    for layer in spec.track_layers:
        L.append(f"make_tracks {layer} -x_offset {_f(spec.v_offset)} -x_pitch {_f(spec.v_pitch)} "
                 f"-y_offset {_f(spec.h_offset)} -y_pitch {_f(spec.h_pitch)}")
    for layer, t in spec.top_tracks.items():
        L.append(f"make_tracks {layer} -x_offset {_f(t['offset'])} -x_pitch {_f(t['pitch'])} "
                 f"-y_offset {_f(t['offset'])} -y_pitch {_f(t['pitch'])}")
    place_pins = f"place_pins -hor_layers {spec.pin_hor_layer} -ver_layers {spec.pin_ver_layer}"
    if spec.place_mode == "global":
        L += [f"tapcell -distance {_f(spec.tap_distance)} -tapcell_master {spec.tapcap} "
              f"-endcap_master {spec.tapcap}",
              MIRROR_RIGHT_ENDCAPS,
              f"source {plat / 'pdn.tcl'}",
              "pdngen"]
        cy0, cy1 = spec.core_area[1], spec.core_area[3]
        for k0, k1 in keepout:  # no latch under a strap's via stacks
            L.append(f"odb::dbBlockage_create [ord::get_db_block] [ord::microns_to_dbu {_f(k0)}] "
                     f"[ord::microns_to_dbu {_f(cy0)}] [ord::microns_to_dbu {_f(k1)}] [ord::microns_to_dbu {_f(cy1)}]")
        L += [
              f"global_placement -density {_f(spec.place_density)} -skip_io",
              place_pins,
              f"global_placement -density {_f(spec.place_density)}"]
    else:
        for pl in row_plan(spec, sizes or lef_sizes(lefs), keepout):
            cell = f" -cell {pl.master}" if pl.master == spec.tapcap else ""
            L.append(f"place_inst -name {pl.inst}{cell} -location {{{_f(pl.x)} {_f(pl.y)}}} "
                     f"-orientation {pl.orient} -status FIRM")
        L += [f"source {plat / 'pdn.tcl'}",
              "pdngen",
              place_pins]
    L.append("detailed_placement")
    if spec.place_mode == "global" and spec.fill_cells:
        L.append(f"filler_placement {{{' '.join(spec.fill_cells)}}}")
    L += ["check_placement -verbose",
          "puts \"ITSEL placement_ok\"",
          f"set_routing_layers -signal {spec.min_layer}-{spec.max_layer}",
          "global_route",
          f"detailed_route -or_seed {spec.or_seed} -output_drc {out / 'route_drc.rpt'} -verbose 0",
          f"write_def {out / (spec.design + '.def')}",
          f"write_verilog -remove_cells {{{spec.tapcap}}} {out / (spec.design + '.v')}",
          f"write_cdl -include_fillers -masters {_tcl_list([lat['cdl'], tap['cdl']])} "
          f"{out / (spec.design + '.cdl')}"]
    # parasitics: one SPEF per corner, extracted with that corner's RC setting
    for c in spec.corners:
        rules = Path(c.rc.rules) if Path(c.rc.rules).is_absolute() else plat / c.rc.rules
        L += [f"# corner {c.name}: RC setting {c.rc.name}",
              f"define_process_corner -ext_model_index {c.rc.model_index} X",
              f"extract_parasitics -ext_model_file {rules}",
              f"adjust_rc -res_factor {_f(c.rc.res_factor)} -cc_factor {_f(c.rc.cc_factor)} "
              f"-gndc_factor {_f(c.rc.gndc_factor)}",
              f"write_spef {out / (spec.design + '_' + c.name + '.spef')}"]
    L += ["report_design_area",
          "puts \"ITSEL instances [llength [[ord::get_db_block] getInsts]]\"",
          "puts \"ITSEL done\""]
    # wall-clock marks between the steps (for the log only)
    marked = []
    for line in L:
        marked.append(line)
        cmd = line.split(" ", 1)[0]
        if cmd in ("pdngen", "place_pins", "global_placement", "detailed_placement", "global_route",
                   "detailed_route", "write_cdl", "write_spef"):
            marked.append(f"puts \"ITSEL-T {cmd} [clock milliseconds]\"")
    return "\n".join(["puts \"ITSEL-T start [clock milliseconds]\""] + marked) + "\n"


def _count_route_drc(rpt: Path) -> int | None:
    if not rpt.is_file():
        return None
    return len(re.findall(r"^\s*violation type", rpt.read_text(), re.M))


def lef_sizes(lefs) -> dict[str, tuple[float, float]]:
    """MACRO name -> (width, height) from LEF files."""
    out = {}
    for p in lefs:
        for name, w, h in re.findall(r"^MACRO\s+(\S+)\s*$.*?^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)",
                                     Path(p).read_text(), re.S | re.M):
            out[name] = (float(w), float(h))
    return out


def def_components(def_text: str) -> list[tuple[str, str, float, float, str]]:
    """(instance, master, x_um, y_um, orient) of the placed components of a DEF."""
    m = re.search(r"UNITS DISTANCE MICRONS (\d+)", def_text)
    dbu = float(m.group(1)) if m else 1000.0
    comps = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", def_text, re.S | re.M)
    out = []
    for inst, master, x, y, o in re.findall(r"^\s*- (\S+) (\S+)[^;]*?\+ (?:PLACED|FIXED|FIRM|COVER) "
                                            r"\( (-?\d+) (-?\d+) \) (\S+)", comps.group(1) if comps else "",
                                            re.M | re.S):
        out.append((inst, master, int(x) / dbu, int(y) / dbu, o))
    return out


def narrow_gaps(def_text: str, sizes: dict, site_w: float, min_sites: int = 2) -> list[str]:
    """Gaps between neighbouring cells of a row narrower than ``min_sites`` sites
    (a one-site gap cuts the NWell/implant of abutting cells below their spacing rules)."""
    rows: dict[float, list[tuple[float, float, str]]] = {}
    for inst, master, x, y, _o in def_components(def_text):
        if master in sizes:
            rows.setdefault(round(y, 3), []).append((x, x + sizes[master][0], inst))
    bad = []
    for y, cells in sorted(rows.items()):
        cells.sort()
        for (x0, x1, a), (y0, _y1, b) in zip(cells, cells[1:]):
            gap = y0 - x1
            if gap < -1e-6:
                bad.append(f"row y={y}: {a} overlaps {b}")
            elif 1e-6 < gap < min_sites * site_w - 1e-6:
                bad.append(f"row y={y}: {gap:.2f} um gap between {a} and {b}")
    return bad


def under_straps(def_text: str, sizes: dict, master: str, keepout: tuple) -> list[str]:
    """Instances of ``master`` that reach into a keep-out x-range."""
    bad = []
    for inst, m, x, y, _o in def_components(def_text):
        if m == master:
            for k0, k1 in keepout:
                if x < k1 - 1e-6 and x + sizes[m][0] > k0 + 1e-6:
                    bad.append(f"{inst} at x={x:.2f} reaches under the PDN strap keep-out {k0:.2f}..{k1:.2f}")
    return bad


def run_pnr(spec: BlockSpec, views: dict, kit: Kit, out: Path, sdc: Path, threads: int | None = None) -> PnrResult:
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    lefs = []
    if not any(_lef_defines_site(views[c]["lef"], spec.site) for c in (spec.latch, spec.tapcap)):
        sl = out / f"{spec.site}.lef"
        sl.write_text(site_lef(spec))
        lefs.append(sl)
    lefs += [views[spec.latch]["lef"].resolve(), views[spec.tapcap]["lef"].resolve()]
    script = out / "pnr.tcl"
    keepout = pdn_keepout(spec)
    script.write_text(pnr_script(spec, views, kit, out.resolve(), sdc.resolve(), lefs, lef_sizes(lefs), threads,
                                 keepout))
    log = out / "pnr.log"
    t0 = time.monotonic()
    p = _run([_tool("openroad"), "-no_init", "-no_splash", "-exit", str(script)], out, log, env=kit.env())
    dt = time.monotonic() - t0
    text = log.read_text()
    d = spec.design
    res = PnrResult(out_dir=out, exit_code=p.returncode, runtime_s=dt, script=script, log=log,
                    lefs=[platform_dir() / "lef/sg13g2_tech.lef"] + lefs)
    if p.returncode != 0 or "ITSEL done" not in text:
        res.exit_code = p.returncode or 1
        return res
    res.def_file, res.netlist, res.cdl = out / f"{d}.def", out / f"{d}.v", out / f"{d}.cdl"
    res.spef = {c.name: out / f"{d}_{c.name}.spef" for c in spec.corners}
    rpt = out / "route_drc.rpt"
    res.route_violations = _count_route_drc(rpt)  # None (gate fails) if the router wrote no report
    def_text = res.def_file.read_text()
    res.gaps = narrow_gaps(def_text, lef_sizes(lefs), spec.site_w) if spec.forbid_one_site_gaps else []
    res.gaps += under_straps(def_text, lef_sizes(lefs), spec.latch, keepout)
    res.placement_ok = "ITSEL placement_ok" in text and not res.gaps
    m = re.search(r"Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization", text)
    if m:
        res.metrics["design_area_um2"] = float(m.group(1))
        res.metrics["utilization_pct"] = float(m.group(2))
    m = re.search(r"ITSEL instances (\d+)", text)
    if m:
        res.metrics["instances"] = int(m.group(1))
    comps = def_components(res.def_file.read_text())
    res.metrics["tapcaps"] = sum(1 for c in comps if c[1] == spec.tapcap)
    res.metrics["latches"] = sum(1 for c in comps if c[1] == spec.latch)
    return res


# ---------------------------------------------------------------------------
# GDS: routed DEF + our cells' GDS
# ---------------------------------------------------------------------------
def merge_gds(def_file: Path, lefs: list[Path], cell_gds: list[Path], layer_map: Path, top: str,
              out: Path) -> Path:
    """Stream out the routed DEF with KLayout (kit layer map: pins on x/2,
    pin names on x/25) and put our cells' own layout under the instances."""
    import klayout.db as db

    opt = db.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.map_file = str(layer_map)
    cfg.lef_files = [str(p) for p in lefs]
    cfg.read_lef_with_def = False
    ly = db.Layout()
    ly.read(str(def_file), opt)
    topc = ly.cell(top)
    if topc is None:
        raise ItselError(f"{def_file}: no top cell {top} after reading the DEF")
    masters = set()
    for ci in topc.each_child_cell():
        c = ly.cell(ci)
        if not c.name.startswith("VIA_") and not c.name.endswith("_DEF_FILL"):
            masters.add(c.name)
            c.clear()
    for g in cell_gds:
        ly.read(str(g))
    merged = db.Layout()
    merged.dbu = ly.dbu
    t = merged.create_cell(top)
    t.copy_tree(ly.cell(top))
    empty = [c.name for c in merged.each_cell() if c.is_empty() and c.name in masters]
    if empty:
        raise ItselError(f"no GDS layout for cell(s) {', '.join(sorted(empty))} (given: "
                         f"{', '.join(str(g) for g in cell_gds)})")
    merged.write(str(out))
    return out


# ---------------------------------------------------------------------------
# static timing
# ---------------------------------------------------------------------------
@dataclass
class StaResult:
    script: Path
    log: Path
    exit_code: int
    setup: dict = field(default_factory=dict)  # corner -> worst setup slack (ns)
    hold: dict = field(default_factory=dict)  # corner -> worst hold slack (ns)
    slew: dict = field(default_factory=dict)  # corner -> (pin, limit, value, slack) of the worst max-slew check
    cap: dict = field(default_factory=dict)  # corner -> (pin, limit, value, slack) of the worst max-cap check
    endpoints: dict = field(default_factory=dict)  # corner -> {setup/hold: endpoint of worst path}
    problems: list = field(default_factory=list)  # e.g. Liberty units that differ from the SDC's (ns, pF)

    @property
    def ok(self) -> bool:
        if self.exit_code != 0 or not self.setup or not self.hold:
            return False
        names = set(self.setup) | set(self.hold) | set(self.slew) | set(self.cap)
        if not all(n in d for n in names for d in (self.setup, self.hold, self.slew, self.cap)):
            return False
        return (all(v >= 0 for v in self.setup.values()) and all(v >= 0 for v in self.hold.values())
                and all(v[3] >= 0 for v in self.slew.values()) and all(v[3] >= 0 for v in self.cap.values()))

    def summary(self) -> dict:
        return {"ok": self.ok, "setup_ns": self.setup, "hold_ns": self.hold,
                "max_slew": self.slew, "max_capacitance": self.cap,
                "endpoints": self.endpoints, "problems": self.problems, "exit_code": self.exit_code,
                "log": str(self.log)}


def sta_script(spec: BlockSpec, libs: dict, netlist: Path, sdc: Path, spef: dict) -> str:
    L = [f"# {spec.design}: generated by itsel.block.sta_script -- do not edit",
         f"define_corners {' '.join(c.name for c in spec.corners)}"]
    for c in spec.corners:
        L.append(f"read_liberty -corner {c.name} {libs[c.liberty]}")
    L += [f"read_verilog {netlist}", f"link_design {spec.design}", f"read_sdc {sdc}"]
    for c in spec.corners:
        L.append(f"read_spef -corner {c.name} {spef[c.name]}")
    for c in spec.corners:
        for kind, pd in (("setup", "max"), ("hold", "min")):
            L += [f"puts \"ITSEL-BEGIN {c.name} {kind}\"",
                  f"report_checks -scenes {c.name} -path_delay {pd} -group_path_count 1 -format json",
                  f"puts \"ITSEL-END {c.name} {kind}\""]
        L += [f"puts \"ITSEL-BEGIN {c.name} limits\"",
              f"report_check_types -scenes {c.name} -max_slew -max_capacitance -digits 6",
              f"puts \"ITSEL-END {c.name} limits\""]
    L.append("report_checks -path_delay min_max -fields {slew capacitance} -digits 4")
    return "\n".join(L) + "\n"


def _sections(text: str) -> dict:
    return {(a, b): body for a, b, body in
            re.findall(r"^ITSEL-BEGIN (\S+) (\S+)\n(.*?)^ITSEL-END \1 \2$", text, re.S | re.M)}


def run_sta(spec: BlockSpec, libs: dict, netlist: Path, sdc: Path, spef: dict, out: Path,
            name: str = "sta") -> StaResult:
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    script = out / f"{name}.tcl"
    script.write_text(sta_script(spec, {k: Path(v).resolve() for k, v in libs.items()}, Path(netlist).resolve(),
                                 Path(sdc).resolve(), {k: Path(v).resolve() for k, v in spef.items()}))
    log = out / f"{name}.log"
    p = _run([_tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], out, log)
    text = log.read_text()
    res = StaResult(script=script, log=log, exit_code=p.returncode)
    if re.search(r"^Error", text, re.M):
        res.exit_code = res.exit_code or 1
    res.problems = re.findall(r"^Warning.*does not match library.*$", text, re.M)  # SDC units != Liberty units
    if res.problems:
        res.exit_code = res.exit_code or 1
    sec = _sections(text)
    for c in spec.corners:
        for kind in ("setup", "hold"):
            body = sec.get((c.name, kind))
            if body is None:
                continue
            try:
                js = json.loads(body[body.index("{"):])
            except (ValueError, json.JSONDecodeError):
                res.exit_code = res.exit_code or 1
                continue
            paths = js.get("checks", [])
            if not paths:
                continue  # unconstrained: leaves the corner without a slack -> not ok
            worst = min(paths, key=lambda q: q["slack"])
            getattr(res, kind)[c.name] = round(float(worst["slack"]) * 1e9, 6)  # json times are in seconds
            res.endpoints.setdefault(c.name, {})[kind] = worst.get("endpoint")
        lim = sec.get((c.name, "limits"), "")
        for title, d in (("max slew", res.slew), ("max capacitance", res.cap)):
            w = _worst_limit(lim, title)
            if w is not None:
                d[c.name] = w
    return res


def _worst_limit(text: str, title: str):
    """(pin, limit, value, slack) of the first (worst) row of a report_check_types section."""
    m = re.search(rf"^{title}\s*\n\s*\nPin .*\n-+\n(\S+)\s+{_NUM}\s+{_NUM}\s+{_NUM} \((?:MET|VIOLATED)\)",
                  text, re.M)
    if not m:
        return None
    return (m.group(1), float(m.group(2)), float(m.group(3)), float(m.group(4)))


# ---------------------------------------------------------------------------
# constraints actually handed to the tools
# ---------------------------------------------------------------------------
def check_constraints(spec: BlockSpec, sdc: Path, pnr_tcl: Path, sta_tcl: Path) -> list[str]:
    """Compare the SDC in use and the corner / Liberty / RC lines of the OpenROAD
    and OpenSTA scripts in use with the spec.  Empty list: they agree."""
    bad = [f"{sdc.name}: {b}" for b in compare_sdc(spec, Path(sdc).read_text())]
    pnr, sta = Path(pnr_tcl).read_text(), Path(sta_tcl).read_text()
    sdc_res = str(Path(sdc).resolve())
    for name, text in (("OpenROAD", pnr), ("OpenSTA", sta)):
        reads = re.findall(r"^read_sdc (\S+)$", text, re.M)
        if [str(Path(r).resolve()) for r in reads] != [sdc_res]:
            bad.append(f"{name} reads SDC {reads}, not {sdc_res}")
        if re.search(r"^\s*(set_timing_derate|set_max_transition|set_max_capacitance|set_load|create_clock)",
                     text, re.M):
            bad.append(f"{name} script sets constraints outside the SDC")
        m = re.search(r"^define_corners (.+)$", text, re.M)
        if not m or m.group(1).split() != [c.name for c in spec.corners]:
            bad.append(f"{name}: define_corners {m.group(1) if m else None} != spec corners")
        libs = dict(re.findall(r"^read_liberty -corner (\S+) (\S+)$", text, re.M))
        for c in spec.corners:
            lib = libs.get(c.name)
            if lib is None or not Path(lib).name.endswith(f"_{c.liberty}.lib"):
                bad.append(f"{name}: corner {c.name} reads Liberty {lib}, spec pairs it with {c.liberty}")
        if set(libs) != {c.name for c in spec.corners}:
            bad.append(f"{name}: Liberty corners {sorted(libs)}")
    # RC: which SPEF was written with which setting (OpenROAD), read for which corner (OpenSTA)
    written: dict[str, dict] = {}
    for blk in re.findall(r"^define_process_corner -ext_model_index (\d+) \S+\n"
                          r"extract_parasitics -ext_model_file (\S+)\n"
                          r"adjust_rc -res_factor (\S+) -cc_factor (\S+) -gndc_factor (\S+)\n"
                          r"write_spef (\S+)$", pnr, re.M):
        idx, rules, r, cc, g, spf = blk
        written[str(Path(spf).resolve())] = {"model_index": int(idx), "rules": Path(rules).name,
                                             "res_factor": float(r), "cc_factor": float(cc),
                                             "gndc_factor": float(g)}
    reads = dict(re.findall(r"^read_spef -corner (\S+) (\S+)$", sta, re.M))
    if set(reads) != {c.name for c in spec.corners}:
        bad.append(f"OpenSTA: SPEF corners {sorted(reads)} != spec corners")
    for c in spec.corners:
        spf = reads.get(c.name)
        got = written.get(str(Path(spf).resolve())) if spf else None
        want = {"model_index": c.rc.model_index, "rules": Path(c.rc.rules).name, "res_factor": c.rc.res_factor,
                "cc_factor": c.rc.cc_factor, "gndc_factor": c.rc.gndc_factor}
        if got is None:
            bad.append(f"corner {c.name}: SPEF {spf} was not written by the OpenROAD script")
        elif got != want:
            bad.append(f"corner {c.name}: SPEF extracted with {got}, spec pairs it with {c.rc.name} {want}")
    return bad


# ---------------------------------------------------------------------------
# the whole block
# ---------------------------------------------------------------------------
@dataclass
class ChainResult:
    spec: BlockSpec
    out_dir: Path
    runtime_s: float = 0.0
    sdc: Path | None = None
    gds: Path | None = None
    lvs_cdl: Path | None = None
    views_used: dict = field(default_factory=dict)  # cell -> {gds, lef, cdl, lib: {corner: path}}
    netlist_problems: list = field(default_factory=list)
    constraint_problems: list = field(default_factory=list)
    pnr: PnrResult | None = None
    drc: object = None  # itsel.signoff.DrcResult
    lvs: object = None  # itsel.signoff.LvsResult
    sta: StaResult | None = None
    gates: dict = field(default_factory=dict)  # gate -> True/False (missing: not reached)
    times: dict = field(default_factory=dict)  # stage -> seconds

    @property
    def ok(self) -> bool:
        return all(self.gates.get(g) is True for g in GATES)

    def failed(self) -> list[str]:
        return [g for g in GATES if self.gates.get(g) is not True]

    def summary(self) -> dict:
        return {
            "design": self.spec.design, "spec": str(self.spec.path), "ok": self.ok,
            "gates": {g: self.gates.get(g) for g in GATES}, "runtime_s": round(self.runtime_s, 1),
            "times_s": {k: round(v, 1) for k, v in self.times.items()},
            "gds": str(self.gds) if self.gds else None,
            "netlist_problems": self.netlist_problems, "constraint_problems": self.constraint_problems,
            "pnr": self.pnr.summary() if self.pnr else None,
            "drc": self.drc.summary() if self.drc else None,
            "lvs": self.lvs.summary() if self.lvs else None,
            "sta": self.sta.summary() if self.sta else None,
        }

    def check(self) -> "ChainResult":
        """Raise GateFailed for the first gate that failed (or was not reached)."""
        for g in GATES:
            if self.gates.get(g) is not True:
                raise GateFailed(g, _why(self, g), self)
        return self


def _why(r: ChainResult, g: str) -> str:
    if g not in r.gates:
        return "not reached (an earlier stage failed)"
    if g == "netlist":
        return "; ".join(r.netlist_problems)
    if g == "constraints":
        return "; ".join(r.constraint_problems[:10])
    if g == "route":
        p = r.pnr
        return (f"OpenROAD exit {p.exit_code}, {p.route_violations} route violations, "
                f"placement_ok={p.placement_ok} {'; '.join(p.gaps[:3])}; see {p.log}")
    if g == "drc":
        return f"{r.drc.total} kit DRC violations {r.drc.counts}; see {r.drc.report}"
    if g == "lvs":
        return f"kit LVS mismatch {r.lvs.mismatches[:5]}; see {r.lvs.lvsdb}"
    if g == "sta":
        s = r.sta
        return (f"OpenSTA exit {s.exit_code} {'; '.join(s.problems)}; "
                f"worst slack (ns) setup {s.setup} hold {s.hold}; worst max-slew check {s.slew}, "
                f"max-capacitance check {s.cap}; see {s.log}")
    return "?"


def lvs_cdl(routed_cdl: Path, master_cdls: list[Path], out: Path) -> Path:
    """The schematic for the kit LVS: OpenROAD's ``write_cdl -include_fillers``
    netlist (instances only) followed by our cells' subcircuits."""
    parts = [Path(routed_cdl).read_text().rstrip() + "\n"]
    for m in master_cdls:
        parts.append(f"\n* ---- {Path(m).name}\n" + Path(m).read_text().rstrip() + "\n")
    out.write_text("".join(parts))
    return out


def pins_to_pin_purpose(gds: Path, out: Path) -> Path:
    """Copy any shapes on the LEF/DEF pin datatype 16 to the kit pin purpose 2
    (KLayout's default LEF/DEF mapping); a no-op for the kit map's own output."""
    import klayout.db as db

    ly = db.Layout()
    ly.read(str(gds))
    for li in list(ly.layer_indexes()):
        info = ly.get_info(li)
        if info.datatype == 16:
            dst = ly.layer(info.layer, 2)
            for c in ly.each_cell():
                c.shapes(dst).insert(c.shapes(li))
    ly.write(str(out))
    return out


def run_chain(kit: Kit, cell_views: dict, out_dir: Path, spec_path: Path = DEFAULT_SPEC,
              threads: int | None = None) -> ChainResult:
    """Spec -> SDC -> OpenROAD -> merged GDS -> kit DRC, kit LVS, OpenSTA (typ, slow).
    Every gate's result is in the returned ChainResult (``.check()`` raises).
    ``threads``: OpenROAD threads (default: the spec's route.threads)."""
    from .signoff import run_drc, run_lvs

    t_all = time.monotonic()
    spec = load_spec(spec_path)
    views = _check_views(spec, cell_views)
    out = Path(out_dir).resolve()
    if out.exists() and any(out.iterdir()):
        if not ((out / "summary.json").is_file() or (out / "pnr").is_dir()):
            raise ItselError(f"{out} is not empty and not an earlier block run: refusing to clear it")
        shutil.rmtree(out)
    out.mkdir(parents=True, exist_ok=True)
    res = ChainResult(spec=spec, out_dir=out, views_used=views)

    def done():
        res.runtime_s = time.monotonic() - t_all
        (out / "summary.json").write_text(json.dumps(res.summary(), indent=2) + "\n")
        return res

    res.netlist_problems = check_chain_netlist(spec, spec.netlist.read_text())
    res.gates["netlist"] = not res.netlist_problems
    res.sdc = out / f"{spec.design}.sdc"
    res.sdc.write_text(write_sdc(spec))

    t = time.monotonic()
    res.pnr = run_pnr(spec, views, kit, out / "pnr", res.sdc, threads)
    res.times["pnr"] = time.monotonic() - t
    res.gates["route"] = res.pnr.ok
    if res.pnr.exit_code != 0:
        return done()
    routed_problems = check_chain_netlist(spec, res.pnr.netlist.read_text(), supplies=("VDD", "VSS"))
    if routed_problems:
        res.netlist_problems += [f"routed netlist: {p}" for p in routed_problems]
        res.gates["netlist"] = False

    # timing
    t = time.monotonic()
    res.sta = run_sta(spec, views[spec.latch]["lib"], res.pnr.netlist, res.sdc, res.pnr.spef, out / "sta")
    res.times["sta"] = time.monotonic() - t
    res.gates["sta"] = res.sta.ok
    res.constraint_problems = check_constraints(spec, res.sdc, res.pnr.script, res.sta.script)
    res.gates["constraints"] = not res.constraint_problems

    # layout: merge, DRC, LVS
    t = time.monotonic()
    raw = merge_gds(res.pnr.def_file, res.pnr.lefs, [views[spec.latch]["gds"], views[spec.tapcap]["gds"]],
                    kit.layer_map, spec.design, out / f"{spec.design}_merged.gds")
    res.gds = pins_to_pin_purpose(raw, out / f"{spec.design}.gds")
    res.times["merge"] = time.monotonic() - t
    t = time.monotonic()
    res.drc = run_drc(kit, res.gds, spec.design, out / "drc")
    res.times["drc"] = time.monotonic() - t
    res.gates["drc"] = res.drc.clean
    t = time.monotonic()
    res.lvs_cdl = lvs_cdl(res.pnr.cdl, [views[spec.latch]["cdl"], views[spec.tapcap]["cdl"]],
                          out / f"{spec.design}_lvs.cdl")
    res.lvs = run_lvs(kit, res.gds, res.lvs_cdl, spec.design, out / "lvs")
    res.times["lvs"] = time.monotonic() - t
    res.gates["lvs"] = res.lvs.match
    return done()


def _report(res: ChainResult) -> str:
    s = res.summary()
    lines = [f"{res.spec.design}: {'PASS' if res.ok else 'FAIL'} in {s['runtime_s']} s  ({res.out_dir})"]
    for g in GATES:
        v = res.gates.get(g)
        lines.append(f"  {g:12s} {'pass' if v else ('FAIL' if v is False else 'not reached')}"
                     + ("" if v else f"  {_why(res, g)}"))
    if res.sta and res.sta.setup:
        for c in res.spec.corners:
            lines.append(f"  {c.name:5s} setup {res.sta.setup.get(c.name)} ns  hold {res.sta.hold.get(c.name)} ns")
    return "\n".join(lines)


def main_chain(build_root: Path, jobs: int = 4, spec_path: Path = DEFAULT_SPEC,
               out_dir: Path | None = None) -> int:
    """``itsel chain``: the block from the cells in build_root (build/CELL/...),
    into build_root/block; prints the gates, returns 0 when all pass."""
    build_root = Path(build_root)
    try:
        kit = Kit.find()
        res = run_chain(kit, cell_views_from_build(build_root), Path(out_dir or build_root / "block"),
                        Path(spec_path), threads=jobs)
    except ItselError as e:
        print(f"error: {e}")
        return 1
    print(_report(res))
    return 0 if res.ok else 1


def main(argv=None) -> int:
    import argparse

    ap = argparse.ArgumentParser(prog="python -m itsel.block", description="place, route and sign off the ITSEL chain")
    ap.add_argument("--build", default=str(REPO / "build"), help="build tree with build/CELL/ views")
    ap.add_argument("--out", default=None, help="run folder (default BUILD/block)")
    ap.add_argument("--spec", default=str(DEFAULT_SPEC))
    ap.add_argument("--jobs", type=int, default=4, help="OpenROAD threads")
    a = ap.parse_args(argv)
    return main_chain(Path(a.build), a.jobs, Path(a.spec), Path(a.out) if a.out else None)


if __name__ == "__main__":
    raise SystemExit(main())
