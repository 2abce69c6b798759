"""Name check over a kit LVS database (lives in itsel.signoff; kept here for
the layout tests that call it directly on an .lvsdb)."""
from __future__ import annotations

from pathlib import Path


def pin_name_mismatches(lvsdb: Path) -> list[str]:
    import klayout.db as db

    from ..signoff import name_mismatches

    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    if xref is None:
        return ["no cross-reference in lvsdb"]
    return name_mismatches(xref)
