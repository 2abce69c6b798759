"""Placement of the block: the 'rows' plan (abutted runs of latches, then of
flip-flops, between tapcaps) and what is read off the placed DEF (narrow
gaps; the cells under the PDN straps, recorded)."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..errors import ItselError
from .spec import EPS, BlockSpec
from .tools import platform_dir


# The tapcap is a one-sided end-cap (it closes the ring of the cell on its right):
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


def default_order(spec: BlockSpec) -> list[tuple[str, str]]:
    """(instance, master) in data order under the default names: latches
    l0.., then flops f0.. (the committed netlist's; run_pnr reads the order
    off the netlist itself, :func:`itsel.block.netlist.block_order`)."""
    return ([(f"l{i}", spec.latch) for i in range(spec.n_latches)]
            + [(f"f{j}", spec.flop) for j in range(spec.n_flops)])


def _runs(n: int, run_max: int) -> list[int]:
    n_runs = -(-n // run_max)
    return [n // n_runs + (1 if k < n % n_runs else 0) for k in range(n_runs)]


def row_plan(spec: BlockSpec, sizes: dict, order: list[tuple[str, str]] | None = None) -> list[Placement]:
    """'rows' placement: the instances in data order (``order``: (instance,
    master) pairs, default :func:`default_order`), cut into groups of one
    master (the chain's latches, the read-out's flops), each group in abutted
    runs, each run between two tapcaps -- the left one as drawn (it closes
    the ring of the cell on its right), the right one mirrored (row end).  A
    run holds at most floor(2 x tap distance / cell width) cells (its middle
    is then within the tap distance of a tap), a latch run at most
    place.latches_per_row; a group's runs are balanced and packed into rows
    of their own left to right (at most latches_per_row latches per row),
    under the PDN's straps as anywhere else (a cell's Metal3 clock pin ends
    clear of the straps' rail via stacks: the tech's CLOCK_END_Y).  The data
    order snakes (even rows left to right, odd rows right to left).  Rows
    alternate R0 / MX from the core's bottom row (as initialize_floorplan
    makes them)."""
    order = list(order) if order is not None else default_order(spec)
    wt, ht = sizes[spec.tapcap]
    for master in sorted({m for _i, m in order} | {spec.tapcap}):
        if master not in sizes:
            raise ItselError(f"no LEF size for {master}")
        if abs(sizes[master][1] - spec.site_h) > EPS:
            raise ItselError(f"cells must be {spec.site_h} um high (the {spec.site} site): "
                             f"{master} {sizes[master][1]}")
    groups: list[tuple[str, list[str]]] = []  # consecutive instances of one master
    for inst, master in order:
        if groups and groups[-1][0] == master:
            groups[-1][1].append(inst)
        else:
            groups.append((master, [inst]))
    cx0, cy0, cx1, cy1 = spec.core_area
    core_rows = int(round((cy1 - cy0) / spec.site_h))

    rows: list[tuple[str, list[tuple[float, int]], list[str]]] = []  # (master, runs (x, n), instances)
    for master, insts in groups:
        w = sizes[master][0]
        per_row = spec.latches_per_row if master == spec.latch else len(insts)
        run_max = min(per_row, max(1, int((2 * spec.tap_distance + EPS) // w)))
        x, in_row, k = cx0, 0, 0
        rows.append((master, [], []))
        for n in _runs(len(insts), run_max):
            rw = 2 * wt + n * w
            if cx0 + rw > cx1 + EPS:
                raise ItselError(f"a run of {n} {master} with its tapcaps ({rw:.2f} um) fits nowhere in a "
                                 f"core row ({cx1 - cx0:.2f} um)")
            if in_row + n > per_row or x + rw > cx1 + EPS:  # a new row
                rows.append((master, [], []))
                x, in_row = cx0, 0
            rows[-1][1].append((x, n))
            rows[-1][2].extend(insts[k:k + n])
            x, in_row, k = x + rw, in_row + n, k + n
    r0 = (core_rows - len(rows)) // 2
    if r0 < 0:
        raise ItselError(f"{len(rows)} rows of cells do not fit in {core_rows} core rows")
    out: list[Placement] = []
    for r, (master, row_runs, insts) in enumerate(rows):
        row = r0 + r
        y = round(cy0 + row * spec.site_h, 6)
        flip = row % 2 == 1
        o_tap, o_end = ("MX", "R180") if flip else ("R0", "MY")
        w = sizes[master][0]
        xs = []
        for k, (x, n) in enumerate(row_runs):
            out.append(Placement(f"tapcap_r{r}_{k}a", spec.tapcap, round(x, 6), y, o_tap))
            xs += [round(x + wt + j * w, 6) for j in range(n)]
            out.append(Placement(f"tapcap_r{r}_{k}b", spec.tapcap, round(x + wt + n * w, 6), y, o_end))
        for inst, xx in zip(insts, xs if r % 2 == 0 else xs[::-1]):
            out.append(Placement(inst, master, xx, y, "MX" if flip else "R0"))
    return out


def pdn_straps(spec: BlockSpec, pdn_tcl: Path | None = None) -> tuple:
    """x-ranges (um) of the platform pdn.tcl's vertical TopMetal1 straps,
    via-stacked down to the Metal1 rails."""
    pdn_tcl = pdn_tcl or platform_dir() / "pdn.tcl"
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
            out.append((round(c - w / 2, 6), round(c + w / 2, 6)))
            c += pitch
    return tuple(out)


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


def under_straps(def_text: str, sizes: dict, master: str, straps: tuple) -> list[str]:
    """Instances of ``master`` that reach under a strap's x-range (the block's
    DRC then covers their clock pins beside the straps' rail via stacks)."""
    out = []
    for inst, m, x, y, _o in def_components(def_text):
        if m == master and any(x < k1 - 1e-6 and x + sizes[m][0] > k0 + 1e-6 for k0, k1 in straps):
            out.append(inst)
    return out
