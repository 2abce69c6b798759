"""Wiring capacitance of named nets in an extracted netlist (Magic, C only).

    wiring_caps(netlist, top) -> WireCaps(total, pairs)
        total[net]: every capacitor with one terminal on the net (its pieces
        NET, NET.t0, NET.n1 ... of an R+C netlist count as the net), the other on
        a different net, in fF; pairs[(a, b)]: a-b coupling, substrate and
        supplies included (Magic's substrate node is the ground net here).
    check_wiring_caps(caps, limits) -> CapCheck(ok, over)
        limits {net: fF}; a net above its limit (or missing) is named in over.

Transistor capacitances are in the device models, not here: these are the
wires, contacts and gate-poly stubs the layout adds.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import ItselError

_UNIT = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "m": 1e12}


def _farad_to_ff(tok: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", tok)
    if not m:
        raise ItselError(f"capacitor value {tok!r} is not a number")
    v = float(m.group(1))
    suffix = m.group(2).lower()
    if not suffix:
        return v * 1e15
    if suffix[0] not in _UNIT:
        raise ItselError(f"capacitor value {tok!r}: unknown unit")
    return v * _UNIT[suffix[0]]


def _net(node: str) -> str:
    return node.split(".", 1)[0]


@dataclass
class WireCaps:
    netlist: Path
    total: dict = field(default_factory=dict)  # net -> fF
    pairs: dict = field(default_factory=dict)  # (net, net) sorted -> fF

    def worst(self, n: int = 8, exclude: tuple = ()) -> list[tuple[str, str, float]]:
        """The n largest couplings between two nets, neither in ``exclude``
        (pass the supplies, e.g. the cell's power and ground pins)."""
        rows = [(a, b, v) for (a, b), v in self.pairs.items() if a not in exclude and b not in exclude]
        return sorted(rows, key=lambda r: (-r[2], r[0], r[1]))[:n]

    def as_dict(self, nets: list[str] | None = None, exclude: tuple = ()) -> dict:
        keep = sorted(self.total) if nets is None else nets
        return {"total_fF": {k: round(self.total.get(k, 0.0), 3) for k in keep},
                "worst_couplings_fF": [[a, b, round(v, 3)] for a, b, v in self.worst(exclude=exclude)]}


def wiring_caps(netlist: Path, top: str) -> WireCaps:
    """Sum the capacitors of subcircuit ``top`` in an extracted netlist per net."""
    from ..sim.netlist import read_subckts

    netlist = Path(netlist)
    subs = read_subckts(netlist.read_text())
    if top not in subs:
        raise ItselError(f"{netlist}: no subcircuit {top}")
    res = WireCaps(netlist=netlist)
    n = 0
    for line in subs[top].elements("C"):
        tok = line.split()
        if len(tok) < 4:
            raise ItselError(f"{netlist}: capacitor line {line!r} has no value")
        a, b, v = _net(tok[1]), _net(tok[2]), _farad_to_ff(tok[3])
        n += 1
        if a == b:
            continue
        res.total[a] = res.total.get(a, 0.0) + v
        res.total[b] = res.total.get(b, 0.0) + v
        key = tuple(sorted((a, b)))
        res.pairs[key] = res.pairs.get(key, 0.0) + v
    if n == 0:
        raise ItselError(f"{netlist}: subcircuit {top} has no capacitor (not an extraction with parasitics)")
    return res


@dataclass
class CapCheck:
    ok: bool
    over: dict = field(default_factory=dict)  # net -> (fF, limit)


def check_wiring_caps(caps: WireCaps, limits: dict) -> CapCheck:
    over = {}
    for net in sorted(limits):
        v = caps.total.get(net)
        if v is None or v > float(limits[net]) + 1e-9:
            over[net] = (None if v is None else round(v, 4), float(limits[net]))
    return CapCheck(ok=not over, over=over)
