"""The block netlist: a structural Verilog module checked against the spec.

The block is the two-phase chain (latch i enabled by the first phase for even
i, the second for odd i; data from the previous latch's q; the first from the
data input) followed by the read-out pipeline (flip-flop j clocked by the
flop clock, cleared by the clear input, data from the previous stage's q --
the chain's last latch for the first flop --; the last flop drives the data
output).  Nothing else: no other instance, no net with two drivers.  Pins are
the cells', by role (:func:`itsel.block.spec.chain_pins`,
:func:`itsel.block.spec.flop_pins`)."""
from __future__ import annotations

import re
from dataclasses import dataclass

from ..errors import ItselError
from .spec import BlockSpec, chain_pins, flop_pins

DECLARATIONS = ("input", "output", "inout", "wire", "reg", "supply0", "supply1")


@dataclass(frozen=True)
class Instance:
    name: str
    master: str
    pins: dict  # pin -> net


def parse_structural(text: str, top: str) -> tuple[dict, list[Instance]]:
    """(ports {name: direction}, [Instance]) of module ``top``: every instance
    whatever its master.  A statement that is neither a declaration nor an
    instance is an error (an unparsed line is never a pass)."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    m = re.search(rf"\bmodule\s+{re.escape(top)}\b(.*?)\bendmodule", text, re.S)
    if not m:
        raise ItselError(f"netlist has no module {top}")
    body = re.sub(r"^\s*\([^;]*\)\s*;", "", m.group(1), count=1)  # the port list of the header
    ports: dict[str, str] = {}
    insts: list[Instance] = []
    for stmt in body.split(";"):
        s = " ".join(stmt.split())
        if not s:
            continue
        word = s.split(" ", 1)[0]
        if word in DECLARATIONS:
            if word in ("input", "output", "inout"):
                for n in re.sub(r"^\w+\s+(?:wire\s+)?", "", s).split(","):
                    ports[n.strip().lstrip("\\")] = word
            continue
        mi = re.fullmatch(r"(\\?\S+)\s+(\\?\S+)\s*\((.*)\)", s)
        if not mi:
            raise ItselError(f"netlist {top}: cannot read statement {s[:80]!r}")
        pins = {p: n.strip().lstrip("\\").strip()
                for p, n in re.findall(r"\.(\w+)\s*\(\s*([^)]*?)\s*\)", mi.group(3))}
        insts.append(Instance(mi.group(2).lstrip("\\"), mi.group(1).lstrip("\\"), pins))
    return ports, insts


def block_ports(spec: BlockSpec) -> dict[str, str]:
    """The block's signal ports and their directions."""
    out = {p: "input" for p in spec.inputs}
    out[spec.data_out] = "output"
    return out


def check_block_netlist(spec: BlockSpec, text: str, supplies: bool = False) -> list[str]:
    """Problems with the netlist as the spec's block (empty: good): the chain,
    then the read-out pipeline.  ``supplies``: the cells' supply pins may be
    ports and pins (the routed netlist)."""
    return _walk(spec, text, supplies)[0]


# the old name: the chain check is the block check
check_chain_netlist = check_block_netlist


def block_order(spec: BlockSpec, text: str) -> list[tuple[str, str]]:
    """(instance, master) in data order -- the chain's latches, then the
    pipeline's flops -- as far as the netlist can be followed; the instances
    not reached follow in file order (the placement takes every instance)."""
    return _walk(spec, text, True)[1]


def _walk(spec: BlockSpec, text: str, supplies: bool) -> tuple[list[str], list[tuple[str, str]]]:
    bad: list[str] = []
    order: list[tuple[str, str]] = []
    lat, ff = chain_pins(spec), flop_pins(spec)
    try:
        ports, insts = parse_structural(text, spec.design)
    except ItselError as e:
        return [str(e)], order
    want_ports = block_ports(spec)
    if supplies:
        want_ports.update({s: "inout" for s in (lat.power, lat.ground) if s in ports})
    if ports != want_ports:
        bad.append(f"ports {ports} != {want_ports}")
    pins_of = {spec.latch: lat, spec.flop: ff}
    counts = {spec.latch: spec.n_latches, spec.flop: spec.n_flops}
    for inst in insts:
        p = pins_of.get(inst.master)
        if p is None:
            bad.append(f"{inst.name}: master {inst.master} is not a signal cell of the spec "
                       f"({spec.latch}, {spec.flop})")
        elif set(inst.pins) != p.signal and set(inst.pins) != p.every:
            bad.append(f"{inst.name}: pins {sorted(inst.pins)} (the {inst.master} has {sorted(p.every)})")
    for master, n in counts.items():
        got = sum(1 for i in insts if i.master == master)
        if got != n:
            bad.append(f"{got} {master} instances, spec wants {n}")
    # one driver per net: the cells' q pins and the block's inputs
    drivers: dict[str, list[str]] = {p: [p] for p, d in ports.items() if d == "input"}
    for inst in insts:
        p = pins_of.get(inst.master)
        if p is not None and p.q in inst.pins:
            drivers.setdefault(inst.pins[p.q], []).append(f"{inst.name}/{p.q}")
    bad += [f"net {n} has {len(d)} drivers: {', '.join(d)}" for n, d in drivers.items() if len(d) > 1]
    if bad:
        return bad, order + [(i.name, i.master) for i in insts]

    by_d: dict[tuple[str, str], list[Instance]] = {}
    for inst in insts:
        by_d.setdefault((inst.master, inst.pins[pins_of[inst.master].data]), []).append(inst)
    net, seen = spec.data_in, set()
    stages = [(spec.latch, i) for i in range(spec.n_latches)] + [(spec.flop, j) for j in range(spec.n_flops)]
    for master, i in stages:
        p = pins_of[master]
        what = "latch" if master == spec.latch else "flop"
        cand = by_d.get((master, net), [])
        if len(cand) != 1:
            bad.append(f"{what} stage {i}: {len(cand)} {master} take {p.data} from net {net}")
            break
        inst = cand[0]
        if inst.name in seen:
            bad.append(f"{what} stage {i}: loop at {inst.name}")
            break
        seen.add(inst.name)
        order.append((inst.name, master))
        if master == spec.latch:
            want = spec.phases[i % 2]
            if inst.pins[lat.enable] != want:
                bad.append(f"latch stage {i} ({inst.name}): {lat.enable} = {inst.pins[lat.enable]}, "
                           f"two-phase chain wants {want}")
        else:
            for pin, want in ((ff.clock, spec.flop_clock), (ff.clear, spec.clear_in)):
                if inst.pins.get(pin) != want:
                    bad.append(f"flop stage {i} ({inst.name}): {pin} = {inst.pins.get(pin)}, read-out wants {want}")
        net = inst.pins[p.q]
        if net == spec.data_out and (master, i) != stages[-1]:
            bad.append(f"{what} stage {i} ({inst.name}) drives {net} before the end of the read-out")
            break
    else:
        if net != spec.data_out:
            bad.append(f"the last flop drives {net}, not {spec.data_out}")
    order += [(i.name, i.master) for i in insts if i.name not in seen]
    return bad, order
