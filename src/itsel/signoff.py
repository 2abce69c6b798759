"""One sign-off interface over the kit's runners.

``run_drc`` and ``run_lvs`` call the kit's own run_drc.py / run_lvs.py (never
with --disable_extra_rules) and read their databases: DRC counts by rule from
the .lyrdb; the LVS verdict from the kit's own outcome (its klayout log), the
.lvsdb cross-reference and a partner for every schematic pin and device
(run_lvs.py exits 0 on a mismatch, so its exit code is never trusted).
``run_drc_many`` judges several layouts in one kit DRC run (see there) and
gives each the result its own run gives.
``run_pex`` lives in :mod:`itsel.pex` and returns the same kind of result.
"""
from __future__ import annotations

import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from .errors import ItselError
from .kit import Kit


@dataclass
class DrcMarker:
    """One item of a kit DRC report: its rule and the box of its geometry in
    the coordinates of the layout's top cell (um), once per placement of the
    cell the item sits in (``boxes`` is empty for an item without geometry)."""
    rule: str
    cell: str
    boxes: list = field(default_factory=list)  # klayout.db.DBox


@dataclass
class DrcResult:
    gds: Path
    top: str
    run_dir: Path
    exit_code: int
    counts: dict[str, int] = field(default_factory=dict)  # rule -> violations
    report: Path | None = None
    markers: list[DrcMarker] = field(default_factory=list)  # every item behind ``counts``
    joint: Path | None = None  # the joint layout of run_drc_many this result was read from
    alone: str = ""  # run_drc_many: why this layout had a run of its own
    wall_s: float = 0.0  # wall time of the kit run that judged it

    @property
    def clean(self) -> bool:
        return self.exit_code == 0 and not self.counts

    @property
    def total(self) -> int:
        return sum(self.counts.values())

    def summary(self) -> dict:
        return {"clean": self.clean, "total": self.total, "counts": dict(self.counts),
                "report": str(self.report) if self.report else None}


# The kit's own outcome, as evaluate_run_outcome in run_lvs.py reads it from
# the klayout log DIR/<gds base name>.log (sg13g2.lvs logs one of the two).
KIT_MATCH_SIGNATURE = "Congratulations! Netlists match."
KIT_MISMATCH_SIGNATURE = "ERROR : Netlists don't match"
MATCH, MISMATCH, UNDECIDED = "match", "mismatch", "undecided"
# The terms of the LVS verdict, all of which must hold for a match:
#   kit_outcome  the kit's own outcome is a match (undecided is not);
#   xref         every circuit/net/device/pin pair of the .lvsdb cross-reference
#                is Match or MatchWithWarning, and paired names agree;
#   partners     every schematic pin and every device has a partner on the other side.
LVS_TERMS = ("kit_outcome", "xref", "partners")


@dataclass
class LvsResult:
    """``match`` is true only when every term of ``terms`` holds (see
    :func:`lvs_verdict`); each line of ``mismatches`` starts with the name of
    the term it fails."""
    gds: Path
    cdl: Path
    top: str
    run_dir: Path
    match: bool
    circuits: dict[str, str] = field(default_factory=dict)  # circuit pair -> status
    mismatches: list[str] = field(default_factory=list)  # "<term>: ..." lines, one per fault
    lvsdb: Path | None = None
    kit_outcome: str = UNDECIDED  # the kit's own verdict: match | mismatch | undecided
    kit_outcome_text: str = ""  # the signature line it was read from, or why it is undecided
    kit_log: Path | None = None  # the klayout log the kit's outcome is read from
    terms: dict[str, bool] = field(default_factory=dict)  # term (LVS_TERMS) -> holds

    @property
    def failed_terms(self) -> list[str]:
        return [t for t in LVS_TERMS if not self.terms.get(t, False)]

    def summary(self) -> dict:
        return {"match": self.match, "kit_outcome": self.kit_outcome,
                "kit_outcome_text": self.kit_outcome_text, "terms": dict(self.terms),
                "failed_terms": self.failed_terms, "circuits": dict(self.circuits),
                "mismatches": self.mismatches[:50], "lvsdb": str(self.lvsdb) if self.lvsdb else None,
                "kit_log": str(self.kit_log) if self.kit_log else None}


def _fresh(run_dir: Path) -> Path:
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    return run_dir


def read_lyrdb(path: Path) -> dict[str, int]:
    """Violation count per rule name in a KLayout report database."""
    counts: dict[str, int] = {}
    for m in read_markers(path):
        counts[m.rule] = counts.get(m.rule, 0) + 1
    return counts


