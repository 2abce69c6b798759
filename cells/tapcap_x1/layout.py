"""tapcap_x1 layout: ring end-cap + tap cell (data for itsel.layout).

One column wide.  The slice frame gives it the VSS/VDD rails, the contacted
ptap strip under VSS and ntap strip under VDD (substrate and NWell ties) and
the ptap ring's top strip.  Its NMOS band is filled with ptap up to the ring
segment that straddles its right edge, so it closes the ring of the cell on
its right; its left edge is the row end: nothing but NWell (NW.e) and the
ptap's pSD enclosure (pSD.c1) reaches past it.  At the right end of a row it
is placed mirrored about its vertical axis (LEF orientation FN / FS).
"""
from itsel.layout.generator import CellPlan


def plan(g):
    return CellPlan(name="tapcap_x1", width=g.col, ptap_fill=True, edges=("right",),
                    notes=("tapcap_x1: ptap-filled NMOS band, ntap under VDD",))
