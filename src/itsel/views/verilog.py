"""Verilog view with a specify block whose numbers come from the Liberty.

``write_verilog(cell, libs, path)`` writes one module:
  * behaviour from the cell's kind and pin roles (never from pin names): a
    ``latch`` is transparent while its ``enable`` pin is high (the function of
    the cell's own model cells/<cell>/<cell>.v); a ``flop`` captures ``data`` on
    the rising edge of ``clock`` and, when it has a ``clear`` pin, is cleared
    asynchronously while clear is low; outputs with role ``q`` carry the stored
    value, ``qn`` its complement.  The Liberty's ``latch`` group (enable,
    data_in) and its output pins are checked against the CellSpec;
  * ``specify``, generic by Liberty timing type (every arc of the typ Liberty):
      combinational             (A => Y)
      rising_edge/falling_edge  (posedge|negedge CK => (Q +: D))  (qn: -:)
      clear/preset              (negedge|posedge R => (Q +: 1'b0|1'b1)), the edge
                                from the timing sense and the output's direction
      setup_*/hold_*            $setuphold(edge CK, edge D, setup, hold) per D
                                edge ($setup / $hold when only one is given)
      recovery_*/removal_*      $recrem(edge R, edge CK, recovery, removal)
                                ($recovery / $removal when only one is given)
      min_pulse_width           $width(posedge P) from rise_constraint (high
                                pulse), $width(negedge P) from fall_constraint
    each limit a min:typ:max triple.  The arcs a kind needs (latch: the edge
    arc from enable and setup/hold of data; flop: the edge arc from clock,
    setup/hold of data, and with a clear the clear arc and recovery/removal)
    must be in the Liberty (else ItselError), and every arc of the typ Liberty
    must be in the other two; a Liberty without a min_pulse_width arc gets no
    $width (a comment says so and ``VerilogModule.missing`` lists it) -- no
    number is invented.  Negative check limits (the kit latch's hold) are
    written as 0 (stricter), the Liberty value kept in a comment;
  * supply pins (roles power, ground) are ports only under ```ifdef
    USE_POWER_PINS`` (gate-level netlists from synthesis / OpenROAD have no
    supply ports).  A ``tapcap`` (physical only) gets a module with its
    supply ports and no timing, and needs no Liberty.

Triples (documented choice), corner names read from itsel.corners:
  min = the fast corner's Liberty if one is given, else the typ corner's;
  typ = the typ corner (corners.TYP); max = the slow corner (the value at that
  corner, which for a negative hold is numerically the smallest).
Every number is looked up in the Liberty tables at one stated operating point
(default the kit anchor: input / constrained-pin slew 0.0966 ns, related-pin slew
0.0966 ns, output load 0.0234 pF) by bilinear interpolation
(itsel.views.liberty.Table.lookup), and written in ns (`timescale 1ns/1ps).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path
from typing import Mapping

from .. import corners
from ..cells import CellSpec
from ..errors import ItselError
from . import liberty as lb


def triple_corners() -> dict[str, str]:
    """min/typ/max -> corner name, from the one corner table: min = fast,
    typ = TYP, max = slow."""
    by_short = {corners.short(n): n for n in corners.names()}
    missing = [k for k in ("fast", "slow") if k not in by_short]
    if missing:
        raise ItselError(f"the corner table has no {' or '.join(missing)} corner")
    return {"min": by_short["fast"], "typ": corners.TYP, "max": by_short["slow"]}


@dataclass(frozen=True)
class OperatingPoint:
    slew: float = 0.0966  # ns, input (and constrained-pin) transition
    load: float = 0.0234  # pF, output load
    related_slew: float = 0.0966  # ns, related (clock) pin transition for checks


KIT_ANCHOR = OperatingPoint()


@dataclass(frozen=True)
class Triple:
    min: float
    typ: float
    max: float

    def __str__(self) -> str:
        return f"{_ns(self.min)}:{_ns(self.typ)}:{_ns(self.max)}"

    def clamped(self) -> "Triple":
        return Triple(max(self.min, 0.0), max(self.typ, 0.0), max(self.max, 0.0))


def _ns(v: float) -> str:
    return f"{v:.4f}"


# --------------------------------------------------------------------------
# Object model of the module
# --------------------------------------------------------------------------
@dataclass
class PathDelay:
    source: str  # e.g. "A", "posedge CK", "negedge R"
    dest: str  # e.g. "Y", "(Q +: D)", "(Q +: 1'b0)"
    rise: Triple
    fall: Triple
    origin: str  # where the numbers came from (a comment)

    def render(self) -> str:
        return f"({self.source} => {self.dest}) = ({self.rise}, {self.fall});"


@dataclass
class TimingCheck:
    """A timing check with one or two limits ($setuphold, $recrem).  Verilog
    checks are written with non-negative limits: a negative Liberty value
    (e.g. the kit latch's hold) is written as 0, which is the stricter check;
    the Liberty triples stay in ``liberty`` and in the comment above the check."""
    task: str  # $setup | $hold | $setuphold | $recovery | $removal | $recrem | $width
    args: tuple[str, ...]  # the events, in Verilog order
    liberty: tuple[Triple, ...]  # one triple per limit, in Verilog order
    origin: str

    @property
    def limits(self) -> tuple[Triple, ...]:
        return tuple(t.clamped() for t in self.liberty)

    @property
    def limit(self) -> Triple:
        """The first (for one-limit checks the only) limit."""
        return self.limits[0]

    def render(self) -> str:
        return f"{self.task}({', '.join(self.args)}, {', '.join(map(str, self.limits))});"


@dataclass
class VerilogModule:
    name: str
    inputs: list[str]
    outputs: list[str]
    power: list[str]  # under `ifdef USE_POWER_PINS
    body: list[str]  # behaviour lines
    paths: list[PathDelay] = field(default_factory=list)
    checks: list[TimingCheck] = field(default_factory=list)
    header: list[str] = field(default_factory=list)  # comment lines
    missing: list[str] = field(default_factory=list)  # checks the Liberty gives no value for

    def render(self) -> str:
        ports = self.inputs + self.outputs
        out = [f"// {h}" if h else "//" for h in self.header]
        out += ["`timescale 1ns/1ps", "`celldefine", f"module {self.name} ({', '.join(ports)}"]
        if self.power:
            sep = ", " if ports else ""
            out += ["`ifdef USE_POWER_PINS", f"  {sep}{', '.join(self.power)}", "`endif"]
        out.append(");")
        if self.inputs:
            out.append(f"  input {', '.join(self.inputs)};")
        if self.outputs:
            out.append(f"  output {', '.join(self.outputs)};")
        if self.power:
            out += ["`ifdef USE_POWER_PINS", f"  inout {', '.join(self.power)};", "`endif"]
        out += [f"  {b}" for b in self.body]
        if self.paths or self.checks:
            out.append("  specify")
            for p in self.paths:
                out += [f"    // {p.origin}", f"    {p.render()}"]
            for c in self.checks:
                note = ("" if c.limits == c.liberty else
                        f" (Liberty {', '.join(map(str, c.liberty))}; negative -> 0)")
                out += [f"    // {c.origin}{note}", f"    {c.render()}"]
            for m in self.missing:
                out.append(f"    // not written, no Liberty value: {m}")
            out.append("  endspecify")
        out += ["endmodule", "`endcelldefine", ""]
        return "\n".join(out)


@dataclass
class VerilogResult:
    path: Path
    module: VerilogModule
    corners: dict[str, str]  # min/typ/max -> corner (library name)
    point: OperatingPoint


# --------------------------------------------------------------------------
# Liberty look-ups
# --------------------------------------------------------------------------
def _templates(lib: lb.Library) -> dict[str, lb.Template]:
    return {t.name: t for t in lib.templates}


def _lookup(lib: lb.Library, tab: lb.Table, pt: OperatingPoint, what: str) -> float:
    """Look a table up at ``pt``, mapping each index by the template's variable."""
    tpl = _templates(lib).get(tab.template)
    if tpl is None:
        raise ItselError(f"{lib.name}: {what}: table template {tab.template!r} is not defined, "
                         f"so its index variables are unknown")
    variables = tpl.variables
    vals = {"input_net_transition": pt.slew, "input_transition_time": pt.slew,
            "constrained_pin_transition": pt.slew, "related_pin_transition": pt.related_slew,
            "total_output_net_capacitance": pt.load}
    try:
        xs = [vals[v] for v in variables[:2 if tab.index_2 else 1]]
    except KeyError as e:
        raise ItselError(f"{lib.name}: {what}: table variable {e} is not supported") from None
    v = tab.lookup(*xs)
    if not math.isfinite(v):
        raise ItselError(f"{lib.name}: {what}: no finite value at {dict(zip(variables, xs))}")
    return v


def lookup_arc(lib: lb.Library, cell: str, pin: str, related: str, timing_type: str, kind: str,
               point: OperatingPoint = KIT_ANCHOR) -> float:
    """One Liberty table value of ``cell``/``pin`` (arc from ``related`` of
    ``timing_type``; ``kind`` e.g. cell_rise, rise_constraint) at ``point``."""
    return _table_value(lib, cell, pin, related, timing_type, kind, point)


def lookup_table(lib: lb.Library, tab: lb.Table, point: OperatingPoint = KIT_ANCHOR,
                 what: str = "table") -> float:
    """Any table of ``lib`` at ``point`` (index variables from its template)."""
    return _lookup(lib, tab, point, what)


def _cell(lib: lb.Library, name: str) -> lb.Cell:
    return lib.cell(name)


def _arc(lib: lb.Library, cell: str, pin: str, related: str, ttype: str) -> lb.Timing:
    return _cell(lib, cell).pin(pin).timing(related, ttype)


def _table_value(lib, cell, pin, related, ttype, kind, pt) -> float:
    t = _arc(lib, cell, pin, related, ttype)
    if kind not in t.tables:
        raise ItselError(f"{lib.name}: {cell}/{pin}: {ttype} arc from {related} has no {kind}")
    return _lookup(lib, t.tables[kind], pt, f"{cell}/{pin} {ttype} {kind}")


def _choose(libs: Mapping[str, lb.Library] | lb.Library) -> dict[str, lb.Library]:
    if isinstance(libs, lb.Library):
        return {"min": libs, "typ": libs, "max": libs}
    tc = triple_corners()
    if tc["typ"] not in libs or tc["max"] not in libs:
        raise ItselError(f"write_verilog needs the {tc['typ']} and {tc['max']} Liberty "
                         f"(given: {', '.join(libs) or 'none'})")
    return {"min": libs.get(tc["min"], libs[tc["typ"]]), "typ": libs[tc["typ"]], "max": libs[tc["max"]]}


# --------------------------------------------------------------------------
# behaviour from kind and roles
# --------------------------------------------------------------------------
TIMED_KINDS = ("latch", "flop")


def _role(cell: CellSpec, role: str) -> str:
    return cell.pin_by_role(role)


def _out_lines(cell: CellSpec) -> list[str]:
    lines = [f"buf b_q ({_role(cell, 'q')}, q_int);"]
    if cell.has_role("qn"):
        lines.append(f"not b_qn ({_role(cell, 'qn')}, q_int);")
    return lines


def behaviour(cell: CellSpec) -> list[str]:
    """Behaviour lines of a latch or flop, from its pin roles."""
    d = _role(cell, "data")
    if cell.kind == "latch":
        en = _role(cell, "enable")
        return [f"reg q_int;  // transparent while {en} is high, holds on its falling edge",
                f"always @({d} or {en})", f"  if ({en}) q_int = {d};", *_out_lines(cell)]
    if cell.kind == "flop":
        ck = _role(cell, "clock")
        if cell.has_role("clear"):
            clr = _role(cell, "clear")
            return [f"reg q_int;  // captures {d} on the rising edge of {ck}; cleared while {clr} is low",
                    f"always @(posedge {ck} or negedge {clr})",
                    f"  if (!{clr}) q_int <= 1'b0;", f"  else q_int <= {d};", *_out_lines(cell)]
        return [f"reg q_int;  // captures {d} on the rising edge of {ck}",
                f"always @(posedge {ck})", f"  q_int <= {d};", *_out_lines(cell)]
    raise ItselError(f"cell {cell.name}: no Verilog behaviour for kind {cell.kind!r}")


def _check_liberty_function(cell: CellSpec, lcell: lb.Cell, lib_name: str, sig_out: list[str]) -> None:
    outs = [p.name for p in lcell.pins if p.direction == "output"]
    if sorted(outs) != sorted(sig_out):
        raise ItselError(f"{lib_name}: outputs {outs} of {cell.name} do not match the cell's pins {cell.pin_names}")
    if cell.kind == "latch":
        if lcell.latch is None:
            raise ItselError(f"{lib_name}: cell {cell.name} has no latch group")
        en, d = lcell.latch.enable.strip(), lcell.latch.data_in.strip()
        if en.startswith("!"):
            raise ItselError(f"{cell.name}: only transparent-high latches are modelled (enable {en})")
        if en != _role(cell, "enable") or d != _role(cell, "data"):
            raise ItselError(f"Liberty latch of {cell.name} (enable {en}, data {d}, outputs "
                             f"{outs}) does not match the cell's pins {cell.pin_names}")
    ff = getattr(lcell, "ff", None)
    if cell.kind == "flop" and ff is not None:
        ck = (getattr(ff, "clocked_on", "") or "").strip()
        d = (getattr(ff, "next_state", "") or "").strip()
        if ck != _role(cell, "clock") or d != _role(cell, "data"):
            raise ItselError(f"Liberty ff of {cell.name} (clocked_on {ck}, next_state {d}) does not "
                             f"match the cell's pins {cell.pin_names}")


# --------------------------------------------------------------------------
# specify, generic by timing type
# --------------------------------------------------------------------------
def _edge(rising: bool) -> str:
    return "posedge" if rising else "negedge"


def _required_arcs(cell: CellSpec) -> list[tuple[str, str, str]]:
    """(pin, related, timing type) a kind needs in its Liberty."""
    q = _role(cell, "q")
    d = _role(cell, "data")
    if cell.kind == "latch":
        en = _role(cell, "enable")
        return [(q, en, "rising_edge"), (d, en, "setup_falling"), (d, en, "hold_falling")]
    ck = _role(cell, "clock")
    need = [(q, ck, "rising_edge"), (d, ck, "setup_rising"), (d, ck, "hold_rising")]
    if cell.has_role("clear"):
        clr = _role(cell, "clear")
        need += [(q, clr, "clear"), (clr, ck, "recovery_rising"), (clr, ck, "removal_rising")]
    return need


def _widths(cell: CellSpec) -> list[tuple[str, str]]:
    """(pin, constraint kind) of the pulse widths a kind states: latch: enable
    high; flop: clock high and low, clear low."""
    if cell.kind == "latch":
        return [(_role(cell, "enable"), "rise_constraint")]
    ck = _role(cell, "clock")
    out = [(ck, "rise_constraint"), (ck, "fall_constraint")]
    if cell.has_role("clear"):
        out.append((_role(cell, "clear"), "fall_constraint"))
    return out


CHECK_PAIRS = {"setup": ("hold", "$setuphold", "$setup", "$hold"),
               "recovery": ("removal", "$recrem", "$recovery", "$removal")}
KNOWN_TYPES = ("combinational", "combinational_rise", "combinational_fall", "rising_edge", "falling_edge",
               "clear", "preset", "setup_rising", "setup_falling", "hold_rising", "hold_falling",
               "recovery_rising", "recovery_falling", "removal_rising", "removal_falling", "min_pulse_width")


def specify_items(cell: CellSpec, chosen: dict[str, lb.Library],
                  point: OperatingPoint) -> tuple[list[PathDelay], list[TimingCheck], list[str]]:
    """Path delays, timing checks and 'not written' notes from every arc of
    the typ Liberty (looked up in all three)."""
    lcell = _cell(chosen["typ"], cell.name)
    for pin, rel, tt in _required_arcs(cell):
        lcell.pin(pin).timing(rel, tt)  # raises ItselError: "pin P: no TT arc from R"

    def triple(pin, related, ttype, kind) -> Triple:
        v = {k: _table_value(chosen[k], cell.name, pin, related, ttype, kind, point)
             for k in ("min", "typ", "max")}
        return Triple(v["min"], v["typ"], v["max"])

    for k in ("min", "max"):  # every arc of typ must be in the other corners too
        other = _cell(chosen[k], cell.name)
        for p in lcell.pins:
            for t in p.timings:
                other.pin(p.name).timing(t.related_pin, t.timing_type)

    data = cell.roles.get("data")
    role_of = {p.name: p.role for p in cell.pins}
    paths: list[PathDelay] = []
    checks: list[TimingCheck] = []
    missing: list[str] = []
    widths: list[TimingCheck] = []
    widths_seen: set[tuple[str, str]] = set()
    pairs: dict[tuple, dict[str, tuple[Triple, str]]] = {}
    for p in lcell.pins:
        for t in p.timings:
            tt, rel = t.timing_type, t.related_pin
            kinds = [k for k in ("cell_rise", "cell_fall", "rise_constraint", "fall_constraint") if k in t.tables]
            if tt not in KNOWN_TYPES:
                missing.append(f"{p.name}<-{rel} {tt}: timing type not written to Verilog")
                continue
            if tt.startswith("combinational") or tt in ("rising_edge", "falling_edge", "clear", "preset"):
                got = {k: triple(p.name, rel, tt, k) for k in ("cell_rise", "cell_fall") if k in t.tables}
                if not got:
                    raise ItselError(f"{cell.name}/{p.name}: {tt} arc from {rel} has no cell_rise or cell_fall")
                rise = got.get("cell_rise", got.get("cell_fall"))
                fall = got.get("cell_fall", rise)
                pol = "-" if role_of.get(p.name) == "qn" else "+"
                origin = f"{p.name}<-{rel} {tt}: {', '.join(got)}"
                if tt.startswith("combinational"):
                    paths.append(PathDelay(rel, p.name, rise, fall, origin))
                elif tt in ("rising_edge", "falling_edge"):
                    dest = f"({p.name} {pol}: {data})" if data else p.name
                    paths.append(PathDelay(f"{_edge(tt == 'rising_edge')} {rel}", dest, rise, fall, origin))
                else:
                    out_rises = tt == "preset"
                    positive = (t.timing_sense or "positive_unate") == "positive_unate"
                    in_rises = out_rises if positive else not out_rises
                    value = "1'b1" if out_rises else "1'b0"
                    dest = f"({p.name} {'+' if positive else '-'}: {value})"
                    paths.append(PathDelay(f"{_edge(in_rises)} {rel}", dest, rise, fall, origin))
                continue
            if tt == "min_pulse_width":
                for k in kinds:
                    if k in ("rise_constraint", "fall_constraint"):
                        edge = _edge(k == "rise_constraint")
                        widths_seen.add((p.name, k))
                        widths.append(TimingCheck("$width", (f"{edge} {p.name}",), (triple(p.name, rel, tt, k),),
                                                  f"{p.name} min_pulse_width: {k} "
                                                  f"({'high' if k == 'rise_constraint' else 'low'} pulse)"))
                continue
            # setup/hold, recovery/removal: paired per (pin, related, clock edge, pin edge)
            base, _, _ = tt.partition("_")
            family = base if base in CHECK_PAIRS else next(f for f, v in CHECK_PAIRS.items() if v[0] == base)
            for k in kinds:
                if k not in ("rise_constraint", "fall_constraint"):
                    continue
                key = (family, p.name, rel, tt.endswith("_rising"), k)
                pairs.setdefault(key, {})[base] = (triple(p.name, rel, tt, k), f"{p.name}<-{rel} {tt}: {k}")
    for (family, pin, rel, rising, k), got in pairs.items():
        second, both, only_first, only_second = CHECK_PAIRS[family]
        ref = f"{_edge(rising)} {rel}"
        ev = f"{_edge(k == 'rise_constraint')} {pin}"
        origin = "; ".join(got[b][1] for b in (family, second) if b in got)
        if family == "setup":
            # $setuphold(ref, data, setup, hold); $setup(data, ref, s); $hold(ref, data, h)
            if family in got and second in got:
                checks.append(TimingCheck(both, (ref, ev), (got[family][0], got[second][0]), origin))
            elif family in got:
                checks.append(TimingCheck(only_first, (ev, ref), (got[family][0],), origin))
            else:
                checks.append(TimingCheck(only_second, (ref, ev), (got[second][0],), origin))
        else:
            # $recrem / $recovery / $removal(control event, clock event, ...)
            if family in got and second in got:
                checks.append(TimingCheck(both, (ev, ref), (got[family][0], got[second][0]), origin))
            else:
                task, lim = (only_first, got[family][0]) if family in got else (only_second, got[second][0])
                checks.append(TimingCheck(task, (ev, ref), (lim,), origin))
    checks += widths
    for pin, k in _widths(cell):
        if (pin, k) not in widths_seen:  # a Liberty without the pulse-width arc: say so, invent nothing
            edge = _edge(k == "rise_constraint")
            missing.append(f"$width({edge} {pin}): no min_pulse_width {k} of {pin} in {chosen['typ'].name}")
    return paths, checks, missing


# --------------------------------------------------------------------------
# Model from CellSpec + Liberty
# --------------------------------------------------------------------------
def verilog_model(cell: CellSpec, libs: Mapping[str, lb.Library] | lb.Library,
                  point: OperatingPoint = KIT_ANCHOR) -> tuple[VerilogModule, dict[str, str]]:
    timed = cell.kind in TIMED_KINDS
    if not timed and cell.kind != "tapcap":
        raise ItselError(f"cell {cell.name}: no Verilog view for kind {cell.kind!r}")
    # a physical-only cell (tapcap) has no timing: its module needs no Liberty
    chosen = _choose(libs) if timed else {}
    names = {k: v.name for k, v in chosen.items()}
    sig_in = [p.name for p in cell.pins if p.direction == "input" and p.use in ("signal", "clock")]
    sig_out = [p.name for p in cell.pins if p.direction == "output"]
    power = [p.name for p in cell.pins if p.use in ("power", "ground")]
    if timed:
        timing = [f"{cell.name} -- ITSEL cell model with timing (written by itsel.views.verilog).",
                  f"Delays and checks from the Liberty at input slew {point.slew} ns, "
                  f"related-pin slew {point.related_slew} ns, load {point.load} pF;",
                  f"min:typ:max = {names['min']} : {names['typ']} : {names['max']}."]
    else:
        timing = [f"{cell.name} -- ITSEL physical-only cell, no timing (written by itsel.views.verilog)."]
    header = timing + [f"Supply pins {'/'.join(power)} are ports only with `define USE_POWER_PINS."]
    mod = VerilogModule(cell.name, sig_in, sig_out, power, body=[], header=header)
    if not timed:
        return mod, names
    lcell = _cell(chosen["typ"], cell.name)
    _check_liberty_function(cell, lcell, chosen["typ"].name, sig_out)
    mod.body = behaviour(cell)
    mod.paths, mod.checks, mod.missing = specify_items(cell, chosen, point)
    return mod, names


def write_verilog(cell: CellSpec, libs: Mapping[str, lb.Library] | lb.Library, path: Path,
                  point: OperatingPoint = KIT_ANCHOR) -> VerilogResult:
    """Write ``cell``'s Verilog model with its specify block to ``path``.

    ``libs``: corner name -> itsel.views.liberty.Library or Liberty path (needs
    the typ and slow corners of itsel.corners; the fast corner is used for min
    when given), or one Library for all three values."""
    libs = _load(libs)
    mod, names = verilog_model(cell, libs, point)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(mod.render())
    return VerilogResult(path=path, module=mod, corners=names, point=point)


def _load(libs):
    """Accept Library objects or Liberty file paths (read with the ITSEL reader)."""
    if isinstance(libs, lb.Library):
        return libs
    if isinstance(libs, (str, Path)):
        return lb.read_liberty(libs)
    return {k: (v if isinstance(v, lb.Library) else lb.read_liberty(v)) for k, v in libs.items()}
