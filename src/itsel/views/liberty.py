"""A small Liberty object model: written from objects, read back into them.

Only what ITSEL's cells need (and what the kit's own Liberty uses): a library
with units, thresholds, operating conditions and table templates; cells with
area, leakage (total and per state), a ``latch`` or ``ff`` group (with clear
and preset) and pins; pins with direction, capacitance (with the kit's
rise/fall capacitance ranges), clock flag, function, timing arcs (delay,
transition and constraint tables: combinational, rising/falling_edge, clear,
preset, setup/hold, recovery/removal, min_pulse_width) and internal power
tables.

Units follow the kit's Liberty (libs.ref/sg13g2_stdcell/lib/*.lib): time 1ns,
capacitance 1pF, voltage 1V, current 1uA, leakage 1pW, so internal energy is
in pJ (pF x V^2).  Slews are 20-80 % (slew_derate_from_library 1), delays
50 %-50 %, as in the kit.

``write_liberty(lib, path)`` / ``liberty_text(lib)`` write; ``read_liberty(path)``
/ ``parse_liberty(text)`` read our own files back into the same model (a small
recursive-descent reader of the Liberty group/attribute syntax).
"""
from __future__ import annotations

import bisect
import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

from ..errors import ItselError

TABLE_KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
               "rise_constraint", "fall_constraint")


# ---------------------------------------------------------------------------
# model
# ---------------------------------------------------------------------------
@dataclass
class Template:
    name: str
    kind: str  # lu_table_template | power_lut_template
    variables: list[str]
    indices: list[list[float]]


@dataclass
class Table:
    """A lookup table; ``values[i][j]`` is at (index_1[i], index_2[j]).
    A 1-D table has ``index_2 = None`` and one column."""
    template: str
    index_1: list[float]
    index_2: list[float] | None
    values: list[list[float]]

    def __post_init__(self):
        n2 = len(self.index_2) if self.index_2 else 1
        if len(self.values) != len(self.index_1) or any(len(r) != n2 for r in self.values):
            raise ItselError(f"table {self.template}: values are not {len(self.index_1)} x {n2}")

    def lookup(self, x1: float, x2: float | None = None) -> float:
        """Bilinear interpolation, linear extrapolation beyond the index (as STA does)."""
        i, f1 = _seg(self.index_1, x1)
        if not self.index_2:
            r = self.values
            return r[i][0] + f1 * (r[i + 1][0] - r[i][0]) if len(self.index_1) > 1 else r[0][0]
        j, f2 = _seg(self.index_2, x2 if x2 is not None else self.index_2[0])

        def row(k):
            r = self.values[k]
            return r[j] + f2 * (r[j + 1] - r[j]) if len(self.index_2) > 1 else r[0]

        if len(self.index_1) == 1:
            return row(0)
        return row(i) + f1 * (row(i + 1) - row(i))

    def map(self, fn) -> "Table":
        return replace(self, values=[[fn(v) for v in r] for r in self.values])

    def flat(self) -> list[float]:
        return [v for r in self.values for v in r]


def _seg(index: list[float], x: float) -> tuple[int, float]:
    if len(index) == 1:
        return 0, 0.0
    k = bisect.bisect_right(index, x) - 1
    k = min(max(k, 0), len(index) - 2)
    a, b = index[k], index[k + 1]
    return k, (x - a) / (b - a)


@dataclass
class Timing:
    related_pin: str
    timing_type: str  # combinational | rising_edge | setup_falling | hold_falling ...
    timing_sense: str | None = None  # positive_unate | negative_unate | non_unate
    tables: dict[str, Table] = field(default_factory=dict)  # TABLE_KINDS -> Table
    sdf_edges: str | None = None


@dataclass
class InternalPower:
    related_pin: str | None = None
    when: str | None = None
    rise_power: Table | None = None
    fall_power: Table | None = None