def _value_box(v):
    """The box (um) of one item value's geometry, or None (a text or number)."""
    for kind in ("polygon", "edge_pair", "box", "edge", "path"):
        if getattr(v, "is_" + kind)():
            return getattr(v, kind)().bbox()
    return None


def read_markers(path: Path) -> list[DrcMarker]:
    """Every item of a KLayout report database: its rule and its box in the
    coordinates of the report's top cell.  The kit's deep-mode runs report
    an item in the cell it sits in (cell coordinates) with the cell's
    placements in the top cell (the report's references); the box is given
    once per placement (no box: the item has no geometry, or its cell no
    placement)."""
    import klayout.db as kdb
    import klayout.rdb as rdb

    db = rdb.ReportDatabase("drc")
    db.load(str(path))
    top = db.top_cell_name

    def to_top(cell_id: int, depth: int = 0) -> list:
        """The transformations from a cell into the top cell (none: not placed)."""
        cell = db.cell_by_id(cell_id)
        refs = list(cell.each_reference())
        if not refs:
            return [kdb.DCplxTrans()] if cell.name() == top else []
        if depth > 64:
            return []
        out = []
        for ref in refs:
            out += [t * ref.trans for t in to_top(ref.parent_cell_id, depth + 1)]
        return out

    out = []
    for item in db.each_item():
        rule = db.category_by_id(item.category_id()).name()
        cell = db.cell_by_id(item.cell_id())
        bb = kdb.DBox()
        for v in item.each_value():
            b = _value_box(v)
            if b is not None:
                bb += b
        boxes = [] if bb.empty() else [t * bb for t in to_top(item.cell_id())]
        out.append(DrcMarker(rule=rule, cell=cell.name() if cell else "", boxes=boxes))
    return out


def _kit_drc(kit: Kit, gds: Path, top: str, run_dir: Path, threads: int) -> tuple[int, list[Path]]:
    """One run of the kit's run_drc.py (extra rules on, density off): its exit
    code and the *_full.lyrdb report(s) it wrote; an error when it wrote none."""
    cmd = [kit.python_exe, str(kit.drc_script), f"--path={gds}", f"--topcell={top}",
           f"--run_dir={run_dir}", "--no_density", f"--density_thr={threads}"]
    p = subprocess.run(cmd, cwd=run_dir, env=kit.env(), capture_output=True, text=True)
    (run_dir / "run_drc.stdout.log").write_text(p.stdout + p.stderr)
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if not reports:
        raise ItselError(f"kit DRC wrote no *_full.lyrdb in {run_dir} (exit {p.returncode}); "
                         f"see {run_dir / 'run_drc.stdout.log'}")
    return p.returncode, reports


def run_drc(kit: Kit, gds: Path, top: str, run_dir: Path, threads: int = 1) -> DrcResult:
    """Kit DRC with the extra (maximal) rules on, density off."""
    gds = Path(gds).resolve()
    run_dir = _fresh(Path(run_dir)).resolve()
    t0 = time.monotonic()
    code, reports = _kit_drc(kit, gds, top, run_dir, threads)
    wall = round(time.monotonic() - t0, 1)
    markers = [m for r in reports for m in read_markers(r)]
    counts: dict[str, int] = {}
    for m in markers:
        counts[m.rule] = counts.get(m.rule, 0) + 1
    res = DrcResult(gds=gds, top=top, run_dir=run_dir, exit_code=code,
                    counts=counts, report=reports[0], markers=markers, wall_s=wall)
    if code not in (0, 1) or (code == 1 and not counts):
        raise ItselError(f"kit DRC failed to run (exit {code}); see {run_dir}")
    return res


