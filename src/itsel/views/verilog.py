"""Verilog view with a specify block whose numbers come from the Liberty.

``write_verilog(cell, libs, path)`` writes one module:
  * behaviour: for a ``latch`` cell, a transparent-high latch (the function of
    cells/dice_lat_x1/dice_lat_x1.v), with enable and data pins taken from the
    Liberty ``latch`` group and checked against the CellSpec;
  * ``specify``: path delays ``(D => Q)`` (combinational, positive unate) and
    ``(posedge G => (Q +: D))`` (rising_edge arc), and timing checks
    ``$setup``/``$hold`` of D (per D edge) against ``negedge G`` and
    ``$width(posedge G)`` (min_pulse_width), each a min:typ:max triple.
    Path delays and setup/hold must be in the Liberty (else ItselError); a
    Liberty without a min_pulse_width arc gets no $width (a comment says so and
    ``VerilogModule.missing`` lists it) -- no number is invented;
    Negative check limits (the kit latch's hold) are written as 0 (stricter),
    the Liberty value kept in a comment;
  * power pins VDD/VSS are ports only under ```ifdef USE_POWER_PINS`` (gate-level
    netlists from synthesis / OpenROAD have no supply ports).

Triples (documented choice):
  min = the fast corner's Liberty if one is given, else the typ corner's;
  typ = typ_1p20V_25C; max = slow_1p08V_125C (the value at that corner, which
  for a negative hold is numerically the smallest).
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

from ..cells import CellSpec
from ..errors import ItselError
from . import liberty as lb

TYP, SLOW, FAST = "typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"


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


def _ns(v: float) -> str:
    return f"{v:.4f}"


# --------------------------------------------------------------------------
# Object model of the module
# --------------------------------------------------------------------------
@dataclass
class PathDelay:
    source: str  # "D" or "posedge G"
    dest: str  # "Q" or "(Q +: D)"
    rise: Triple
    fall: Triple
    origin: str  # where the numbers came from (a comment)

    def render(self) -> str:
        return f"({self.source} => {self.dest}) = ({self.rise}, {self.fall});"


@dataclass
class TimingCheck:
    """A timing check.  Verilog's $setup/$hold/$width take non-negative limits:
    a negative Liberty value (e.g. the kit latch's hold) is written as 0, which
    is the stricter check; the Liberty triple stays in ``liberty`` and in the
    comment above the check."""
    task: str  # $setup | $hold | $width
    args: tuple[str, ...]  # the events, in Verilog order
    liberty: Triple
    origin: str

    @property
    def limit(self) -> Triple:
        t = self.liberty
        return Triple(max(t.min, 0.0), max(t.typ, 0.0), max(t.max, 0.0))

    def render(self) -> str:
        return f"{self.task}({', '.join(self.args)}, {self.limit});"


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
                note = "" if c.limit == c.liberty else f" (Liberty {c.liberty}; negative -> 0)"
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
    if TYP not in libs or SLOW not in libs:
        raise ItselError(f"write_verilog needs the {TYP} and {SLOW} Liberty "
                         f"(given: {', '.join(libs) or 'none'})")
    return {"min": libs.get(FAST, libs[TYP]), "typ": libs[TYP], "max": libs[SLOW]}


# --------------------------------------------------------------------------
# Model from CellSpec + Liberty
# --------------------------------------------------------------------------
def verilog_model(cell: CellSpec, libs: Mapping[str, lb.Library] | lb.Library,
                  point: OperatingPoint = KIT_ANCHOR) -> tuple[VerilogModule, dict[str, str]]:
    # a physical-only cell (tapcap) has no timing: its module needs no Liberty
    chosen = _choose(libs) if cell.kind == "latch" else {}
    corners = {k: v.name for k, v in chosen.items()}
    sig_in = [p.name for p in cell.pins if p.direction == "input" and p.use in ("signal", "clock")]
    sig_out = [p.name for p in cell.pins if p.direction == "output"]
    power = [p.name for p in cell.pins if p.use in ("power", "ground")]
    if corners:
        timing = [f"{cell.name} -- ITSEL cell model with timing (written by itsel.views.verilog).",
                  f"Delays and checks from the Liberty at input slew {point.slew} ns, "
                  f"related-pin slew {point.related_slew} ns, load {point.load} pF;",
                  f"min:typ:max = {corners['min']} : {corners['typ']} : {corners['max']}."]
    else:
        timing = [f"{cell.name} -- ITSEL physical-only cell, no timing (written by itsel.views.verilog)."]
    header = timing + ["Supply pins VDD/VSS are ports only with `define USE_POWER_PINS."]
    mod = VerilogModule(cell.name, sig_in, sig_out, power, body=[], header=header)
    if cell.kind != "latch":
        return mod, corners
    lcell = _cell(chosen["typ"], cell.name)
    if lcell.latch is None:
        raise ItselError(f"{chosen['typ'].name}: cell {cell.name} has no latch group")
    en, d = lcell.latch.enable.strip(), lcell.latch.data_in.strip()
    outs = [p.name for p in lcell.pins if p.direction == "output"]
    if en not in sig_in or d not in sig_in or len(sig_out) != 1 or outs != sig_out:
        raise ItselError(f"Liberty latch of {cell.name} (enable {en}, data {d}, outputs "
                         f"{outs}) does not match the cell's pins {cell.pin_names}")
    if en.startswith("!"):
        raise ItselError(f"{cell.name}: only transparent-high latches are modelled (enable {en})")
    q = sig_out[0]
    mod.body = [f"reg q_int;  // transparent while {en} is high, holds on its falling edge",
                f"always @({d} or {en})", f"  if ({en}) q_int = {d};", f"buf b0 ({q}, q_int);"]

    def triple(pin, related, ttype, kind, pt=point) -> Triple:
        v = {k: _table_value(chosen[k], cell.name, pin, related, ttype, kind, pt)
             for k in ("min", "typ", "max")}
        return Triple(v["min"], v["typ"], v["max"])

    mod.paths.append(PathDelay(
        d, q, triple(q, d, "combinational", "cell_rise"), triple(q, d, "combinational", "cell_fall"),
        f"{q}<-{d} combinational: cell_rise, cell_fall"))
    mod.paths.append(PathDelay(
        f"posedge {en}", f"({q} +: {d})", triple(q, en, "rising_edge", "cell_rise"),
        triple(q, en, "rising_edge", "cell_fall"), f"{q}<-{en} rising_edge: cell_rise, cell_fall"))
    for edge, kind in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
        mod.checks.append(TimingCheck(
            "$setup", (f"{edge} {d}", f"negedge {en}"), triple(d, en, "setup_falling", kind),
            f"{d}<-{en} setup_falling: {kind}"))
    for edge, kind in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
        mod.checks.append(TimingCheck(
            "$hold", (f"negedge {en}", f"{edge} {d}"), triple(d, en, "hold_falling", kind),
            f"{d}<-{en} hold_falling: {kind}"))
    try:
        mod.checks.append(TimingCheck(
            "$width", (f"posedge {en}",), triple(en, en, "min_pulse_width", "rise_constraint"),
            f"{en} min_pulse_width: rise_constraint (high pulse)"))
    except ItselError as e:  # a Liberty without a pulse-width arc: say so, invent nothing
        mod.missing.append(f"$width(posedge {en}): {e}")
    return mod, corners


def write_verilog(cell: CellSpec, libs: Mapping[str, lb.Library] | lb.Library, path: Path,
                  point: OperatingPoint = KIT_ANCHOR) -> VerilogResult:
    """Write ``cell``'s Verilog model with its specify block to ``path``.

    ``libs``: corner name -> itsel.views.liberty.Library (needs typ_1p20V_25C and
    slow_1p08V_125C; fast_1p32V_m40C is used for min when given), or one Library
    for all three values."""
    libs = _load(libs)
    mod, corners = verilog_model(cell, libs, point)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(mod.render())
    return VerilogResult(path=path, module=mod, corners=corners, point=point)


def _load(libs):
    """Accept Library objects or Liberty file paths (read with the ITSEL reader)."""
    if isinstance(libs, lb.Library):
        return libs
    if isinstance(libs, (str, Path)):
        return lb.read_liberty(libs)
    return {k: (v if isinstance(v, lb.Library) else lb.read_liberty(v)) for k, v in libs.items()}