@dataclass
class Pin:
    name: str
    direction: str  # input | output
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    clock: bool = False
    function: str | None = None
    max_capacitance: float | None = None
    min_capacitance: float | None = None
    max_transition: float | None = None
    timings: list[Timing] = field(default_factory=list)
    rise_capacitance_range: tuple[float, float] | None = None
    fall_capacitance_range: tuple[float, float] | None = None
    internal_power: list[InternalPower] = field(default_factory=list)

    def timing(self, related_pin: str, timing_type: str) -> Timing:
        for t in self.timings:
            if t.related_pin == related_pin and t.timing_type == timing_type:
                return t
        raise ItselError(f"pin {self.name}: no {timing_type} arc from {related_pin}")


@dataclass
class Latch:
    iq: str
    iqn: str
    enable: str  # the enable pin's name (the cell's role "enable")
    data_in: str  # the data pin's name (role "data")


@dataclass
class FF:
    """``ff (iq, iqn)`` group: next_state sampled on clocked_on; clear/preset
    are Boolean expressions of the asynchronous pins (e.g. '!RESET_B')."""
    iq: str = "IQ"
    iqn: str = "IQN"
    clocked_on: str = ""
    next_state: str = ""
    clear: str | None = None
    preset: str | None = None


@dataclass
class LeakageState:
    when: str
    value: float  # leakage_power_unit (pW)


@dataclass
class Cell:
    name: str
    area: float
    cell_leakage_power: float
    leakage: list[LeakageState] = field(default_factory=list)
    pins: list[Pin] = field(default_factory=list)
    latch: Latch | None = None
    footprint: str | None = None
    ff: FF | None = None

    def pin(self, name: str) -> Pin:
        for p in self.pins:
            if p.name == name:
                return p
        raise ItselError(f"cell {self.name} has no pin {name}")


@dataclass
class Library:
    name: str
    nom_voltage: float
    nom_temperature: float
    nom_process: float = 1.0
    templates: list[Template] = field(default_factory=list)
    cells: list[Cell] = field(default_factory=list)
    comment: str = "ITSEL upset-hardened cells for IHP SG13G2"
    time_unit: str = "1ns"
    voltage_unit: str = "1V"
    current_unit: str = "1uA"
    leakage_power_unit: str = "1pW"
    pulling_resistance_unit: str = "1kohm"
    capacitive_load_unit: tuple[float, str] = (1.0, "pf")
    slew_lower: float = 20.0
    slew_upper: float = 80.0
    input_threshold: float = 50.0
    output_threshold: float = 50.0
    slew_derate: float = 1.0
    default_max_transition: float | None = None

    def cell(self, name: str) -> Cell:
        for c in self.cells:
            if c.name == name:
                return c
        raise ItselError(f"library {self.name} has no cell {name}")


# ---------------------------------------------------------------------------
# writer
# ---------------------------------------------------------------------------
def _num(v: float) -> str:
    if v == 0:
        return "0"
    return f"{v:.6g}"


def _q(s: str) -> str:
    return '"' + s + '"'


class _W:
    def __init__(self):
        self.lines: list[str] = []
        self.ind = 0

    def line(self, s: str) -> None:
        self.lines.append("  " * self.ind + s)

    def attr(self, k: str, v) -> None:
        if isinstance(v, bool):
            v = "true" if v else "false"
        elif isinstance(v, (int, float)):
            v = _num(float(v))
        self.line(f"{k} : {v};")

    def open(self, head: str) -> None:
        self.line(head + " {")
        self.ind += 1

    def close(self) -> None:
        self.ind -= 1
        self.line("}")


def _write_table(w: _W, kind: str, t: Table) -> None:
    w.open(f"{kind} ({t.template})")
    w.line(f'index_1 ("{", ".join(_num(x) for x in t.index_1)}");')
    if t.index_2:
        w.line(f'index_2 ("{", ".join(_num(x) for x in t.index_2)}");')
    if t.index_2:
        rows = ['"' + ", ".join(_num(v) for v in r) + '"' for r in t.values]
    else:  # a 1-D table is one string
        rows = ['"' + ", ".join(_num(r[0]) for r in t.values) + '"']
    w.line("values ( \\")
    w.ind += 1
    for k, r in enumerate(rows):
        w.line(r + (", \\" if k < len(rows) - 1 else " \\"))
    w.ind -= 1
    w.line(");")
    w.close()