# --------------------------------------------------------------------------
# several layouts in one kit DRC run
# --------------------------------------------------------------------------
# Each kit DRC run costs its fixed part (two klayout processes, the main deck
# and the maximal deck, each reading the rule files and deriving every layer)
# whatever the layout's size; for a cell that part is nearly all of it.
# run_drc_many places several layouts side by side in one top cell, runs the
# kit once and gives each layout the items found in its box.  That equals
# the layout's own run only where no rule relates shapes of two layouts:
#
# * distance: no rule of the two decks relates shapes farther apart than
#   LBE.d (150 um, LBE to the inner edge of EdgeSeal), the longest reach
#   among them (then LBE.c 100 um, Padb.b 70 um, LBE.e 50 um); among the
#   layers a cell draws the longest are LU.a and LU.b (20 um: P+ Activ in
#   NWell to an NWell tie, N+ Activ in PWell to a substrate tie).  The
#   boxes of the layouts are JOINT_GAP_UM (200 um) apart, more than all;
# * the whole layout: Seal.l and Seal.m (EdgeSeal), Pad.m (dfpad) and the
#   emitter counts npn13G2.bR, npn13G2L.cR, npn13G2V.cR (TRANS, EmWind,
#   EmWiHV) judge the layout as one chip; a layout that draws any of
#   WHOLE_LAYOUT_LAYERS gets a run of its own;
# * the substrate: the main deck's PWell is the layout's extent (CHIP) less
#   NWell, so the PWell between the boxes joins the PWell pieces on the
#   edge of each layout's extent into one net.  The rules that compare nets
#   (NW.b, NW.b1, NBL.b to NBL.f) then judge a layout as its own run does
#   only if those pieces lie on one of its nets already (substrate_nets;
#   in a CMOS layout they do: the deck's Activ conducts under the gate); a
#   layout where they do not, or that draws nBuLay, gets a run of its own;
# * the main deck tiles some tables above a layout extent of 1e6 um2
#   (en_tiles); the joint layout must stay below it.
#
# Every item of the joint run must lie, in every placement of its cell,
# inside exactly one layout's box grown by JOINT_MARGIN_UM, and in a cell of
# that layout (each layout's cells are renamed with a prefix of its own);
# any other item is an error, never dropped or counted twice.
JOINT_GAP_UM = 200
JOINT_MARGIN_UM = 50
JOINT_TOP = "ITSEL_DRC_JOINT"
KIT_TILING_AREA_UM2 = 1e6
# GDS layer number -> the whole-layout rules it takes part in
WHOLE_LAYOUT_LAYERS = {39: "EdgeSeal (Seal.l, Seal.m)", 41: "dfpad (Pad.m)",
                       26: "TRANS (npn13G2.bR, npn13G2L.cR, npn13G2V.cR)",
                       33: "EmWind (npn13G2.bR, npn13G2L.cR)", 156: "EmWiHV (npn13G2V.cR)"}
# the main deck's layers (layers_def.drc) its connectivity is built from
_L = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd_block": (7, 21), "psd": (14, 0),
      "res": (24, 0), "ind": (27, 0), "nwell": (31, 0), "mim": (36, 0), "pwell_block": (46, 21),
      "digisub": (60, 0), "polyres": (128, 0), "vmim": (129, 0), "topvia1": (125, 0)}
# the conductors from Cont up, each with its resistor marker (none for the vias)
_STACK = [((8, 0), (8, 29)), ((19, 0), None), ((10, 0), (10, 29)), ((29, 0), None), ((30, 0), (30, 29)),
          ((49, 0), None), ((50, 0), (50, 29)), ((66, 0), None), ((67, 0), (67, 29)), (_L["topvia1"], None),
          ((126, 0), (126, 29)), ((133, 0), None), ((134, 0), (134, 29))]  # Metal1 ... TopMetal2
_NBULAY = 32  # nBuLay drawn: its nets (through the deck's nBuLay made from NWell) are not modelled


def read_layout(gds: Path, top: str):
    """(klayout Layout, its cell ``top``) of a GDS file; an error naming the
    file when it is missing, does not read, or has no such cell."""
    import klayout.db as kdb

    gds = Path(gds)
    if not gds.is_file():
        raise ItselError(f"kit DRC: no layout file {gds}")
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise ItselError(f"kit DRC: {gds} does not read as a layout: {e}") from None
    c = ly.cell(top)
    if c is None:
        raise ItselError(f"kit DRC: {gds} has no cell {top}")
    return ly, c


