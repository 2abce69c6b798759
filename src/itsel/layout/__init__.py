"""ITSEL layout: deterministic klayout.db generator, contexts, ring check.

    build_layout(cell, tech, out_dir) -> LayoutResult
        draws cells/<cell>/layout.py's plan(g) (explicit placement and routing
        as data; every device width from the cell's CDL) into
        out_dir/<cell>.gds (top cell = cell name) and out_dir/<cell>.nets.json
        (labels, pins, diffusion contacts, Metal2 neighbours, devices).
    make_context(kind, cell_gds, cell, tapcap_gds, tech, out_dir, cols=2, rows=2,
                 flat=False, tapcap=None)
        kind 'single' (tapcap | cell | tapcap, pin labels on top), 'array'
        (cols x rows, mirrored rows, tapcaps at both ends) or 'row' (flipped
        cells and tapcaps inside the row) -> ContextResult(gds, top, ...);
        the tapcap is the one top cell of tapcap_gds unless named.
    make_mixed_context(cells, tapcap_gds, tech, out_dir, rows=2) -> ContextResult:
        rows of different cells ((GDS, top) each, every one in R0 and MY,
        context.mixed_pattern) between end-caps, rows mirrored.
    context.context_cdl(cell_cdl, tapcap_cdl, cell, top, pins, tapcap=None)
    check_rings(gds, top, tech, expect_islands=None) -> RingResult(ok, islands, problems)
        (a layer the check needs missing from the tech or the layout raises);
        rings.expected_islands / island_count_problems: the count each context
        must hold, from the cells' data (nmos_islands).
    lvsnames.pin_name_mismatches(lvsdb): names the kit comparer lets through.
    generator.m2_adjacency(plan, track) -> [(net, net, overlap um)]: Metal2
        wires side by side on neighbouring tracks (also in <cell>.nets.json).
    wirecap.wiring_caps(pex_netlist, top) -> WireCaps(total, pairs) and
        wirecap.check_wiring_caps(caps, limits) -> CapCheck(ok, over): wiring
        capacitance per net of a Magic R+C extraction (fF).

Slice (5.04 um, columns 0.48): ground/power Metal1 rails on the cell edges
(the cell's ground and power pins) with a contacted ptap (ground) and ntap
(power) strip under them; every NMOS island inside
its own ptap ring (bottom strip, top strip, segments between islands and
straddling the cell edges); PMOS in the NWell band under one pSD band; straight
vertical gates, gate contacts above the NMOS / below the PMOS islands; Metal1
vertical, Metal2 horizontal on the 0.42 tracks, clock on Metal3.
"""
from .context import ContextResult, make_context, make_mixed_context
from .generator import CellPlan, Island, LayoutResult, Mos, build_layout
from .rings import RingResult, check_rings

__all__ = ["build_layout", "make_context", "make_mixed_context", "check_rings", "LayoutResult", "ContextResult",
           "RingResult", "CellPlan", "Island", "Mos"]