def liberty_text(lib: Library) -> str:
    w = _W()
    w.open(f"library ({lib.name})")
    w.attr("comment", _q(lib.comment))
    w.attr("delay_model", "table_lookup")
    w.attr("time_unit", _q(lib.time_unit))
    w.attr("voltage_unit", _q(lib.voltage_unit))
    w.attr("current_unit", _q(lib.current_unit))
    w.attr("leakage_power_unit", _q(lib.leakage_power_unit))
    w.attr("pulling_resistance_unit", _q(lib.pulling_resistance_unit))
    w.line(f"capacitive_load_unit ({_num(lib.capacitive_load_unit[0])},{lib.capacitive_load_unit[1]});")
    for edge in ("rise", "fall"):
        w.attr(f"slew_lower_threshold_pct_{edge}", lib.slew_lower)
        w.attr(f"slew_upper_threshold_pct_{edge}", lib.slew_upper)
    for edge in ("rise", "fall"):
        w.attr(f"input_threshold_pct_{edge}", lib.input_threshold)
        w.attr(f"output_threshold_pct_{edge}", lib.output_threshold)
    w.attr("slew_derate_from_library", lib.slew_derate)
    w.attr("nom_process", lib.nom_process)
    w.attr("nom_temperature", lib.nom_temperature)
    w.attr("nom_voltage", lib.nom_voltage)
    w.attr("default_cell_leakage_power", 0)
    w.attr("default_fanout_load", 1)
    w.attr("default_inout_pin_cap", 0.006)
    w.attr("default_input_pin_cap", 0.006)
    w.attr("default_output_pin_cap", 0)
    w.attr("default_leakage_power_density", 0)
    if lib.default_max_transition is not None:
        w.attr("default_max_transition", lib.default_max_transition)
    w.open(f"operating_conditions ({lib.name})")
    w.attr("process", lib.nom_process)
    w.attr("temperature", lib.nom_temperature)
    w.attr("voltage", lib.nom_voltage)
    w.close()
    w.attr("default_operating_conditions", lib.name)
    for t in lib.templates:
        w.open(f"{t.kind} ({t.name})")
        for k, v in enumerate(t.variables, 1):
            w.attr(f"variable_{k}", v)
        for k, idx in enumerate(t.indices, 1):
            w.line(f'index_{k} ("{", ".join(_num(x) for x in idx)}");')
        w.close()
    for c in lib.cells:
        _write_cell(w, c)
    w.close()
    return "\n".join(w.lines) + "\n"


def _write_cell(w: _W, c: Cell) -> None:
    w.open(f"cell ({c.name})")
    w.attr("area", c.area)
    if c.footprint:
        w.attr("cell_footprint", _q(c.footprint))
    w.attr("cell_leakage_power", c.cell_leakage_power)
    for s in c.leakage:
        w.open("leakage_power ()")
        w.attr("value", s.value)
        w.attr("when", _q(s.when))
        w.close()
    if c.latch:
        w.open(f'latch ("{c.latch.iq}", "{c.latch.iqn}")')
        w.attr("enable", _q(c.latch.enable))
        w.attr("data_in", _q(c.latch.data_in))
        w.close()
    if c.ff:
        w.open(f'ff ("{c.ff.iq}", "{c.ff.iqn}")')
        w.attr("clocked_on", _q(c.ff.clocked_on))
        w.attr("next_state", _q(c.ff.next_state))
        if c.ff.clear:
            w.attr("clear", _q(c.ff.clear))
        if c.ff.preset:
            w.attr("preset", _q(c.ff.preset))
        w.close()
    for p in c.pins:
        w.open(f"pin ({p.name})")
        w.attr("direction", p.direction)
        if p.clock:
            w.attr("clock", True)
        for k in ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition",
                  "min_capacitance", "max_capacitance"):
            v = getattr(p, k)
            if v is not None:
                w.attr(k, v)
        for k in ("rise_capacitance_range", "fall_capacitance_range"):
            v = getattr(p, k)
            if v is not None:
                w.line(f"{k} ({_num(v[0])}, {_num(v[1])});")
        if p.function:
            w.attr("function", _q(p.function))
        for t in p.timings:
            w.open("timing ()")
            w.attr("related_pin", _q(t.related_pin))
            if t.sdf_edges:
                w.attr("sdf_edges", t.sdf_edges)
            if t.timing_sense:
                w.attr("timing_sense", t.timing_sense)
            w.attr("timing_type", t.timing_type)
            for kind in TABLE_KINDS:
                if kind in t.tables:
                    _write_table(w, kind, t.tables[kind])
            w.close()
        for ip in p.internal_power:
            w.open("internal_power ()")
            if ip.related_pin:
                w.attr("related_pin", _q(ip.related_pin))
            if ip.when:
                w.attr("when", _q(ip.when))
            if ip.rise_power:
                _write_table(w, "rise_power", ip.rise_power)
            if ip.fall_power:
                _write_table(w, "fall_power", ip.fall_power)
            w.close()
        w.close()
    w.close()


