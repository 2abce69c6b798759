"""The ITSEL block: a two-phase shift chain of the spec's latch read out by a
pipeline of the spec's flip-flop (own clock, asynchronous clear from an input
port), placed and routed by OpenROAD on the 5.04 um slice site, signed off by
the kit.

One spec file (block/spec.json) holds every constraint.  From it the package
writes the SDC, the OpenROAD script and the OpenSTA script (all into the run
folder), runs OpenROAD (floorplan, tracks, tapcaps and placement -- tapcell +
global placement, or abutted rows --, the ihp-sg13g2 platform's pdn.tcl, pins,
global + detailed route, OpenRCX per corner), merges our cells' GDS into the
routed DEF with KLayout, and checks the gates:

* ``netlist``     the structural netlist (and the routed one) is the chain and read-out of the spec;
* ``constraints`` the SDC and the corner / Liberty / RC lines handed to OpenROAD and
                  OpenSTA agree with the spec, the spec's corners are the corner table's,
                  its limits lie within the Liberty's (:func:`check_constraints`);
* ``route``       OpenROAD's detailed router reports no violation, placement legal;
* ``drc``         kit DRC (extra rules on, no density) of the merged GDS: zero;
* ``lvs``         kit LVS of the merged GDS against ``write_cdl -include_fillers``;
* ``sta``         OpenSTA at every corner (its Liberty + its SPEF): worst setup, hold,
                  recovery and removal slack >= 0 (each reported per corner), no
                  max-transition / max-capacitance violator.

Modules, by concern: :mod:`.spec` (spec file, corners, pins by role),
:mod:`.sdc`, :mod:`.netlist` (the block check), :mod:`.views` (cell views,
Liberty corner and limits), :mod:`.place` (row plan, DEF checks), :mod:`.pnr`
(OpenROAD), :mod:`.gds` (merge, LVS schematic), :mod:`.sta` (OpenSTA),
:mod:`.constraints` (the constraints gate), :mod:`.flow` (run_chain, CLI).

``run_chain(kit, cell_views, out_dir, spec_path)`` runs it all and returns a
:class:`ChainResult`; ``result.check()`` raises GateFailed for the first
failed gate.  Command line: ``python -m itsel.block --build build --out
build/block`` (``--spec block/spec.json`` by default) or ``itsel block``.
"""
from .constraints import check_constraints, check_liberty_reads, liberty_reads
from .flow import GATES, ChainResult, main, main_chain, run_chain
from .gds import lvs_cdl, merge_gds, pins_to_pin_purpose
from .netlist import Instance, block_order, block_ports, check_block_netlist, check_chain_netlist, parse_structural
from .place import (Placement, def_components, default_order, lef_sizes, narrow_gaps, pdn_straps, row_plan,
                    under_straps)
from .pnr import PnrResult, _count_route_drc, pnr_script, run_pnr
from .sdc import compare_sdc, parse_sdc, write_sdc
from .spec import (BLOCK_DIR, DEFAULT_SPEC, BlockSpec, ChainPins, Clock, Corner, FlopPins, IoDelay, RcSetting,
                   cell_data, chain_pins, check_corners, flop_pins, load_spec)
from .sta import CHECKS, StaResult, _worst_limit, required_checks, run_sta, sta_script
from .tools import PLATFORM, flow_home, platform_dir
from .views import (cell_views_from_build, check_limits, check_liberty_corner, check_views, has_liberty,
                    liberty_cells, liberty_limits, liberty_table_bounds, site_lef)

__all__ = [
    "GATES", "ChainResult", "run_chain", "main", "main_chain",
    "BLOCK_DIR", "DEFAULT_SPEC", "BlockSpec", "ChainPins", "FlopPins", "Clock", "Corner", "IoDelay", "RcSetting",
    "load_spec", "check_corners", "chain_pins", "flop_pins", "cell_data",
    "write_sdc", "parse_sdc", "compare_sdc",
    "Instance", "parse_structural", "block_ports", "block_order", "check_block_netlist", "check_chain_netlist",
    "cell_views_from_build", "check_views", "has_liberty", "liberty_cells", "liberty_limits", "liberty_table_bounds",
    "check_limits", "check_liberty_corner", "site_lef",
    "Placement", "row_plan", "default_order", "pdn_straps", "lef_sizes", "def_components", "narrow_gaps", "under_straps",
    "PnrResult", "pnr_script", "run_pnr", "_count_route_drc",
    "merge_gds", "pins_to_pin_purpose", "lvs_cdl",
    "CHECKS", "StaResult", "required_checks", "sta_script", "run_sta", "_worst_limit",
    "check_constraints", "check_liberty_reads", "liberty_reads",
    "PLATFORM", "flow_home", "platform_dir",
]
