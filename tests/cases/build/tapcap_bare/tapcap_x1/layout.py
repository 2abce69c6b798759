"""Case: tapcap_x1 drawn bare (no ptap fill, no ring segment): its pSD is
left too small, so `itsel build` must stop at the kit DRC gate."""
from itsel.layout.generator import CellPlan


def plan(g):
    return CellPlan(name="tapcap_x1", width=g.col, ptap_fill=False, edges=(),
                    notes=("tapcap_x1 without its ptap fill and ring segment (test case)",))
