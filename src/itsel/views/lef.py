"""LEF view: a small object model, a writer, a reader for our own files, the
GDS -> LEF abstraction and two checks (LEF against GDS, committed against
regenerated).

Conventions (see the ITSEL slice in tech/sg13g2_slice.py):
  * pins are the shapes on the kit's pin purpose (Metal1.pin 8/2, Metal2.pin
    10/2, Metal3.pin 30/2) that carry a text label on the same metal's text
    purpose (8/25, 10/25, 30/25); text on a metal that lies on no pin shape
    names an internal net (X0..X3) and is not a pin;
  * SIZE is the prBoundary (189/4); geometry is written relative to the
    boundary's lower-left corner, so ORIGIN is always 0 0 and FOREIGN carries
    the boundary's lower-left corner in GDS coordinates (0 0 when the boundary
    starts at the GDS origin; KLayout's LEF/DEF reader, given the GDS, puts a
    cell with FOREIGN name x0 y0 with its boundary on the placement point);
  * OBS is the drawn routing metal (Metal1/2/3, purpose 0) minus that layer's
    pin shapes -- the kit LEF's style (every non-pin Metal1 shape is OBS);
  * the SITE ``itsel_slice`` is written at the top of the cell LEF when
    ``write_lef`` is given it (``itsel_site(tech)``; the kit's tech LEF has no
    SITE, and the kit's CoreSite lives in its cell LEF too).  Several of our
    LEFs may be read together: OpenROAD keeps the first definition of an
    identical SITE (INFO ODB-0394).  Without any SITE definition OpenROAD
    warns (ODB-0186) and a DEF with itsel_slice rows fails (ODB-0421), so a
    flow that reads cell LEFs written with ``site=None`` must also read
    ``write_site_lef(tech, path)``.
  * Macro SYMMETRY is ``X`` only: rows alternate R0 / MX (mirrored about X), which
    needs X (OpenROAD's detailed_placement keeps a macro with SYMMETRY Y only
    out of FS rows; tests/test_lef_openroad.py shows both).  Y is not stated: ITSEL's cells are not left/right symmetric (D at the
    left edge, Q at the right edge, the G track off centre) and their edge
    clearances are only signed off in the R0/MX arrays the build checks, so the placer
    must not flip them about Y.  The SITE states ``SYMMETRY Y`` like the kit's
    CoreSite (OpenROAD builds and fills FS rows of it).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..cells import CellSpec
from ..errors import ItselError
from ..tech import Tech

ROUTING = ("Metal1", "Metal2", "Metal3")
DBU = 0.001  # um per database unit (the kit's GDS and tech LEF: 1000 per um)


# --------------------------------------------------------------------------
# Object model
# --------------------------------------------------------------------------
@dataclass(frozen=True, order=True)
class Rect:
    """Axis-parallel rectangle in um (x1 < x2, y1 < y2)."""
    x1: float
    y1: float
    x2: float
    y2: float

    def to_box(self) -> kdb.Box:
        return kdb.Box(_db(self.x1), _db(self.y1), _db(self.x2), _db(self.y2))

    @classmethod
    def from_box(cls, b: kdb.Box) -> "Rect":
        return cls(_um(b.left), _um(b.bottom), _um(b.right), _um(b.top))


@dataclass
class LayerGeometry:
    """One LAYER statement followed by its RECTs (a PORT or OBS section)."""
    layer: str
    rects: list[Rect] = field(default_factory=list)


@dataclass
class Site:
    name: str
    width: float
    height: float
    cls: str = "CORE"
    symmetry: tuple[str, ...] = ("Y",)


@dataclass
class Pin:
    name: str
    direction: str  # INPUT | OUTPUT | INOUT
    use: str  # SIGNAL | CLOCK | POWER | GROUND
    ports: list[LayerGeometry] = field(default_factory=list)
    shape: str | None = None  # ABUTMENT for rails


@dataclass
class Obs:
    layers: list[LayerGeometry] = field(default_factory=list)


@dataclass
class Macro:
    name: str
    width: float
    height: float
    pins: list[Pin] = field(default_factory=list)
    obs: Obs = field(default_factory=Obs)
    cls: str = "CORE"
    origin: tuple[float, float] = (0.0, 0.0)
    foreign: tuple[float, float] = (0.0, 0.0)  # offset of the GDS structure
    symmetry: tuple[str, ...] = ("X",)
    site: str | None = None

    def pin(self, name: str) -> Pin:
        for p in self.pins:
            if p.name == name:
                return p
        raise ItselError(f"macro {self.name} has no pin {name}")


@dataclass
class LefLibrary:
    """What our reader keeps of a LEF file."""
    sites: dict[str, Site] = field(default_factory=dict)
    macros: dict[str, Macro] = field(default_factory=dict)


@dataclass
class CheckResult:
    ok: bool
    problems: list[str] = field(default_factory=list)


def itsel_site(tech: Tech) -> Site:
    """The ITSEL slice site from the tech file (itsel_slice, 0.48 x 5.04)."""
    return Site(name=str(tech.SITE_NAME), width=float(tech.COLUMN_PITCH),
                height=float(tech.CELL_HEIGHT), cls="CORE", symmetry=("Y",))


# --------------------------------------------------------------------------
# Writer
# --------------------------------------------------------------------------
def _db(v: float) -> int:
    return int(round(v / DBU))


def _um(v: int) -> float:
    return round(v * DBU, 6)


def _f(v: float) -> str:
    s = f"{v:.4f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def _geometry_lines(geoms: list[LayerGeometry], indent: str) -> list[str]:
    out = []
    for g in geoms:
        out.append(f"{indent}LAYER {g.layer} ;")
        for r in g.rects:
            out.append(f"{indent}  RECT {_f(r.x1)} {_f(r.y1)} {_f(r.x2)} {_f(r.y2)} ;")
    return out


def lef_text(macros: list[Macro], site: Site | None) -> str:
    lines = ["# ITSEL cell abstract (written by itsel.views.lef; regenerate, do not edit)",
             "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    if site is not None:
        lines += [f"SITE {site.name}",
                  f"  CLASS {site.cls} ;"]
        if site.symmetry:
            lines.append(f"  SYMMETRY {' '.join(site.symmetry)} ;")
        lines += [f"  SIZE {_f(site.width)} BY {_f(site.height)} ;", f"END {site.name}", ""]
    for m in macros:
        lines += [f"MACRO {m.name}",
                  f"  CLASS {m.cls} ;",
                  f"  ORIGIN {_f(m.origin[0])} {_f(m.origin[1])} ;",
                  f"  FOREIGN {m.name} {_f(m.foreign[0])} {_f(m.foreign[1])} ;",
                  f"  SIZE {_f(m.width)} BY {_f(m.height)} ;"]
        if m.symmetry:
            lines.append(f"  SYMMETRY {' '.join(m.symmetry)} ;")
        if m.site:
            lines.append(f"  SITE {m.site} ;")
        for p in m.pins:
            lines += [f"  PIN {p.name}", f"    DIRECTION {p.direction} ;", f"    USE {p.use} ;"]
            if p.shape:
                lines.append(f"    SHAPE {p.shape} ;")
            lines.append("    PORT")
            lines += _geometry_lines(p.ports, "      ")
            lines += ["    END", f"  END {p.name}"]
        if m.obs.layers:
            lines.append("  OBS")
            lines += _geometry_lines(m.obs.layers, "    ")
            lines.append("  END")
        lines += [f"END {m.name}", ""]
    lines += ["END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(macros: list[Macro] | Macro, site: Site | None, path: Path) -> Path:
    """Write ``macros`` (and ``site`` first, if given) to ``path``."""
    if isinstance(macros, Macro):
        macros = [macros]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(lef_text(list(macros), site))
    return path


def write_site_lef(tech: Tech, path: Path) -> Path:
    """A tech-side LEF holding only the SITE (for a flow that reads cell LEFs
    written without it)."""
    return write_lef([], itsel_site(tech), path)


# --------------------------------------------------------------------------
# Reader (our own subset; also reads the kit's cell LEF)
# --------------------------------------------------------------------------
# Every statement the reader meets is either read or named below as known and
# ignored (what the kit's cell LEF and our writer use); anything else raises,
# naming the file, the place and the statement.  Ignored: the header
# statements, the property and tech blocks (a combined LEF), a macro's
# PROPERTY, a pin's NETEXPR and its antenna figures.
TOP_IGNORED = ("VERSION", "BUSBITCHARS", "DIVIDERCHAR")
TOP_BLOCKS = ("UNITS", "PROPERTYDEFINITIONS")  # closed by END <keyword>
TOP_NAMED_BLOCKS = ("LAYER", "VIA", "VIARULE", "NONDEFAULTRULE")  # closed by END <name>
MACRO_IGNORED = ("PROPERTY",)
PIN_IGNORED = ("NETEXPR", "ANTENNAGATEAREA", "ANTENNADIFFAREA", "ANTENNAMODEL", "ANTENNAPARTIALMETALAREA",
               "ANTENNAPARTIALMETALSIDEAREA", "ANTENNAPARTIALCUTAREA", "ANTENNAMAXAREACAR",
               "ANTENNAMAXSIDEAREACAR", "ANTENNAMAXCUTCAR")
GEOMETRY_UNSUPPORTED = ("POLYGON", "VIA", "PATH", "WIDTH", "CLASS")

_TOKEN = re.compile(r'"[^"]*"|;|[^\s;]+')


def _tokens(text: str) -> list[str]:
    text = "\n".join(line.split("#", 1)[0] for line in text.splitlines())
    return _TOKEN.findall(text)


class _Stream:
    def __init__(self, toks: list[str], where: str):
        self.t, self.i, self.where = toks, 0, where

    def peek(self) -> str | None:
        return self.t[self.i] if self.i < len(self.t) else None

    def next(self) -> str:
        if self.i >= len(self.t):
            raise ItselError(f"{self.where}: LEF ends too early")
        self.i += 1
        return self.t[self.i - 1]

    def statement(self) -> list[str]:
        """Tokens up to (not including) the next ';'."""
        out = []
        while True:
            tok = self.next()
            if tok == ";":
                return out
            out.append(tok)

    def skip_to_end(self, name: str) -> None:
        while True:
            tok = self.next()
            if tok == "END" and self.peek() == name:
                self.next()
                return


def _num(tok: str, where: str) -> float:
    try:
        return float(tok)
    except ValueError:
        raise ItselError(f"{where}: expected a number, got {tok!r}") from None


def _unknown(where: str, tok: str, args: list[str], known) -> ItselError:
    return ItselError(f"{where}: unknown LEF statement {' '.join([tok] + args)!r} "
                      f"(read or ignored here: {', '.join(known)})")


def _args(where: str, tok: str, args: list[str], n: int) -> list[str]:
    if len(args) != n:
        raise ItselError(f"{where}: {tok} needs {n} value(s), got {' '.join([tok] + args)!r}")
    return args


def _size(where: str, args: list[str]) -> tuple[float, float]:
    if len(args) != 3 or args[1] != "BY":
        raise ItselError(f"{where}: bad SIZE {' '.join(args)!r} (expected 'SIZE w BY h')")
    return _num(args[0], where), _num(args[2], where)


def _read_geometry(s: _Stream, where: str) -> list[LayerGeometry]:
    """PORT or OBS body up to its END."""
    geoms: list[LayerGeometry] = []
    while True:
        tok = s.next()
        if tok == "END":
            return geoms
        args = s.statement()
        if tok == "LAYER":
            geoms.append(LayerGeometry(_args(where, tok, args, 1)[0]))
        elif tok == "RECT":
            if not geoms:
                raise ItselError(f"{where}: RECT before LAYER")
            if args and args[0] == "MASK":
                args = args[2:]
            v = [_num(a, where) for a in _args(where, tok, args, 4)]
            geoms[-1].rects.append(Rect(min(v[0], v[2]), min(v[1], v[3]),
                                        max(v[0], v[2]), max(v[1], v[3])))
        elif tok in GEOMETRY_UNSUPPORTED:
            raise ItselError(f"{where}: LEF {tok} is not supported by the ITSEL reader")
        else:
            raise _unknown(where, tok, args, ("LAYER", "RECT"))


def _read_pin(s: _Stream, name: str, where: str) -> Pin:
    pin = Pin(name=name, direction="", use="")
    w = f"{where} pin {name}"
    while True:
        tok = s.next()
        if tok == "END":
            end = s.next()
            if end != name:
                raise ItselError(f"{where}: PIN {name} closed by END {end}")
            return pin
        if tok == "PORT":
            pin.ports += _read_geometry(s, w)
            continue
        args = s.statement()
        if tok == "DIRECTION":
            pin.direction = _args(w, tok, args, 1)[0]
        elif tok == "USE":
            pin.use = _args(w, tok, args, 1)[0]
        elif tok == "SHAPE":
            pin.shape = _args(w, tok, args, 1)[0]
        elif tok not in PIN_IGNORED:
            raise _unknown(w, tok, args, ("DIRECTION", "USE", "SHAPE", "PORT") + PIN_IGNORED)


def _read_macro(s: _Stream, name: str, where: str) -> Macro:
    m = Macro(name=name, width=0.0, height=0.0, symmetry=())
    w = f"{where} macro {name}"
    while True:
        tok = s.next()
        if tok == "END":
            end = s.next()
            if end != name:
                raise ItselError(f"{w}: closed by END {end}")
            return m
        if tok == "PIN":
            pname = s.next()
            m.pins.append(_read_pin(s, pname, w))
            continue
        if tok == "OBS":
            m.obs.layers += _read_geometry(s, f"{w} OBS")
            continue
        args = s.statement()
        if tok == "CLASS":
            m.cls = " ".join(args)
        elif tok == "ORIGIN":
            a = _args(w, tok, args, 2)
            m.origin = (_num(a[0], w), _num(a[1], w))
        elif tok == "FOREIGN":
            if len(args) >= 3:  # FOREIGN name [x y [orient]]: no offset is 0 0
                m.foreign = (_num(args[1], w), _num(args[2], w))
        elif tok == "SIZE":
            m.width, m.height = _size(w, args)
        elif tok == "SYMMETRY":
            m.symmetry = tuple(args)
        elif tok == "SITE":
            m.site = _args(w, tok, args, 1)[0]
        elif tok not in MACRO_IGNORED:
            raise _unknown(w, tok, args, ("CLASS", "ORIGIN", "FOREIGN", "SIZE", "SYMMETRY", "SITE", "PIN", "OBS")
                           + MACRO_IGNORED)


def _read_site(s: _Stream, name: str, where: str) -> Site:
    site = Site(name=name, width=0.0, height=0.0, symmetry=())
    w = f"{where} site {name}"
    while True:
        t = s.next()
        if t == "END":
            end = s.next()
            if end != name:
                raise ItselError(f"{w}: closed by END {end}")
            return site
        args = s.statement()
        if t == "CLASS":
            site.cls = _args(w, t, args, 1)[0]
        elif t == "SYMMETRY":
            site.symmetry = tuple(args)
        elif t == "SIZE":
            site.width, site.height = _size(w, args)
        else:
            raise _unknown(w, t, args, ("CLASS", "SYMMETRY", "SIZE"))


def read_lef(path: Path) -> LefLibrary:
    """Sites and macros of a LEF file; any statement not read and not listed
    as known (TOP_IGNORED, MACRO_IGNORED, PIN_IGNORED, ...) raises ItselError
    naming the file and where."""
    path = Path(path)
    where = f"LEF reader: {path}"
    if not path.is_file():
        raise ItselError(f"{where}: LEF not found")
    s = _Stream(_tokens(path.read_text()), where)
    lib = LefLibrary()
    while s.peek() is not None:
        tok = s.next()
        if tok == "MACRO":
            name = s.next()
            lib.macros[name] = _read_macro(s, name, where)
        elif tok == "SITE":
            name = s.next()
            lib.sites[name] = _read_site(s, name, where)
        elif tok in TOP_BLOCKS:
            s.skip_to_end(tok)
        elif tok in TOP_NAMED_BLOCKS:
            name = s.next()
            s.skip_to_end(name)
        elif tok == "END":
            end = s.next()
            if end != "LIBRARY":
                raise ItselError(f"{where}: END {end} where END LIBRARY was expected")
            if s.peek() is not None:
                raise ItselError(f"{where}: statements after END LIBRARY ({s.peek()!r} ...)")
        else:
            args = s.statement()
            if tok not in TOP_IGNORED:
                raise _unknown(where, tok, args, ("MACRO", "SITE", "END LIBRARY") + TOP_IGNORED + TOP_BLOCKS
                               + TOP_NAMED_BLOCKS)
    return lib


# --------------------------------------------------------------------------
# GDS -> LEF
# --------------------------------------------------------------------------
@dataclass
class GdsPins:
    """Pin view of a GDS cell (in database units, relative to the GDS origin)."""
    boundary: kdb.Box
    pin_shapes: dict[str, kdb.Region]  # routing layer -> all pin-purpose shapes (merged)
    pins: dict[str, dict[str, kdb.Region]]  # pin name -> layer -> labelled pin shapes
    unlabelled: list[str]  # "Metal2 (x1,y1;x2,y2)" pin shapes without a label
    conflicts: list[str]  # pin shapes with labels of two names
    metal: dict[str, kdb.Region]  # routing layer -> drawn metal (merged)


def _load(gds: Path, top: str) -> tuple[kdb.Layout, kdb.Cell]:
    gds = Path(gds)
    if not gds.is_file():
        raise ItselError(f"GDS not found: {gds}")
    ly = kdb.Layout()
    ly.read(str(gds))
    if abs(ly.dbu - DBU) > 1e-12:
        raise ItselError(f"{gds}: database unit {ly.dbu} um, expected {DBU}")
    if not ly.has_cell(top):
        raise ItselError(f"{gds}: no cell {top!r}")
    return ly, ly.cell(top)


def _region(ly: kdb.Layout, cell: kdb.Cell, ld: tuple[int, int]) -> kdb.Region:
    li = ly.find_layer(ld[0], ld[1])
    if li is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(li)).merged()


def _texts(ly: kdb.Layout, cell: kdb.Cell, ld: tuple[int, int]) -> list[tuple[str, kdb.Point]]:
    li = ly.find_layer(ld[0], ld[1])
    if li is None:
        return []
    out = []
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        sh = it.shape()
        if sh.is_text():
            t = sh.text.transformed(it.trans())
            out.append((t.string, kdb.Point(t.x, t.y)))
        it.next()
    return out


def gds_pins(gds: Path, top: str, tech: Tech) -> GdsPins:
    ly, cell = _load(gds, top)
    bnd = _region(ly, cell, tech.layers["prBoundary"])
    if bnd.is_empty():
        raise ItselError(f"{gds}: cell {top} has no prBoundary "
                         f"{tech.layers['prBoundary'][0]}/{tech.layers['prBoundary'][1]}")
    res = GdsPins(boundary=bnd.bbox(), pin_shapes={}, pins={}, unlabelled=[], conflicts=[],
                  metal={})
    for layer in ROUTING:
        res.metal[layer] = _region(ly, cell, tech.layers[layer])
        shapes = _region(ly, cell, tech.layers[f"{layer}.pin"])
        res.pin_shapes[layer] = shapes
        labels = _texts(ly, cell, tech.layers[f"{layer}.text"])
        for poly in shapes.each():
            names = sorted({n for n, p in labels if poly.inside(p)})
            where = f"{layer} pin shape {poly.bbox()}"
            if not names:
                res.unlabelled.append(where)
                continue
            if len(names) > 1:
                res.conflicts.append(f"{where} carries labels {', '.join(names)}")
                continue
            res.pins.setdefault(names[0], {}).setdefault(layer, kdb.Region()).insert(poly)
    return res


def _rects(region: kdb.Region, where: str) -> list[Rect]:
    """Rectangles covering a Manhattan region (horizontal slabs, merged)."""
    out = []
    for poly in region.merged().decompose_trapezoids_to_region(
            kdb.Polygon.TD_htrapezoids).each():
        if not poly.is_box():
            raise ItselError(f"{where}: non-Manhattan shape {poly} cannot be a LEF RECT")
        out.append(Rect.from_box(poly.bbox()))
    return sorted(out)


_DIR = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
_USE = {"signal": "SIGNAL", "clock": "CLOCK", "power": "POWER", "ground": "GROUND"}


def lef_from_gds(gds: Path, top: str, cell: CellSpec, tech: Tech) -> Macro:
    """Abstract the GDS cell ``top`` into a LEF macro for ``cell``.

    Raises ItselError for: a pin of ``cell`` with no labelled pin shape, a
    labelled pin shape whose name is not a pin of ``cell``, an unlabelled pin
    shape, a pin shape carrying two names, no prBoundary, non-Manhattan shapes."""
    g = gds_pins(gds, top, tech)
    problems = list(g.conflicts) + [f"{u} has no label" for u in g.unlabelled]
    unknown = sorted(set(g.pins) - set(cell.pin_names))
    if unknown:
        problems.append(f"labelled pin shapes {', '.join(unknown)} are not pins of {cell.name}")
    missing = [p for p in cell.pin_names if p not in g.pins]
    if missing:
        problems.append(f"no labelled pin shape for pin(s) {', '.join(missing)}")
    if problems:
        raise ItselError(f"{gds} ({top}): cannot abstract LEF: " + "; ".join(problems))
    b = g.boundary
    shift = kdb.Trans(-b.left, -b.bottom)
    pins = []
    for spec in cell.pins:
        ports = []
        for layer in ROUTING:
            reg = g.pins[spec.name].get(layer)
            if reg is not None and not reg.is_empty():
                ports.append(LayerGeometry(layer, _rects(reg.transformed(shift),
                                                         f"{gds} pin {spec.name}")))
        pins.append(Pin(name=spec.name, direction=_DIR[spec.direction], use=_USE[spec.use],
                        ports=ports,
                        shape="ABUTMENT" if spec.use in ("power", "ground") else None))
    obs = Obs()
    for layer in ROUTING:
        rest = (g.metal[layer] - g.pin_shapes[layer]).transformed(shift)
        if not rest.is_empty():
            obs.layers.append(LayerGeometry(layer, _rects(rest, f"{gds} OBS {layer}")))
    return Macro(name=top, width=_um(b.width()), height=_um(b.height()), pins=pins, obs=obs,
                 origin=(0.0, 0.0), foreign=(_um(b.left), _um(b.bottom)),
                 symmetry=("X",), site=str(tech.SITE_NAME))


# --------------------------------------------------------------------------
# Checks
# --------------------------------------------------------------------------
def _geom_region(geoms: list[LayerGeometry], layer: str) -> kdb.Region:
    r = kdb.Region()
    for g in geoms:
        if g.layer == layer:
            for rect in g.rects:
                r.insert(rect.to_box())
    return r.merged()


def check_lef_vs_gds(lef_path: Path, gds: Path, top: str, tech: Tech) -> CheckResult:
    """LEF macro ``top`` against the GDS cell ``top``:
      * every LEF pin rectangle lies on GDS pin shapes of the same layer that
        carry that pin's label;
      * every labelled GDS pin is a LEF pin and its pin shapes are covered by
        the LEF pin's rectangles;
      * SIZE equals the prBoundary (and FOREIGN its offset)."""
    problems: list[str] = []
    lib = read_lef(lef_path)
    if top not in lib.macros:
        return CheckResult(False, [f"{lef_path}: no MACRO {top}"])
    m = lib.macros[top]
    g = gds_pins(gds, top, tech)
    problems += g.conflicts + [f"GDS {u} has no label" for u in g.unlabelled]
    b = g.boundary
    if (_db(m.width), _db(m.height)) != (b.width(), b.height()):
        problems.append(f"SIZE {_f(m.width)} BY {_f(m.height)} differs from prBoundary "
                        f"{_f(_um(b.width()))} BY {_f(_um(b.height()))}")
    if (_db(m.origin[0]), _db(m.origin[1])) != (0, 0):
        problems.append(f"ORIGIN {m.origin} is not 0 0 (ITSEL LEFs are boundary-relative)")
    # LEF coordinates are relative to the boundary's lower-left corner.
    off = kdb.Trans(b.left, b.bottom)
    if (_db(m.foreign[0]), _db(m.foreign[1])) != (b.left, b.bottom):
        problems.append(f"FOREIGN offset {m.foreign} differs from the prBoundary corner "
                        f"({_um(b.left)}, {_um(b.bottom)})")
    lef_pins = {p.name: p for p in m.pins}
    for p in m.pins:
        if not p.ports:
            problems.append(f"LEF pin {p.name} has no PORT geometry")
        for geo in p.ports:
            if geo.layer not in ROUTING:
                problems.append(f"LEF pin {p.name} on layer {geo.layer} (not a pin layer)")
                continue
            gds_reg = g.pins.get(p.name, {}).get(geo.layer, kdb.Region())
            for rect in geo.rects:
                r = kdb.Region(rect.to_box().transformed(off))
                if not (r - gds_reg).is_empty():
                    problems.append(f"LEF pin {p.name} {geo.layer} RECT {_f(rect.x1)} "
                                    f"{_f(rect.y1)} {_f(rect.x2)} {_f(rect.y2)} is not on a "
                                    f"GDS {geo.layer}.pin shape labelled {p.name}")
    for name, layers in sorted(g.pins.items()):
        if name not in lef_pins:
            problems.append(f"GDS pin {name} is missing from the LEF")
            continue
        for layer, reg in layers.items():
            cover = _geom_region(lef_pins[name].ports, layer).transformed(off)
            if not (reg - cover).is_empty():
                problems.append(f"GDS {layer}.pin shape of {name} is not covered by the "
                                f"LEF pin")
    return CheckResult(not problems, problems)


def compare_lef(committed: Path, regenerated: Path) -> CheckResult:
    """Parsed comparison (whitespace and rectangle order do not matter):
    sites, macros, their header values, pins and OBS geometry must agree."""
    a, b = read_lef(committed), read_lef(regenerated)
    problems: list[str] = []

    def diff(what, x, y):
        if x != y:
            problems.append(f"{what}: committed {x!r}, regenerated {y!r}")

    diff("sites", sorted(a.sites), sorted(b.sites))
    for name in sorted(set(a.sites) & set(b.sites)):
        sa, sb = a.sites[name], b.sites[name]
        diff(f"SITE {name}", (sa.cls, sa.symmetry, _db(sa.width), _db(sa.height)),
             (sb.cls, sb.symmetry, _db(sb.width), _db(sb.height)))
    diff("macros", sorted(a.macros), sorted(b.macros))
    for name in sorted(set(a.macros) & set(b.macros)):
        ma, mb = a.macros[name], b.macros[name]
        head = lambda m: (m.cls, _db(m.width), _db(m.height), _db(m.origin[0]),  # noqa: E731
                          _db(m.origin[1]), _db(m.foreign[0]), _db(m.foreign[1]),
                          m.symmetry, m.site)
        diff(f"MACRO {name} header", head(ma), head(mb))
        pa, pb = {p.name: p for p in ma.pins}, {p.name: p for p in mb.pins}
        diff(f"MACRO {name} pins", sorted(pa), sorted(pb))
        for pn in sorted(set(pa) & set(pb)):
            diff(f"MACRO {name} PIN {pn}", (pa[pn].direction, pa[pn].use, pa[pn].shape),
                 (pb[pn].direction, pb[pn].use, pb[pn].shape))
            for layer in sorted({g.layer for g in pa[pn].ports + pb[pn].ports}):
                x = _geom_region(pa[pn].ports, layer) ^ _geom_region(pb[pn].ports, layer)
                if not x.is_empty():
                    problems.append(f"MACRO {name} PIN {pn} {layer} geometry differs "
                                    f"(XOR area {x.area() * DBU * DBU:.4f} um2)")
        for layer in sorted({g.layer for g in ma.obs.layers + mb.obs.layers}):
            x = _geom_region(ma.obs.layers, layer) ^ _geom_region(mb.obs.layers, layer)
            if not x.is_empty():
                problems.append(f"MACRO {name} OBS {layer} geometry differs "
                                f"(XOR area {x.area() * DBU * DBU:.4f} um2)")
    return CheckResult(not problems, problems)
