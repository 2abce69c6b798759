"""The chain netlist: a structural Verilog module checked against the spec
(latch i enabled by the first clock for even i, the second for odd i; data
from the previous latch's q).  Pins are the latch's, by role."""
from __future__ import annotations

import re

from ..errors import ItselError
from .spec import BlockSpec, chain_pins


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


def check_chain_netlist(spec: BlockSpec, text: str, supplies: bool = False) -> list[str]:
    """Problems with the netlist as a two-phase chain of the spec (empty: good).
    Latch i: enable = first clock for even i, second for odd i; data from the
    previous q.  ``supplies``: the latch's supply pins may be ports (the routed
    netlist)."""
    bad: list[str] = []
    pins_of = chain_pins(spec)
    try:
        ports, insts = parse_structural(text, spec.design, spec.latch)
    except ItselError as e:
        return [str(e)]
    phi = [c.name for c in spec.clocks]
    want_ports = {spec.data_in: "input", spec.data_out: "output", phi[0]: "input", phi[1]: "input"}
    if supplies:
        want_ports.update({s: "inout" for s in (pins_of.power, pins_of.ground) if s in ports})
    if ports != want_ports:
        bad.append(f"ports {ports} != {want_ports}")
    if len(insts) != spec.n_latches:
        bad.append(f"{len(insts)} {spec.latch} instances, spec wants {spec.n_latches}")
        return bad
    by_d = {}
    for name, pins in insts:
        if set(pins) != pins_of.signal and set(pins) != pins_of.every:
            bad.append(f"{name}: pins {sorted(pins)} (the latch has {sorted(pins_of.every)})")
            return bad
        by_d.setdefault(pins[pins_of.data], []).append((name, pins))
    net = spec.data_in
    seen = set()
    for i in range(spec.n_latches):
        cand = by_d.get(net, [])
        if len(cand) != 1:
            bad.append(f"stage {i}: {len(cand)} latches take {pins_of.data} from net {net}")
            return bad
        name, pins = cand[0]
        if name in seen:
            bad.append(f"stage {i}: loop at {name}")
            return bad
        seen.add(name)
        if pins[pins_of.enable] != phi[i % 2]:
            bad.append(f"stage {i} ({name}): {pins_of.enable} = {pins[pins_of.enable]}, "
                       f"two-phase chain wants {phi[i % 2]}")
        net = pins[pins_of.q]
    if net != spec.data_out:
        bad.append(f"last latch drives {net}, not {spec.data_out}")
    return bad
