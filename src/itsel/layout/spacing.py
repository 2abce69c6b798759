"""How far apart two nets' drain diffusions lie in a drawn cell.

A pair of storage nodes struck together by one particle track is likelier the
closer their drains sit; the datasheet lists, for each sensitive pair of the
cell data, the distance between the two nodes' source/drain contact rows
(``sd_contacts`` of the layout's nets.json, which the generator writes from
the contacts it draws: one box per contacted column), NMOS to NMOS and PMOS
to PMOS: the smallest centre-to-centre distance between a contact row of one
node and one of the other.  A node without a contacted column of that kind
gives None for it.
"""
from __future__ import annotations

import math


def drain_spacing(sd_contacts: dict, a: str, b: str) -> dict[str, float | None]:
    """{"n": um, "p": um} between nets ``a`` and ``b`` (None: no pair of rows of that kind)."""
    out: dict[str, float | None] = {}
    for kind in ("n", "p"):
        ra = [c["box"] for c in sd_contacts.get(a, []) if c["kind"] == kind]
        rb = [c["box"] for c in sd_contacts.get(b, []) if c["kind"] == kind]
        ds = [math.hypot((x1 + x2 - u1 - u2) / 2, (y1 + y2 - v1 - v2) / 2)
              for x1, y1, x2, y2 in ra for u1, v1, u2, v2 in rb]
        out[kind] = round(min(ds), 3) if ds else None
    return out


def pair_spacings(sd_contacts: dict, pairs) -> dict[str, dict[str, float | None]]:
    """{"A+B": drain_spacing} for each (A, B) of ``pairs``; a pair naming a net
    the layout has no contact of is an error (KeyError names it)."""
    out = {}
    for a, b in pairs:
        for n in (a, b):
            if n not in sd_contacts:
                raise KeyError(f"no source/drain contact of {n} in the layout")
        out[f"{a}+{b}"] = drain_spacing(sd_contacts, a, b)
    return out
