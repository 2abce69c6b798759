"""Deliberate test bug: a parasitics fault planted in a COPY of an extracted
netlist.

Not product code.  The tests load this file with conftest's
load_case("faults/pex.py") to show that the parasitics gate
(itsel.pex.check_caps) refuses it.
"""
from __future__ import annotations

from pathlib import Path
from typing import Sequence

from itsel.cdl import logical_lines
from itsel.errors import ItselError
from itsel.pex import ground_nets, net_caps, net_of
from itsel.sim.netlist import read_subckts


def double_coupling(src: Path, dst: Path, ground: Sequence[str] | None = None) -> Path:
    """A copy of ``src`` in which every net's coupling capacitance is added to
    its grounded capacitance once more (what Magic's extresist does when it
    counts coupling twice), in every subcircuit: one extra capacitor per net,
    from a node of the net to the ground net.  Per-net sums from
    itsel.pex.net_caps."""
    src, dst = Path(src), Path(dst)
    if not src.is_file():
        raise ItselError(f"netlist not found: {src}")
    text = src.read_text()
    subs = read_subckts(text)
    extra: dict[str, list[str]] = {}
    for name, sub in subs.items():
        gset = set(ground) if ground is not None else ground_nets(sub)
        gnode = sorted(g for g in gset if g != "0")[0] if len(gset) > 1 else "0"
        nodes = sorted(sub.nets())
        k = 0
        for net, c in net_caps(src, name, ground=sorted(gset)).items():
            if c.coupling <= 0:
                continue
            node = net if net in nodes else next(n for n in nodes if net_of(n) == net)
            extra.setdefault(name, []).append(f"CDBL{k} {node} {gnode} {c.coupling:.6g}f")
            k += 1
    out: list[str] = []
    cur = None
    for ln in logical_lines(text):
        low = ln.strip().lower()
        if low.startswith(".subckt"):
            cur = ln.split()[1]
        elif low.startswith(".ends") and cur is not None:
            out += extra.get(cur, [])
            cur = None
        out.append(ln)
    dst.write_text("\n".join(out) + "\n")
    return dst