def substrate_nets(ly, cell) -> int:
    """How many nets the PWell pieces on the edge of the layout's extent lie
    on, in the main deck's connectivity (ihp-sg13g2.drc, its connect
    statements: PWell is the extent less PWell:block, NWell and the DigiSub
    rim; an NWell with holes joins the PWell inside it to the one outside;
    Activ conducts under the gate).  In a joint run those pieces meet the
    PWell between the layouts, one net; when they lie on one net already,
    no two nets of the layout become one.  The layout must draw no nBuLay."""
    import klayout.db as kdb

    ly2 = kdb.Layout()  # a copy: the extent is drawn into it
    ly2.dbu = ly.dbu
    c = ly2.create_cell(cell.name)
    c.copy_tree(cell)
    ext = c.bbox()
    chip_li = ly2.insert_layer(kdb.LayerInfo("itsel_extent"))
    c.shapes(chip_li).insert(ext)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly2, c, []))
    l2n.threads = 1

    def layer(ld, name):
        li = ly2.find_layer(*ld) if ld is not None else None
        return l2n.make_layer(li, name) if li is not None else l2n.make_layer(name)

    g = {k: layer(v, k) for k, v in _L.items()}
    chip = l2n.make_layer(chip_li, "chip")
    nwell = g["nwell"]
    digisub_gap = g["digisub"] - g["digisub"].sized(-1)
    pwell = chip - g["pwell_block"] - nwell - digisub_gap
    pwell_sub = pwell + nwell.merged().with_holes(1, None)
    nact = g["activ"] - (g["psd"] + g["nsd_block"])
    pact = g["activ"] & g["psd"]
    ptap, ntap = pact & pwell, nact & nwell
    poly = g["gatpoly"] - (g["polyres"] + g["res"])
    conductors = []
    for k, (ld, res) in enumerate(_STACK):
        r = layer(ld, f"stack{k}")
        if res is not None:
            r = r - layer(res, f"stack{k}_res")
        if ld == _L["topvia1"]:
            r = r - ((g["vmim"] + r) & g["mim"])
        if ld in ((126, 0), (134, 0)):
            r = r - g["ind"]
        conductors.append(r)
    named = {"pwell": pwell, "pwell_sub": pwell_sub, "nact": nact, "pact": pact, "ptap": ptap,
             "ntap": ntap, "poly": poly}
    named.update({f"conductor{k}": r for k, r in enumerate(conductors)})
    for n, r in named.items():
        if not l2n.is_persisted(r):  # the layers read from the layout are registered already
            l2n.register(r, n)
    cont = g["cont"]
    for a, b in ((pwell_sub, pwell), (pwell, ptap), (nwell, ntap), (cont, nact), (cont, pact),
                 (ntap, cont), (ptap, cont), (poly, cont), (cont, conductors[0])):
        l2n.connect(a, b)
    for a, b in zip(conductors, conductors[1:]):
        l2n.connect(a, b)
    for r in [pwell, pwell_sub, nwell, ntap, ptap, nact, pact, poly, cont] + conductors:
        l2n.connect(r)
    l2n.extract_netlist()
    rim = kdb.Region(ext) - kdb.Region(ext.enlarged(-1, -1))
    top = l2n.netlist().circuit_by_name(c.name)
    n = 0
    for net in top.each_net():
        if not l2n.shapes_of_net(net, pwell, True).interacting(rim).is_empty():
            n += 1
    return n


def joint_obstacle(ly, cell) -> str:
    """Why a layout cannot share a kit DRC run with others ('' when it can):
    a database unit other than 1 nm, a layer of a whole-layout rule
    (WHOLE_LAYOUT_LAYERS), nBuLay drawn, or PWell on the edge of its extent
    on more than one net (substrate_nets)."""
    if abs(ly.dbu - 0.001) > 1e-12:
        return f"database unit {ly.dbu} um, not 0.001"
    drawn = set()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.layer in WHOLE_LAYOUT_LAYERS and not cell.bbox_per_layer(li).empty():
            drawn.add(WHOLE_LAYOUT_LAYERS[info.layer])
    if drawn:
        return "draws " + ", ".join(sorted(drawn)) + ", judged over the whole layout"
    if any(ly.get_info(li).layer == _NBULAY and not cell.bbox_per_layer(li).empty()
           for li in ly.layer_indexes()):
        return "draws nBuLay, whose nets are not modelled for a joint run"
    n = substrate_nets(ly, cell)
    if n > 1:
        return (f"the PWell on the edge of its extent lies on {n} nets, which the PWell between the "
                "layouts of a joint run would join")
    return ""


