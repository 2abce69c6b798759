"""A kit cell extracted the way ITSEL's own cells are (Magic, C only), with
the kit schematic's net names.

``extract_kit_cell(kit, spec, run_dir)`` takes the cell named by ``spec``
(a kitcells/<name>.json CellSpec, itsel.cells.get_kit_cell) out of the kit's
GDS (kit.stdcell_gds) into ``run_dir/<name>.gds``, extracts it with
:func:`itsel.pex.run_pex` (C only) in ``run_dir/magic`` and renames the nets
Magic could not name (``a_<x>_<y>#``: the kit labels only the pins) to the
kit schematic's names, so that the storage nodes listed in the spec exist.

The names come from a graph isomorphism between the extracted subcircuit and
the kit's spice netlist of the cell (libs.ref/sg13g2_stdcell/spice, X lines):
a bipartite graph of devices and nets; a device carries its model, W and L
(W and L equal within 2 %); a device-net edge carries the terminal classes
that join them (gate ``g``, source/drain ``sd``, bulk ``b``, so a bulk edge
leads to its supply); a port net carries its name, so ports map to the ports
of the same name.  The isomorphism must exist, and every storage node of the
spec must map to the same extracted net in every isomorphism found (up to
:data:`MAX_MATCHES` of them); otherwise an ItselError says which.  The
renamed netlist ``run_dir/<name>.pex.spice`` keeps Magic's subcircuit header
(same ports, same order); every element line (devices and capacitors) is
rewritten with the new names, so the parasitic capacitors follow their nets.
"""
from __future__ import annotations

import re
from pathlib import Path

from .cells import CellSpec
from .errors import ItselError
from .kit import Kit
from .pex import PexResult, run_pex

MAX_MATCHES = 200  # isomorphisms enumerated to show the storage-node names are unique
W_TOL = 0.02  # relative W/L tolerance between layout and schematic devices


# ---------------------------------------------------------------------------
# the kit's schematic
# ---------------------------------------------------------------------------
def kit_spice(kit: Kit) -> Path:
    return kit.stdcell / "spice" / "sg13g2_stdcell.spice"


def _spice_block(path: Path, name: str) -> str:
    from .sim.netlist import subckt_block

    try:
        return subckt_block(path.read_text(), name)
    except ItselError:
        raise ItselError(f"the kit's spice netlist {path} has no subcircuit {name!r}") from None


def kit_schematic(kit: Kit, name: str, run_dir: Path | None = None) -> Path:
    """The kit's spice netlist holding cell ``name`` (X lines for the kit
    models).  Without ``run_dir``: the kit's own library file (checked to hold
    the cell).  With ``run_dir``: ``run_dir/<name>.spice`` holding that one
    subcircuit (what a bench should include: the library holds every cell)."""
    path = kit_spice(kit)
    if not path.is_file():
        raise ItselError(f"the kit's spice netlist is missing: {path}")
    block = _spice_block(path, name)
    if run_dir is None:
        return path
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / f"{name}.spice"
    out.write_text(f"* {name} from {path}\n" + block)
    return out


# ---------------------------------------------------------------------------
# the kit's layout
# ---------------------------------------------------------------------------
def kit_cell_gds(kit: Kit, name: str, dest: Path) -> Path:
    """A GDS holding only cell ``name`` (and its children) of the kit's GDS."""
    import klayout.db as kdb

    src = kit.stdcell_gds
    if not src.is_file():
        raise ItselError(f"the kit's GDS is missing: {src}")
    ly = kdb.Layout()
    ly.read(str(src))
    cell = ly.cell(name)
    if cell is None:
        raise ItselError(f"the kit's GDS {src.name} has no cell {name!r}")
    opt = kdb.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.select_cell(cell.cell_index())
    dest = Path(dest)
    dest.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dest), opt)
    return dest


# ---------------------------------------------------------------------------
# device/net graphs and the isomorphism
# ---------------------------------------------------------------------------
_NUM = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[afpnumk])?$")
_SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6}


def _num(text: str) -> float:
    m = _NUM.match(text.strip().lower())
    if not m:
        raise ItselError(f"not a number: {text!r}")
    return float(m.group(1)) * _SCALE[m.group(2) or ""]


