"""Deliberate test bug: netlist faults planted in a COPY of a netlist.

Not product code.  The tests load this file with conftest's
load_case("faults/netlist.py") to show that a gate catches the fault:
swap_nets exchanges two nets (e.g. D and G), open_gate leaves one
transistor's gate on a net of its own (an interlock wire cut, in a netlist).
"""
from __future__ import annotations

from pathlib import Path

from itsel.cdl import logical_lines
from itsel.errors import ItselError
from itsel.sim.netlist import element_nodes


def _base(node: str) -> str:
    """Magic's extresist splits a net into NET, NET.t0, NET.n1...: the net is NET."""
    return node.split(".", 1)[0]


def _map_nodes(line: str, fn) -> str:
    """Apply ``fn`` to every node token of an element line or .subckt header."""
    tok = line.split()
    if not tok:
        return line
    if tok[0].lower() == ".subckt":
        return " ".join(tok[:2] + [fn(t) if "=" not in t else t for t in tok[2:]])
    nodes = element_nodes(line)
    if not nodes:
        return line
    out, k = [tok[0]], 0
    for t in tok[1:]:
        if "=" not in t and k < len(nodes):
            out.append(fn(t))
            k += 1
        else:
            out.append(t)
    return " ".join(out)


def swap_nets(src: Path | str, dst: Path | str, a: str, b: str) -> Path:
    """Copy of a netlist (CDL or extracted) with nets ``a`` and ``b`` exchanged
    everywhere, ports included: a bench connecting by name then drives a's
    pin into what was b (e.g. D and G swapped)."""
    def fn(t: str) -> str:
        base, sep, rest = t.partition(".")
        if base == a:
            return b + sep + rest
        if base == b:
            return a + sep + rest
        return t
    text = Path(src).read_text()
    dst = Path(dst)
    dst.write_text("\n".join(_map_nodes(ln, fn) for ln in logical_lines(text)) + "\n")
    return dst


def open_gate(src: Path | str, dst: Path | str, model: str, drain: str, gate: str,
              cut_net: str = "ITSEL_CUT") -> Path:
    """Copy of a netlist with the gate of the one ``model`` transistor that has
    ``drain`` on a source/drain terminal and ``gate`` on its gate moved to a new,
    otherwise unconnected net (an interlock wire cut; the benches' rshunt gives
    the floating gate a DC path to ground)."""
    lines = logical_lines(Path(src).read_text())
    hits = []
    for i, ln in enumerate(lines):
        tok = ln.split()
        if not tok or tok[0][:1].upper() not in "MX" or model not in tok:
            continue
        nodes = element_nodes(ln)
        if len(nodes) < 4:
            continue
        d, g, s = (_base(n) for n in nodes[:3])
        if g == gate and drain in (d, s):
            hits.append(i)
    if len(hits) != 1:
        raise ItselError(f"open_gate: {len(hits)} {model} devices with {drain} on S/D and gate {gate} "
                         f"in {src} (need exactly one)")
    i = hits[0]
    tok = lines[i].split()
    pos = [k for k, t in enumerate(tok) if k > 0 and "=" not in t]
    tok[pos[1]] = cut_net
    lines[i] = " ".join(tok)
    dst = Path(dst)
    dst.write_text("\n".join(lines) + "\n")
    return dst