def write_joint(layouts: dict, gds_out: Path) -> dict:
    """The layouts (name -> (klayout Layout, top cell)) side by side in one
    top cell JOINT_TOP, left to right, their boxes JOINT_GAP_UM apart, each
    moved by whole micrometres (on every grid), every cell of layout i
    renamed 'J<i>_<name>'.  Returns name -> (its box in the joint top cell
    (um), its cells' prefix, its shift (um))."""
    import klayout.db as kdb

    joint = kdb.Layout()
    joint.dbu = 0.001
    top = joint.create_cell(JOINT_TOP)
    um = 1000
    placed = {}
    x = 0
    for i, (name, (ly, cell)) in enumerate(layouts.items()):
        prefix = f"J{i}_"
        src = kdb.Layout()
        src.dbu = ly.dbu
        c = src.create_cell(cell.name)
        c.copy_tree(cell)  # a copy: the caller's layout keeps its names
        for ci in [c.cell_index()] + list(c.called_cells()):
            src.cell(ci).name = prefix + src.cell(ci).name
        new = joint.create_cell(c.name)
        new.copy_tree(c)
        bb = new.bbox()
        if bb.empty():
            raise ItselError(f"kit DRC: layout {name} ({cell.name}) is empty")
        dx = -(-(x - bb.left) // um) * um
        dy = -(-(0 - bb.bottom) // um) * um
        top.insert(kdb.CellInstArray(new.cell_index(), kdb.Trans(dx, dy)))
        box = bb.moved(dx, dy)
        placed[name] = (box.to_dtype(joint.dbu), prefix, kdb.DVector(dx * joint.dbu, dy * joint.dbu))
        x = box.right + JOINT_GAP_UM * um
    area = top.dbbox().width() * top.dbbox().height()
    if area >= KIT_TILING_AREA_UM2:
        raise ItselError(f"kit DRC: the joint layout spans {area:.0f} um2, over the {KIT_TILING_AREA_UM2:.0f} "
                         "um2 above which the kit's main deck tiles some tables; judge fewer layouts at once")
    opt = kdb.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    opt.gds2_libname = "ITSEL"
    joint.write(str(gds_out), opt)
    return placed


def attribute_markers(markers: list[DrcMarker], placed: dict) -> dict[str, list[DrcMarker]]:
    """The items of a joint run, by layout (name -> its items, boxes moved
    back into the layout's own coordinates).  Each item must lie, in every
    placement, inside exactly one layout's box grown by JOINT_MARGIN_UM, the
    same for all placements, and sit in the joint top cell or in a cell of
    that layout; otherwise an error names it."""
    import klayout.db as kdb

    out: dict[str, list[DrcMarker]] = {n: [] for n in placed}
    grown = {n: b.enlarged(JOINT_MARGIN_UM, JOINT_MARGIN_UM) for n, (b, _, _) in placed.items()}
    for m in markers:
        if not m.boxes:
            raise ItselError(f"kit DRC joint run: a {m.rule} item in cell {m.cell} has no geometry or no "
                             "placement in the joint top cell: no layout can be given it")
        owners = set()
        for b in m.boxes:
            inside = [n for n, g in grown.items() if g.contains(b.p1) and g.contains(b.p2)]
            if len(inside) != 1:
                raise ItselError(f"kit DRC joint run: a {m.rule} item at {b} lies in "
                                 f"{'no layout box' if not inside else 'the boxes of ' + ', '.join(inside)}")
            owners.add(inside[0])
        if len(owners) != 1:
            raise ItselError(f"kit DRC joint run: the placements of a {m.rule} item in cell {m.cell} lie in "
                             f"different layouts ({', '.join(sorted(owners))})")
        name = owners.pop()
        _, prefix, shift = placed[name]
        if m.cell != JOINT_TOP and not m.cell.startswith(prefix):
            raise ItselError(f"kit DRC joint run: a {m.rule} item lies in the box of {name} but in cell "
                             f"{m.cell}, not one of its cells")
        out[name].append(DrcMarker(rule=m.rule, cell=m.cell[len(prefix):] if m.cell.startswith(prefix)
                                   else m.cell, boxes=[b.moved(kdb.DVector(-shift.x, -shift.y)) for b in m.boxes]))
    return out


def joint_plan(read: dict) -> dict[str, str]:
    """Which layouts (name -> (klayout Layout, top cell)) go into the joint
    run: name -> '' for those, else why the layout has a run of its own
    (joint_obstacle, or being the only one that could share)."""
    why = {n: joint_obstacle(ly, c) for n, (ly, c) in read.items()}
    shared = [n for n in read if not why[n]]
    if len(shared) == 1:
        why[shared[0]] = "the only layout that can share a run"
    return why


def run_drc_many(kit: Kit, layouts: dict[str, tuple[Path, str]], run_dir: Path, threads: int = 1,
                 jobs: int = 1) -> dict[str, DrcResult]:
    """Kit DRC of several layouts (name -> (GDS, top cell)) in as few kit runs
    as the rules allow: every layout that can share (joint_obstacle) goes
    into one joint layout (run_dir/joint.gds, run in run_dir/joint); a layout
    that cannot, or the only one that can, has a run of its own in
    run_dir/<name> (``jobs`` kit runs at a time).  Each name gets the
    DrcResult its own run_drc gives (counts, markers in its own
    coordinates, exit code 1 exactly when it has violations); ``joint`` and
    ``alone`` say how it was run.  A missing or unreadable layout is an
    error, as is an item of the joint run that no single layout owns."""
    from concurrent.futures import ThreadPoolExecutor

    if not layouts:
        raise ItselError("kit DRC: no layout given")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    read = {n: read_layout(Path(g), t) for n, (g, t) in layouts.items()}
    why = joint_plan(read)
    shared = [n for n in layouts if not why[n]]
    alone = [n for n in layouts if why[n]]

    def own(n):
        r = run_drc(kit, Path(layouts[n][0]), layouts[n][1], run_dir / n, threads=threads)
        r.alone = why[n]
        return r

    def joint():
        jd = _fresh(run_dir / "joint").resolve()
        gds = (run_dir / "joint.gds").resolve()
        placed = write_joint({n: read[n] for n in shared}, gds)
        t0 = time.monotonic()
        code, reports = _kit_drc(kit, gds, JOINT_TOP, jd, threads)
        wall = round(time.monotonic() - t0, 1)
        markers = [m for r in reports for m in read_markers(r)]
        if code not in (0, 1) or (code == 1) != bool(markers):
            raise ItselError(f"kit DRC failed to run (exit {code}, {len(markers)} items); see {jd}")
        by = attribute_markers(markers, placed)
        out = {}
        for n in shared:
            counts: dict[str, int] = {}
            for m in by[n]:
                counts[m.rule] = counts.get(m.rule, 0) + 1
            out[n] = DrcResult(gds=Path(layouts[n][0]).resolve(), top=layouts[n][1], run_dir=jd,
                               exit_code=1 if counts else 0, counts=counts, report=reports[0],
                               markers=by[n], joint=gds, wall_s=wall)
        return out

    res: dict[str, DrcResult] = {}
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(alone) + bool(shared)))) as ex:
        fj = ex.submit(joint) if shared else None
        fa = {n: ex.submit(own, n) for n in alone}
        if fj is not None:
            res.update(fj.result())
        res.update({n: f.result() for n, f in fa.items()})
    return {n: res[n] for n in layouts}