def _devices(sub) -> list[tuple[str, str, list[str], dict[str, float]]]:
    """(instance, model, nodes, {w, l}) of the X lines of a subcircuit."""
    from .sim.netlist import element_nodes

    out = []
    for ln in sub.elements("X"):
        tok = ln.split()
        pos = [t for t in tok[1:] if "=" not in t]
        params = {}
        for t in tok[1:]:
            if "=" in t:
                k, v = t.split("=", 1)
                if k.lower() in ("w", "l", "m", "ng"):
                    params[k.lower()] = _num(v)
        out.append((tok[0], pos[-1], element_nodes(ln), params))
    return out


def _classes(model: str, n: int) -> list[str]:
    if "mos" in model.lower() and n == 4:
        return ["sd", "g", "sd", "b"]
    return [f"t{k}" for k in range(n)]


def _graph(sub):
    import networkx as nx

    g = nx.Graph()
    ports = set(sub.ports)
    for net in sub.nets():
        g.add_node(("net", net), kind="net", port=net if net in ports else "")
    for inst, model, nodes, params in _devices(sub):
        if params.get("m", 1.0) != 1.0 or params.get("ng", 1.0) != 1.0:
            raise ItselError(f"{sub.name}: device {inst} has m/ng other than 1: not supported here")
        dev = ("dev", inst)
        g.add_node(dev, kind="dev", model=model, w=params.get("w"), l=params.get("l"))
        for net, cls in zip(nodes, _classes(model, len(nodes))):
            e = g.get_edge_data(dev, ("net", net))
            if e is None:
                g.add_edge(dev, ("net", net), cls=(cls,))
            else:
                e["cls"] = tuple(sorted(e["cls"] + (cls,)))
    return g


def _close(a, b) -> bool:
    if a is None or b is None:
        return a is b
    return abs(a - b) <= W_TOL * max(abs(a), abs(b))


def _node_match(a: dict, b: dict) -> bool:
    if a["kind"] != b["kind"]:
        return False
    if a["kind"] == "net":
        return a["port"] == b["port"]
    return a["model"] == b["model"] and _close(a["w"], b["w"]) and _close(a["l"], b["l"])


def _edge_match(a: dict, b: dict) -> bool:
    return tuple(sorted(a["cls"])) == tuple(sorted(b["cls"]))


def match_nets(extracted, schematic, storage: list[str]) -> tuple[dict[str, str], list[str]]:
    """Extracted net -> schematic net for every net on a device, by graph
    isomorphism.  Returns (mapping, nets whose name differed between the
    isomorphisms found).  ItselError when no isomorphism exists, when a
    storage node is not a schematic net, or when a storage node's extracted
    net is not unique."""
    from networkx.algorithms.isomorphism import GraphMatcher

    if sorted(extracted.ports) != sorted(schematic.ports):
        raise ItselError(f"{extracted.name}: extracted ports {' '.join(sorted(extracted.ports))} are not "
                         f"the schematic's {' '.join(sorted(schematic.ports))}")
    sch_nets = schematic.nets()
    unknown = [s for s in storage if s not in sch_nets]
    if unknown:
        raise ItselError(f"{schematic.name}: storage node(s) {', '.join(unknown)} are not nets of the "
                         f"kit schematic (its internal nets: "
                         f"{' '.join(sorted(sch_nets - set(schematic.ports)))})")
    ge, gs = _graph(extracted), _graph(schematic)
    ne = sum(1 for _, d in ge.nodes(data=True) if d["kind"] == "dev")
    ns = sum(1 for _, d in gs.nodes(data=True) if d["kind"] == "dev")
    gm = GraphMatcher(ge, gs, node_match=_node_match, edge_match=_edge_match)
    first: dict | None = None
    images: dict[str, set[str]] = {}
    ambiguous: set[str] = set()
    count = 0
    for iso in gm.isomorphisms_iter():
        count += 1
        m = {e[1]: s[1] for e, s in iso.items() if e[0] == "net"}
        if first is None:
            first = m
        else:
            ambiguous |= {k for k, v in m.items() if first[k] != v}
        inv = {v: k for k, v in m.items()}
        for s in storage:
            images.setdefault(s, set()).add(inv[s])
        if count >= MAX_MATCHES:
            break
    if first is None:
        raise ItselError(f"{extracted.name}: the extracted devices ({ne}) and nets do not match the kit "
                         f"schematic ({ns} devices) as a graph (model, W/L, gate vs source/drain, ports "
                         f"by name): no isomorphism")
    multi = {s: sorted(v) for s, v in images.items() if len(v) > 1}
    if multi:
        raise ItselError(f"{extracted.name}: storage node(s) not unique in the layout: "
                         + "; ".join(f"{s} could be {' or '.join(v)}" for s, v in multi.items()))
    if count >= MAX_MATCHES and storage:
        raise ItselError(f"{extracted.name}: {MAX_MATCHES} isomorphisms enumerated without settling "
                         f"whether the storage nodes are unique")
    return first, sorted(ambiguous)


