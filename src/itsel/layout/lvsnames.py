"""Name check over a kit LVS database.

The kit comparer pairs nets by topology: two input pins whose labels are
swapped (D on the clock net, G on the data net) still come out as 'Match'.
This check reads the same .lvsdb cross-reference and reports every paired
pin or net whose layout and schematic names differ (auto-named '$..' nets and
one-sided pairs are skipped).
"""
from __future__ import annotations

from pathlib import Path


def _nm(obj) -> str:
    if obj is None:
        return ""
    n = obj.name
    return (n() if callable(n) else str(n)) or ""


def pin_name_mismatches(lvsdb: Path) -> list[str]:
    import klayout.db as db

    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    if xref is None:
        return ["no cross-reference in lvsdb"]
    bad: list[str] = []
    for cp in xref.each_circuit_pair():
        for kind, it in (("pin", xref.each_pin_pair(cp)), ("net", xref.each_net_pair(cp))):
            for pr in it:
                a, b = _nm(pr.first()), _nm(pr.second())
                if not a or not b or a.startswith("$") or b.startswith("$"):
                    continue
                if a.split(".")[-1].upper() != b.split(".")[-1].upper():
                    bad.append(f"{kind} layout {a} paired with schematic {b}")
    return sorted(set(bad))
