"""The cells' views the block is built from (GDS, LEF, CDL; Liberty per
corner of :mod:`itsel.corners` for cells with signal pins: the latch and the
flip-flop), the routing abstract OpenROAD reads for each LEF, and what the
block asks of their Liberty: the corner it was made at, and pin limits at or
above the spec's max_transition / max_capacitance."""
from __future__ import annotations

import re
from pathlib import Path

from .. import corners as corner_table
from ..cells import get_cell
from ..errors import ItselError
from .spec import DEFAULT_SPEC, EPS, BlockSpec, load_spec

LAYOUT_VIEWS = ("gds", "lef", "cdl")


def has_liberty(cell: str) -> bool:
    """Cells with signal pins have a Liberty (a tapcap has none)."""
    return bool(get_cell(cell).signal_pins)


def cell_views_from_build(build: Path | str, spec: BlockSpec | None = None,
                          corners: tuple[str, ...] | None = None) -> dict:
    """The cell_views dict for run_chain from the build tree (build/CELL/...):
    {cell: {gds, lef, cdl, lib: {corner: path}}} for the spec's cells, a
    Liberty per corner of the corner table (or ``corners``)."""
    b = Path(build)
    spec = spec or load_spec(DEFAULT_SPEC)
    corners = tuple(corners) if corners is not None else corner_table.names()
    views = {}
    for cell in spec.cells:
        d = b / cell
        views[cell] = {k: d / f"{cell}.{k}" for k in LAYOUT_VIEWS}
        if has_liberty(cell):
            views[cell]["lib"] = {c: d / f"{cell}_{c}.lib" for c in corners}
    return views


def check_views(spec: BlockSpec, views: dict) -> dict:
    """The views of the spec's cells, resolved; an error names the first missing one."""
    out = {}
    for cell in spec.cells:
        if cell not in views:
            raise ItselError(f"cell_views has no entry for {cell}")
        v = {k: Path(p).resolve() for k, p in views[cell].items() if k != "lib"}
        for k in LAYOUT_VIEWS:
            if k not in v or not v[k].is_file():
                raise ItselError(f"{cell}: {k} view not found: {v.get(k)}")
        if has_liberty(cell):
            libs = {c: Path(p).resolve() for c, p in views[cell].get("lib", {}).items()}
            for c in spec.corners:
                if c.liberty not in libs or not libs[c.liberty].is_file():
                    raise ItselError(f"{cell}: Liberty for corner {c.liberty} not found: {libs.get(c.liberty)}")
            v["lib"] = libs
        out[cell] = v
    return out


def liberty_cells(spec: BlockSpec) -> list[str]:
    return [c for c in spec.cells if has_liberty(c)]


def site_lef(spec: BlockSpec) -> str:
    return (f"VERSION 5.8 ;\nSITE {spec.site}\n  CLASS CORE ;\n  SYMMETRY X ;\n"
            f"  SIZE {spec.site_w:.3f} BY {spec.site_h:.3f} ;\nEND {spec.site}\n")


def lef_defines_site(path: Path, site: str) -> bool:
    return re.search(rf"^\s*SITE\s+{re.escape(site)}\s*$", Path(path).read_text(), re.M) is not None


def tech_layers(tech_lef: Path) -> list[str]:
    """The layers of a technology LEF, bottom to top (its LAYER order)."""
    return re.findall(r"^LAYER\s+(\S+)\s*$", Path(tech_lef).read_text(), re.M)


def routing_abstract(lef: Path, tech_lef: Path, min_layer: str, out: Path) -> tuple[Path, list[str]]:
    """The cell's LEF as OpenROAD's router needs it: the obstructions (OBS)
    on layers below ``min_layer`` -- layers the router never draws on --
    dropped, pins and everything else as they are.  (The detailed router's
    pin access checks every access point against every obstruction of the
    instance, whatever its layer: hundreds of Metal1 rectangles cost it a
    minute per flip-flop, for nothing it may route on.)  Returns (the LEF to
    read, the layers dropped); the cell's own LEF when nothing is dropped.
    The merged GDS and the kit's DRC and LVS use the cells' own layout."""
    order = tech_layers(tech_lef)
    if min_layer not in order:
        raise ItselError(f"{tech_lef}: no layer {min_layer}")
    below = set(order[:order.index(min_layer)])
    text = Path(lef).read_text()
    dropped: list[str] = []

    def obs(m: re.Match) -> str:
        sections = re.split(r"(?=^\s*LAYER\s)", m.group(2), flags=re.M)
        keep = []
        for sec in sections:
            ml = re.match(r"\s*LAYER\s+(\S+)", sec)
            if ml and ml.group(1) in below:
                dropped.append(ml.group(1))
            elif sec.strip():
                keep.append(sec)
        return f"{m.group(1)}{''.join(keep)}{m.group(3)}" if keep else ""

    new = re.sub(r"(^\s*OBS\s*\n)(.*?)(^\s*END\s*\n)", obs, text, flags=re.M | re.S)
    if not dropped:
        return Path(lef), []
    out = Path(out)
    out.write_text(f"# routing abstract of {Path(lef).name}: OBS on {', '.join(sorted(set(dropped)))} "
                   f"(below {min_layer}) dropped by itsel.block.views.routing_abstract\n" + new)
    return out, sorted(set(dropped))


