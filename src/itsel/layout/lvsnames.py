"""Name check over a kit LVS database (lives in itsel.signoff; kept here for
the layout tests that call it directly on an .lvsdb)."""
from __future__ import annotations

from pathlib import Path


def pin_name_mismatches(lvsdb: Path) -> list[str]:
    from ..signoff import NO_XREF, name_mismatches, open_lvsdb

    lvs, xref = open_lvsdb(lvsdb)  # lvs kept alive while xref is read
    if xref is None:
        return [NO_XREF]
    return name_mismatches(xref)