def write_liberty(lib: Library, path: Path | str) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty_text(lib))
    return path


# ---------------------------------------------------------------------------
# reader (generic group tree, then the model)
# ---------------------------------------------------------------------------
@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict[str, str] = field(default_factory=dict)  # simple attributes
    complex: list[tuple[str, list[str]]] = field(default_factory=list)  # name (args);
    groups: list["Group"] = field(default_factory=list)

    def sub(self, kind: str) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind]

    def cplx(self, name: str) -> list[str] | None:
        for k, a in self.complex:
            if k == name:
                return a
        return None


_TOK = re.compile(r'\s*(?:(/\*.*?\*/)|(//[^\n]*)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)


def _tokens(text: str) -> list[str]:
    out: list[str] = []
    pos = 0
    n = len(text)
    while pos < n:
        m = _TOK.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip() == "":
                break
            raise ItselError(f"Liberty: cannot read near {text[pos:pos + 40]!r}")
        pos = m.end()
        if m.group(1) or m.group(2) or m.group(4):
            continue
        tok = m.group(3) or m.group(5) or m.group(6)
        if tok:
            out.append(tok)
    return out


def _unq(s: str) -> str:
    return s[1:-1] if len(s) >= 2 and s[0] == '"' and s[-1] == '"' else s


def parse_liberty_groups(text: str) -> Group:
    toks = _tokens(text)
    k = 0

    def parse_group_body(g: Group) -> None:
        nonlocal k
        while k < len(toks):
            t = toks[k]
            if t == "}":
                k += 1
                return
            name = t
            k += 1
            if k >= len(toks):
                raise ItselError(f"Liberty: unexpected end after {name}")
            if toks[k] == ":":
                k += 1
                vals = []
                while toks[k] != ";":
                    vals.append(toks[k])
                    k += 1
                    if toks[k] == "}":  # tolerate a missing ';'
                        k -= 1
                        break
                k += 1
                g.attrs[name] = _unq(" ".join(vals))
            elif toks[k] == "(":
                k += 1
                args: list[str] = []
                while toks[k] != ")":
                    if toks[k] != ",":
                        args.append(_unq(toks[k]))
                    k += 1
                k += 1
                if k < len(toks) and toks[k] == "{":
                    k += 1
                    child = Group(name, args)
                    parse_group_body(child)
                    g.groups.append(child)
                else:
                    if k < len(toks) and toks[k] == ";":
                        k += 1
                    g.complex.append((name, args))
            else:
                raise ItselError(f"Liberty: unexpected token {toks[k]!r} after {name}")
        raise ItselError("Liberty: missing '}'")

    root = Group("root", [])
    # top level: one library group
    while k < len(toks):
        name = toks[k]
        if name != "library":
            raise ItselError(f"Liberty: expected 'library', found {name!r}")
        k += 1
        if toks[k] != "(":
            raise ItselError("Liberty: library without a name")
        k += 1
        args = []
        while toks[k] != ")":
            if toks[k] != ",":
                args.append(_unq(toks[k]))
            k += 1
        k += 2  # ')' '{'
        lib = Group("library", args)
        parse_group_body(lib)
        root.groups.append(lib)
    if not root.groups:
        raise ItselError("Liberty: no library group")
    return root.groups[0]


def _floats(s: str) -> list[float]:
    return [float(x) for x in re.split(r"[,\s]+", s.strip()) if x]


def _table(g: Group) -> Table:
    i1 = g.cplx("index_1")
    i2 = g.cplx("index_2")
    vals = g.cplx("values")
    if i1 is None and vals is not None:  # scalar table
        v = _floats(vals[0])
        return Table(g.args[0] if g.args else "scalar", [0.0], None, [[v[0]]])
    if i1 is None or vals is None:
        raise ItselError(f"Liberty: table {g.kind} without index_1/values")
    rows = [_floats(r) for r in vals]
    index_2 = _floats(i2[0]) if i2 else None
    if index_2 is None and len(rows) == 1 and len(rows[0]) == len(_floats(i1[0])) and len(rows[0]) > 1:
        rows = [[v] for v in rows[0]]  # 1-D table written on one row
    return Table(g.args[0] if g.args else "scalar", _floats(i1[0]), index_2, rows)


def _fnum(a: dict, k: str) -> float | None:
    return float(a[k]) if k in a else None


def parse_liberty(text: str) -> Library:
    g = parse_liberty_groups(text)
    a = g.attrs
    oc = g.sub("operating_conditions")
    lib = Library(
        name=g.args[0],
        nom_voltage=float(a.get("nom_voltage", oc[0].attrs.get("voltage") if oc else 0)),
        nom_temperature=float(a.get("nom_temperature", oc[0].attrs.get("temperature") if oc else 0)),
        nom_process=float(a.get("nom_process", 1)),
        comment=a.get("comment", ""),
        time_unit=a.get("time_unit", "1ns"), voltage_unit=a.get("voltage_unit", "1V"),
        current_unit=a.get("current_unit", "1uA"),
        leakage_power_unit=a.get("leakage_power_unit", "1pW"),
        pulling_resistance_unit=a.get("pulling_resistance_unit", "1kohm"),
        slew_lower=float(a.get("slew_lower_threshold_pct_rise", 20)),
        slew_upper=float(a.get("slew_upper_threshold_pct_rise", 80)),
        input_threshold=float(a.get("input_threshold_pct_rise", 50)),
        output_threshold=float(a.get("output_threshold_pct_rise", 50)),
        slew_derate=float(a.get("slew_derate_from_library", 1)),
        default_max_transition=_fnum(a, "default_max_transition"),
    )
    clu = g.cplx("capacitive_load_unit")
    if clu:
        lib.capacitive_load_unit = (float(clu[0]), clu[1])
    for sg in g.groups:
        if sg.kind in ("lu_table_template", "power_lut_template"):
            vars_ = [sg.attrs[f"variable_{k}"] for k in (1, 2, 3) if f"variable_{k}" in sg.attrs]
            idx = [_floats(sg.cplx(f"index_{k}")[0]) for k in (1, 2, 3) if sg.cplx(f"index_{k}")]
            lib.templates.append(Template(sg.args[0], sg.kind, vars_, idx))
    for cg in g.sub("cell"):
        lib.cells.append(_cell(cg))
    return lib


def _cell(cg: Group) -> Cell:
    a = cg.attrs
    c = Cell(cg.args[0], float(a.get("area", 0)), float(a.get("cell_leakage_power", 0)),
             footprint=a.get("cell_footprint"))
    for lg in cg.sub("leakage_power"):
        c.leakage.append(LeakageState(lg.attrs.get("when", ""), float(lg.attrs["value"])))
    for lg in cg.sub("latch"):
        c.latch = Latch(lg.args[0], lg.args[1] if len(lg.args) > 1 else "",
                        lg.attrs.get("enable", ""), lg.attrs.get("data_in", ""))
    for fg in cg.sub("ff"):
        fa = fg.attrs
        c.ff = FF(fg.args[0], fg.args[1] if len(fg.args) > 1 else "", fa.get("clocked_on", ""),
                  fa.get("next_state", ""), fa.get("clear"), fa.get("preset"))
    for pg in cg.sub("pin"):
        pa = pg.attrs
        p = Pin(pg.args[0], pa.get("direction", ""), _fnum(pa, "capacitance"),
                _fnum(pa, "rise_capacitance"), _fnum(pa, "fall_capacitance"),
                pa.get("clock", "false") == "true", pa.get("function"),
                _fnum(pa, "max_capacitance"), _fnum(pa, "min_capacitance"), _fnum(pa, "max_transition"))
        for k in ("rise_capacitance_range", "fall_capacitance_range"):
            v = pg.cplx(k)
            if v and len(v) == 2:
                setattr(p, k, (float(v[0]), float(v[1])))
        for tg in pg.sub("timing"):
            t = Timing(tg.attrs.get("related_pin", ""), tg.attrs.get("timing_type", "combinational"),
                       tg.attrs.get("timing_sense"), sdf_edges=tg.attrs.get("sdf_edges"))
            for kind in TABLE_KINDS:
                tabs = tg.sub(kind)
                if tabs:
                    t.tables[kind] = _table(tabs[0])
            p.timings.append(t)
        for ig in pg.sub("internal_power"):
            rp = ig.sub("rise_power")
            fp = ig.sub("fall_power")
            p.internal_power.append(InternalPower(ig.attrs.get("related_pin"), ig.attrs.get("when"),
                                                  _table(rp[0]) if rp else None,
                                                  _table(fp[0]) if fp else None))
        c.pins.append(p)
    return c


def read_liberty(path: Path | str) -> Library:
    path = Path(path)
    if not path.is_file():
        raise ItselError(f"Liberty file not found: {path}")
    try:
        return parse_liberty(path.read_text())
    except (IndexError, ValueError) as e:
        raise ItselError(f"{path}: not a Liberty file ITSEL can read ({e})") from e


# ---------------------------------------------------------------------------
# figures: every number of a cell, by a stable name (for comparisons)
# ---------------------------------------------------------------------------
def figures(cell: Cell) -> dict[str, float]:
    """Flat {name: value} of every figure of a cell (tables entry by entry)."""
    out: dict[str, float] = {"area": cell.area, "cell_leakage_power": cell.cell_leakage_power}
    for s in cell.leakage:
        out[f"leakage[{s.when}]"] = s.value
    for p in cell.pins:
        for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
            v = getattr(p, k)
            if v is not None:
                out[f"{p.name}.{k}"] = v
        for k in ("rise_capacitance_range", "fall_capacitance_range"):
            r = getattr(p, k)
            if r is not None:
                out[f"{p.name}.{k}.min"], out[f"{p.name}.{k}.max"] = r
        for t in p.timings:
            for kind, tab in t.tables.items():
                _tab_figs(out, f"{p.name}<-{t.related_pin}.{t.timing_type}.{t.timing_sense}.{kind}", tab)
        for ip in p.internal_power:
            base = f"{p.name}.power<-{ip.related_pin}[{ip.when}]"
            if ip.rise_power:
                _tab_figs(out, base + ".rise_power", ip.rise_power)
            if ip.fall_power:
                _tab_figs(out, base + ".fall_power", ip.fall_power)
    return out


def _tab_figs(out: dict, base: str, t: Table) -> None:
    for i, x1 in enumerate(t.index_1):
        for j, v in enumerate(t.values[i]):
            x2 = t.index_2[j] if t.index_2 else None
            key = f"{base}[{_num(x1)}" + (f",{_num(x2)}]" if x2 is not None else "]")
            out[key] = v


def is_time_figure(name: str) -> bool:
    return any(name.endswith(k) or f".{k}[" in name for k in TABLE_KINDS)


def nearly(a: float, b: float, rel: float, abs_: float) -> bool:
    return abs(a - b) <= max(rel * max(abs(a), abs(b)), abs_) and math.isfinite(a) and math.isfinite(b)