_OK = ("Match", "MatchWithWarning")


def _name(obj) -> str:
    if obj is None:
        return "-"
    if hasattr(obj, "expanded_name"):
        return obj.expanded_name()
    n = obj.name
    return n() if callable(n) else str(n)


NO_XREF = "no cross-reference in lvsdb"


def open_lvsdb(path: Path):
    """(LayoutVsSchematic, its cross-reference or None) of a .lvsdb.  Keep the
    first alive while the second is used: the cross-reference belongs to it."""
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise ItselError(f"kit LVS: no {path.name} in {path.parent}")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as e:
        raise ItselError(f"kit LVS: {path} is not an LVS database klayout can read ({e})") from e
    return lvs, lvs.xref()


def read_lvsdb(path: Path) -> tuple[bool, dict[str, str], list[str]]:
    """Walk the cross-reference of a .lvsdb: every circuit, net, device and
    pin pair must be Match or MatchWithWarning."""
    lvs, xref = open_lvsdb(path)
    if xref is None:
        return False, {}, [NO_XREF]
    circuits: dict[str, str] = {}
    bad: list[str] = []

    def st(s) -> str:
        return str(s).split(".")[-1]

    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        name = f"{a.name if a else '-'}|{b.name if b else '-'}"
        circuits[name] = st(cp.status())
        if circuits[name] not in _OK:
            bad.append(f"circuit {name}: {circuits[name]}")
        for kind, it in (("net", xref.each_net_pair(cp)), ("device", xref.each_device_pair(cp)),
                         ("pin", xref.each_pin_pair(cp)), ("subcircuit", xref.each_subcircuit_pair(cp))):
            for pr in it:
                s = st(pr.status())
                if s not in _OK:
                    f, g = pr.first(), pr.second()
                    fn = _name(f)
                    gn = _name(g)
                    bad.append(f"{kind} {fn}|{gn}: {s}")
    if not circuits:
        bad.append("no circuit pair in the cross-reference")
    bad += name_mismatches(xref)
    ok = bool(circuits) and not bad
    return ok, circuits, bad