def _rename_line(line: str, names: dict[str, str]) -> str:
    from .sim.netlist import element_nodes

    nodes = element_nodes(line)
    if not nodes:
        return line
    tok = line.split()
    out, k = [tok[0]], 0
    for t in tok[1:]:
        if k < len(nodes) and "=" not in t and t != "$" and not t.startswith("$"):
            out.append(names.get(t, t))
            k += 1
        else:
            out.append(t)
    return " ".join(out)


def extract_kit_cell(kit: Kit, spec: CellSpec, run_dir: Path) -> PexResult:
    """The kit cell ``spec`` extracted from the kit's GDS (Magic, C only) with
    its internal nets named as in the kit's schematic; the netlist is
    ``run_dir/<name>.pex.spice`` (run_dir/magic holds Magic's own output)."""
    from .sim.netlist import read_subckts

    name = spec.name
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    sch_path = kit_schematic(kit, name, run_dir)
    schematic = read_subckts(sch_path.read_text())[name]
    gds = kit_cell_gds(kit, name, run_dir / f"{name}.gds")
    pex = run_pex(kit, gds, name, run_dir / "magic", require_nets=spec.pin_names)
    subs = read_subckts(pex.netlist.read_text())
    extracted = subs[name]
    mapping, ambiguous = match_nets(extracted, schematic, spec.storage_nodes)
    names = {e: s for e, s in mapping.items() if e != s}
    for e, s in mapping.items():
        if e in extracted.ports and e != s:
            raise ItselError(f"{name}: port {e} matched schematic net {s}")
    # nets on capacitors only (no device) keep Magic's name: it must not clash
    kept = extracted.nets() - set(mapping)
    clash = sorted(kept & set(mapping.values()))
    if clash:
        raise ItselError(f"{name}: unmatched extracted net(s) {', '.join(clash)} clash with schematic names")
    body = [_rename_line(ln, names) for ln in extracted.body]
    lines = [f"* {name}: Magic C-only extraction of {kit.stdcell_gds.name} ({pex.netlist}),",
             f"* internal nets renamed to the kit schematic's ({sch_path.name}) by graph isomorphism:"]
    lines += [f"*   {e} -> {s}" for e, s in sorted(names.items(), key=lambda kv: kv[1])]
    if ambiguous:
        lines.append(f"* (several isomorphisms: names of {', '.join(names.get(a, a) for a in ambiguous)} "
                     f"taken from the first one)")
    lines += [f".subckt {name} {' '.join(extracted.ports)}", *body, f".ends {name}", ""]
    out = run_dir / f"{name}.pex.spice"
    out.write_text("\n".join(lines))
    sub = read_subckts(out.read_text())[name]
    if sub.ports != extracted.ports:
        raise ItselError(f"{out}: ports changed in the renaming")
    missing = [s for s in spec.storage_nodes if s not in sub.nets()]
    if missing:
        raise ItselError(f"{out}: storage node(s) {', '.join(missing)} absent after renaming")
    named = sorted(n for n in sub.nets() if n not in sub.ports and "#" not in n)
    return PexResult(netlist=out, tool="magic", n_caps=len(sub.elements("C")),
                     n_res=len(sub.elements("R")), ports=list(sub.ports), resistance=False,
                     run_dir=run_dir, log=pex.log, nets=named)