def check_liberty_corner(path: Path, corner: str) -> list[str]:
    """The Liberty file is of ``corner`` (nominal voltage and temperature of the
    corner table).  Empty list: it is."""
    from ..views.liberty import read_liberty

    try:
        lib = read_liberty(path)
        c = corner_table.get(corner)
    except ItselError as e:
        return [str(e)]
    bad = []
    if abs(lib.nom_voltage - c.vdd) > 1e-6 or abs(lib.nom_temperature - c.temp) > 1e-6:
        bad.append(f"{Path(path).name}: Liberty of {lib.nom_voltage} V {lib.nom_temperature} C, "
                   f"corner {corner} is {c.vdd} V {c.temp} C")
    return bad


def liberty_limits(path: Path, cell: str) -> dict:
    """{'max_transition': {pin: limit}, 'max_capacitance': {pin: limit}} of a
    cell in a Liberty file: input pins' max_transition (the library's
    default_max_transition where a pin states none), output pins'
    max_capacitance; None where the Liberty states no limit."""
    from ..views.liberty import read_liberty

    lib = read_liberty(path)
    c = lib.cell(cell)
    out: dict = {"max_transition": {}, "max_capacitance": {}}
    for p in c.pins:
        if p.direction == "input":
            out["max_transition"][p.name] = (p.max_transition if p.max_transition is not None
                                             else lib.default_max_transition)
        elif p.direction == "output":
            out["max_capacitance"][p.name] = p.max_capacitance
    return out


DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def liberty_table_bounds(path: Path, cell: str) -> dict:
    """The smallest top index over a cell's delay and transition tables, per
    axis: {'input_net_transition': ns, 'total_output_net_capacitance': pF}
    (None where no table has that axis)."""
    from ..views.liberty import read_liberty

    lib = read_liberty(path)
    templates = {t.name: t for t in lib.templates}
    out: dict = {"input_net_transition": None, "total_output_net_capacitance": None}
    for p in lib.cell(cell).pins:
        for t in p.timings:
            for kind, tab in t.tables.items():
                tpl = templates.get(tab.template)
                if kind not in DELAY_TABLES or tpl is None:
                    continue
                own = [tab.index_1, tab.index_2]
                if tab.index_2 is None and len(tpl.indices) > 1:  # no index of its own: the template's
                    own = list(tpl.indices[:2])
                for var, idx in zip(tpl.variables, own):
                    if var in out and idx:
                        out[var] = max(idx) if out[var] is None else min(out[var], max(idx))
    return out


def check_limits(spec: BlockSpec, libs: dict) -> list[str]:
    """The spec's max_transition / max_capacitance are within (or at) the
    Liberty limits of every cell used, at every corner: no timing is read
    beyond what the cells were characterised for.  ``libs``: {cell: {Liberty
    corner: path}} (a cell_views dict's "lib" entries will do:
    ``{c: v["lib"] for c, v in views.items() if "lib" in v}``).  The limits
    must also lie within the top index of the cell's delay and transition
    tables.  Empty list: they are."""
    bad = []
    for cell in liberty_cells(spec):
        for c in spec.corners:
            path = (libs.get(cell) or {}).get(c.liberty)
            if path is None:
                bad.append(f"{cell}: no Liberty for corner {c.liberty}")
                continue
            try:
                lim = liberty_limits(path, cell)
            except ItselError as e:
                bad.append(f"{cell} {c.liberty}: {e}")
                continue
            for key, want in (("max_transition", spec.max_transition), ("max_capacitance", spec.max_capacitance)):
                if not lim[key]:
                    bad.append(f"{cell} {c.liberty}: no pin with a {key}")
                for pin, v in lim[key].items():
                    if v is None:
                        bad.append(f"{cell} {c.liberty}: pin {pin} states no {key}")
                    elif want > v + EPS:
                        bad.append(f"spec {key} {want} exceeds {cell}/{pin} {key} {v} ({c.liberty})")
            bounds = liberty_table_bounds(path, cell)
            for var, want, key in (("input_net_transition", spec.max_transition, "max_transition"),
                                   ("total_output_net_capacitance", spec.max_capacitance, "max_capacitance")):
                top = bounds[var]
                if top is None:
                    bad.append(f"{cell} {c.liberty}: no delay table indexed by {var}")
                elif want > top + EPS:
                    bad.append(f"spec {key} {want} exceeds the top {var} index {top} of {cell}'s delay "
                               f"tables ({c.liberty}): timing there would be extrapolated")
    return bad