def name_mismatches(xref) -> list[str]:
    """The kit comparer pairs nets by topology: two input pins whose labels are
    swapped (D on the clock net, G on the data net) still come out as 'Match'.
    Every paired pin or net whose layout and schematic names differ is a
    mismatch here (auto-named '$..' nets and one-sided pairs are skipped)."""
    bad: list[str] = []
    for cp in xref.each_circuit_pair():
        for kind, it in (("pin", xref.each_pin_pair(cp)), ("net", xref.each_net_pair(cp))):
            for pr in it:
                a, b = _name(pr.first()), _name(pr.second())
                if a == "-" or b == "-" or not a or not b or a.startswith("$") or b.startswith("$"):
                    continue
                if a.split(".")[-1].upper() != b.split(".")[-1].upper():
                    bad.append(f"{kind} layout {a} paired with schematic {b}")
    return sorted(set(bad))


def kit_outcome(log_text: str | None) -> tuple[str, str]:
    """The kit's own outcome from the text of its klayout log (None: no log):
    (MATCH | MISMATCH | UNDECIDED, the signature line or why it is undecided).
    A log with neither signature, or with both, is undecided, never a match."""
    if log_text is None:
        return UNDECIDED, "no klayout log: the kit's outcome is unknown"
    m, x = KIT_MATCH_SIGNATURE in log_text, KIT_MISMATCH_SIGNATURE in log_text
    if m and x:
        return UNDECIDED, f"the klayout log holds both {KIT_MATCH_SIGNATURE!r} and {KIT_MISMATCH_SIGNATURE!r}"
    if m:
        return MATCH, KIT_MATCH_SIGNATURE
    if x:
        return MISMATCH, KIT_MISMATCH_SIGNATURE
    return UNDECIDED, (f"the klayout log holds neither {KIT_MATCH_SIGNATURE!r} "
                       f"nor {KIT_MISMATCH_SIGNATURE!r}")


def read_kit_outcome(log: Path) -> tuple[str, str]:
    """:func:`kit_outcome` of the klayout log ``log`` (a missing log is undecided)."""
    log = Path(log)
    if not log.is_file():
        return UNDECIDED, f"no klayout log {log}: the kit's outcome is unknown"
    return kit_outcome(log.read_text(errors="replace"))


def _opt_name(obj) -> str | None:
    return None if obj is None else _name(obj)


def xref_partners(xref) -> list[dict]:
    """Each circuit pair of a cross-reference as plain data: which sides it
    has, the schematic's pin count, both sides' device counts, and the
    (layout, schematic) names of every pin and device pair (None: no partner)."""
    out = []
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        out.append({
            "circuit": f"{a.name if a else '-'}|{b.name if b else '-'}",
            "layout": a is not None, "schematic": b is not None,
            "schematic_pins": b.pin_count() if b else 0,
            "layout_devices": sum(1 for _ in a.each_device()) if a else 0,
            "schematic_devices": sum(1 for _ in b.each_device()) if b else 0,
            "pins": [(_opt_name(p.first()), _opt_name(p.second())) for p in xref.each_pin_pair(cp)],
            "devices": [(_opt_name(d.first()), _opt_name(d.second())) for d in xref.each_device_pair(cp)],
        })
    return out


def partner_mismatches(pairs: list[dict]) -> list[str]:
    """The partners term over :func:`xref_partners` data: every circuit has a
    partner; every schematic pin has a layout pin (as many paired pins as the
    schematic has pins); every device has a partner and both sides have as
    many devices.  The comparer lists a schematic pin whose layout port is
    missing as a 'Match' pair with no layout side, so the pair status alone
    does not show it.  A layout pin without a schematic partner is no fault:
    the layout's top circuit has a pin for every labelled net, internal nodes
    (labelled for the extraction) too."""
    bad: list[str] = []
    for r in pairs:
        c = r["circuit"]
        if not (r["layout"] and r["schematic"]):
            bad.append(f"circuit {c}: no {'layout' if not r['layout'] else 'schematic'} partner")
            continue
        paired = {s for lay, s in r["pins"] if lay is not None and s is not None}
        for lay, s in r["pins"]:
            if lay is None and s is not None:
                bad.append(f"pin -|{s} of {c}: schematic pin without a layout partner")
        if len(paired) != r["schematic_pins"]:
            bad.append(f"pins of {c}: {r['schematic_pins']} in the schematic, "
                       f"{len(paired)} with a layout partner")
        for lay, s in r["devices"]:
            if lay is None or s is None:
                bad.append(f"device {lay or '-'}|{s or '-'} of {c}: "
                           f"no {'layout' if lay is None else 'schematic'} partner")
        if r["layout_devices"] != r["schematic_devices"]:
            bad.append(f"devices of {c}: {r['layout_devices']} in the layout, "
                       f"{r['schematic_devices']} in the schematic")
    return bad


def read_partners(path: Path) -> list[str]:
    """:func:`partner_mismatches` of a .lvsdb."""
    lvs, xref = open_lvsdb(path)
    if xref is None:
        return [NO_XREF]
    pairs = xref_partners(xref)  # plain data: nothing refers to lvs once it is gone
    return partner_mismatches(pairs)


def lvs_verdict(outcome: str, outcome_text: str, xref_ok: bool, xref_bad: list[str],
                partner_bad: list[str]) -> tuple[bool, dict[str, bool], list[str]]:
    """(match, term -> holds, mismatch lines): a match only when every term of
    LVS_TERMS holds; each line starts with the term it fails."""
    if outcome not in (MATCH, MISMATCH, UNDECIDED):
        raise ItselError(f"LVS verdict: unknown kit outcome {outcome!r}")
    terms = {"kit_outcome": outcome == MATCH,
             "xref": bool(xref_ok) and not xref_bad,
             "partners": not partner_bad}
    lines: list[str] = []
    if not terms["kit_outcome"]:
        lines.append(f"kit_outcome: {outcome} ({outcome_text})")
    lines += [f"partners: {b}" for b in partner_bad]
    lines += [f"xref: {b}" for b in xref_bad]
    if not terms["xref"] and not xref_bad:
        lines.append("xref: cross-reference not a match")
    return all(terms[t] for t in LVS_TERMS), terms, lines


def run_lvs(kit: Kit, gds: Path, cdl: Path, top: str, run_dir: Path) -> LvsResult:
    """Kit LVS (deep mode) against a schematic CDL.  The verdict
    (:func:`lvs_verdict`) needs the kit's own outcome from its klayout log,
    the .lvsdb cross-reference, and a partner for every schematic pin and device."""
    gds = Path(gds).resolve()
    cdl = Path(cdl).resolve()
    run_dir = _fresh(Path(run_dir)).resolve()
    cmd = [kit.python_exe, str(kit.lvs_script), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={top}", f"--run_dir={run_dir}", "--run_mode=deep"]
    p = subprocess.run(cmd, cwd=run_dir, env=kit.env(), capture_output=True, text=True)
    (run_dir / "run_lvs.stdout.log").write_text(p.stdout + p.stderr)
    base = gds.name.split(".")[0]  # run_lvs.py names its outputs so
    if not (run_dir / f"{base}.lvsdb").is_file():
        raise ItselError(f"kit LVS wrote no {base}.lvsdb in {run_dir} (exit {p.returncode}); "
                         f"see {run_dir / 'run_lvs.stdout.log'}")
    return read_lvs_reports(gds, cdl, top, run_dir)


def read_lvs_reports(gds: Path, cdl: Path, top: str, run_dir: Path) -> LvsResult:
    """The verdict (:func:`lvs_verdict`) from the reports a kit LVS run wrote
    in ``run_dir``: the kit's outcome from its klayout log <gds base>.log (a
    missing or unreadable log is undecided: no match) and the cross-reference
    and partners from <gds base>.lvsdb (missing, or not an LVS database:
    ItselError)."""
    gds, cdl, run_dir = Path(gds), Path(cdl), Path(run_dir)
    base = gds.name.split(".")[0]
    lvsdb = run_dir / f"{base}.lvsdb"
    log = run_dir / f"{base}.log"
    outcome, outcome_text = read_kit_outcome(log)
    xref_ok, circuits, xref_bad = read_lvsdb(lvsdb)
    ok, terms, lines = lvs_verdict(outcome, outcome_text, xref_ok, xref_bad, read_partners(lvsdb))
    return LvsResult(gds=gds, cdl=cdl, top=top, run_dir=run_dir, match=ok,
                     circuits=circuits, mismatches=lines, lvsdb=lvsdb, kit_outcome=outcome,
                     kit_outcome_text=outcome_text, kit_log=log if log.is_file() else None,
                     terms=terms)
