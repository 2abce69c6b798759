"""ITSEL technology file for IHP SG13G2: the 5.04 um hardened slice.

Two readers:
  * ITSEL (``itsel.tech.load_tech``): RULES, LAYERS and the slice constants.
  * LibreCell lclayout (``--tech tech/sg13g2_slice.py``): the lclayout section at
    the end, derived from the same RULES (never retyped).

Every value in RULES carries the kit's rule name.  ``itsel tech check`` compares
each one with the kit's DRC JSON and draws a probe pair for it (at the value:
kit DRC clean; 5 nm past it: kit DRC flags that rule).  All lengths in um.
"""

# --------------------------------------------------------------------------
# Kit layers (GDS layer, datatype) from libs.tech/klayout/tech/sg13g2.map/.lyp
# --------------------------------------------------------------------------
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

# --------------------------------------------------------------------------
# Kit rules used by ITSEL's generators: kit rule name -> (value, kind, layers)
# kind: width | space | enclosure (outer encloses inner) | extension | area
# --------------------------------------------------------------------------
RULES = {
    "Act.a": (0.15, "width", ("Activ",)),
    "Act.b": (0.21, "space", ("Activ",)),
    "Gat.a": (0.13, "width", ("GatPoly",)),
    "Gat.b": (0.18, "space", ("GatPoly",)),
    "Gat.c": (0.18, "extension", ("GatPoly", "Activ")),  # poly end cap past Activ
    "Gat.d": (0.07, "space", ("GatPoly", "Activ")),  # field poly to Activ
    "Cnt.a": (0.16, "width", ("Cont",)),
    "Cnt.b": (0.18, "space", ("Cont",)),
    "Cnt.c": (0.07, "enclosure", ("Activ", "Cont")),
    "Cnt.d": (0.07, "enclosure", ("GatPoly", "Cont")),
    "Cnt.f": (0.11, "space", ("Cont", "GatPoly")),  # diffusion contact to gate
    "M1.a": (0.16, "width", ("Metal1",)),
    "M1.b": (0.18, "space", ("Metal1",)),
    "M1.c1": (0.05, "enclosure", ("Metal1", "Cont")),  # end-of-line enclosure
    "V1.a": (0.19, "width", ("Via1",)),
    "V1.b": (0.22, "space", ("Via1",)),
    "V1.c1": (0.05, "enclosure", ("Metal1", "Via1")),  # end-of-line enclosure
    "M2.a": (0.20, "width", ("Metal2",)),
    "M2.b": (0.21, "space", ("Metal2",)),
    "M2.c1": (0.05, "enclosure", ("Metal2", "Via1")),
    "V2.a": (0.19, "width", ("Via2",)),
    "V2.b": (0.22, "space", ("Via2",)),
    "M3.a": (0.20, "width", ("Metal3",)),
    "M3.b": (0.21, "space", ("Metal3",)),
    "M3.c1": (0.05, "enclosure", ("Metal3", "Via2")),
    "pSD.a": (0.31, "width", ("pSD",)),
    "pSD.b": (0.31, "space", ("pSD",)),
    "pSD.c": (0.18, "enclosure", ("pSD", "Activ")),  # pSD over p+ Activ of a PMOS
    "pSD.d": (0.18, "space", ("pSD", "Activ")),  # pSD to n+ Activ
    "NW.a": (0.62, "width", ("NWell",)),
    "NW.b": (0.62, "space", ("NWell",)),
    "NW.c": (0.31, "enclosure", ("NWell", "Activ")),  # NWell over p+ Activ
    "NW.d": (0.31, "space", ("NWell", "Activ")),  # NWell to n+ Activ
    # added for ties, rings and lclayout (same form; checked like the rest)
    "Cnt.e": (0.14, "space", ("Cont", "Activ")),  # Cont on GatPoly to Activ
    "M1.d": (0.09, "area", ("Metal1",)),  # um2
    "M2.d": (0.144, "area", ("Metal2",)),  # um2
    "M3.d": (0.144, "area", ("Metal3",)),  # um2
    "V2.c1": (0.05, "enclosure", ("Metal2", "Via2")),  # end-of-line enclosure
    "V1.c": (0.01, "enclosure", ("Metal1", "Via1")),  # side enclosure (ends: V1.c1)
    "pSD.d1": (0.03, "space", ("pSD", "Activ")),  # pSD to n+ Activ in NWell (ntap)
    "pSD.i": (0.30, "enclosure", ("pSD", "GatPoly")),  # pSD over a PMOS gate
    "pSD.j": (0.30, "space", ("pSD", "GatPoly")),  # pSD to an NMOS gate
    "pSD.c1": (0.03, "enclosure", ("pSD", "Activ")),  # pSD over p+ Activ in PWell (ptap)
    "NW.e": (0.24, "enclosure", ("NWell", "Activ")),  # NWell over n+ Activ of an ntap
    "NW.f": (0.24, "space", ("NWell", "Activ")),  # NWell to a ptap (p+ Activ in PWell)
}

# --------------------------------------------------------------------------
# Slice constants (ITSEL's own, checked against RULES by `itsel tech check`)
# --------------------------------------------------------------------------
GRID = 0.005
CELL_HEIGHT = 5.04  # 12 tracks of 0.42
TRACK_PITCH = 0.42  # horizontal (Metal2) tracks, offset TRACK_PITCH/2
COLUMN_PITCH = 0.48  # vertical (Metal1 / Metal3) columns; cell widths are multiples
RAIL_WIDTH = 0.44  # Metal1 VDD/VSS rails, centred on the cell's top/bottom edge
RING_ACTIV_WIDTH = 0.30  # ptap ring Activ (contacted strips and segments)
TAP_ACTIV_WIDTH = 0.30  # ntap / ptap Activ under the rails
SITE_NAME = "itsel_slice"
CLOCK_LAYER = "Metal3"  # vertical clock track
DATA_PIN_LAYER = "Metal2"  # data pins at the slice edges
GATE_LENGTH = 0.13
# The platform's power grid stacks vias from the Metal1 rails up to each
# TopMetal1 strap; on the layers a cell draws, their pads reach this far into
# a cell from its top / bottom edge (um; read off the routed block's GDS, which
# tests/test_build_outputs.py measures again).  A cell's vertical Metal3 clock
# pin ends CLOCK_END_Y from the edges, so that a cell under a strap needs no
# keep-out.
RAIL_VIA_REACH = {"Metal2": 0.145, "Metal3": 0.10}

# Ring and tap dimensions (ITSEL's own; each is probed by `itsel tech check`
# against the kit rule named in SLICE_CHECKS below).
RING_NPLUS_SPACE = 0.21  # ptap ring Activ (pSD over it by pSD.c1) to an n+ island Activ
NWELL_EDGE_Y = 2.52  # NWell lower edge, from the cell's VSS edge (the slice's half height)


def _um(x: float) -> float:
    """Round to the 5 nm grid (derived values must stay on grid)."""
    return round(round(x / GRID) * GRID, 6)


def _ceil_to(x: float, step: float) -> float:
    n = int(-(-round(x * 1000) // round(step * 1000)))
    return _um(n * step)


class _Rules(dict):
    def __missing__(self, key):
        raise KeyError(f"RULES states no value for {key}")


_R = _Rules({k: v[0] for k, v in RULES.items()})

# Derived slice dimensions (never typed in: computed from RULES and the constants above)
CONT_PITCH = _um(_R["Cnt.a"] + _R["Cnt.b"])  # contacts along a tap or ring strip
CONTACTED_TAP_WIDTH = _um(_R["Cnt.a"] + 2 * _R["Cnt.c"])  # narrowest Activ that holds a Cont
RING_SEGMENT_GAP = _um(RING_ACTIV_WIDTH + 2 * RING_NPLUS_SPACE)  # n+ to n+ with a ring segment between
CONTACTED_GATE_PITCH = _um(_R["Gat.a"] + 2 * _R["Cnt.f"] + _R["Cnt.a"])
GATE_PITCH = _ceil_to(CONTACTED_GATE_PITCH, COLUMN_PITCH / 2)  # lclayout's unit cell width
PMOS_ACTIV_MIN_Y = _um(NWELL_EDGE_Y + _R["NW.c"])  # lowest p+ Activ edge in the NWell half
NMOS_ACTIV_MAX_Y = _um(NWELL_EDGE_Y - _R["NW.d"])  # highest n+ Activ edge in the PWell half
# distance from the cell edge to a transistor's Activ: room for a tap under the rail
CLOCK_END_Y = _um(RAIL_VIA_REACH["Metal3"] + _R["M3.b"])  # a vertical Metal3 pin's ends, from the top / bottom edges
TRANSISTOR_OFFSET_Y = _um(max(TAP_ACTIV_WIDTH / 2 + RING_NPLUS_SPACE,
                              TAP_ACTIV_WIDTH / 2 + _R["Gat.d"] + _R["Gat.c"],
                              _R["Gat.c"] + _R["Gat.b"] / 2))

# Each ring/tap constant -> (kit rule that bounds it, probe kind).  `itsel tech
# check` draws the probe for each and checks the named rule.
SLICE_CHECKS = {
    "TAP_ACTIV_WIDTH": ("Cnt.c", "contacted_strip"),
    "RING_ACTIV_WIDTH": ("Cnt.c", "contacted_strip"),
    "RING_NPLUS_SPACE": ("Act.b", "ring_to_nplus"),
}

# Arithmetic checks of the slice (name -> (holds, explanation)), run by `itsel tech check`.
SLICE_ASSERTS = {
    "CELL_HEIGHT = 12 x TRACK_PITCH": (abs(CELL_HEIGHT - 12 * TRACK_PITCH) < 1e-9, f"{CELL_HEIGHT} vs 12 x {TRACK_PITCH}"),
    "RAIL_WIDTH >= M1.a": (RAIL_WIDTH >= _R["M1.a"], f"{RAIL_WIDTH} vs {_R['M1.a']}"),
    "TAP_ACTIV_WIDTH >= Cnt.a + 2 Cnt.c": (TAP_ACTIV_WIDTH >= CONTACTED_TAP_WIDTH - 1e-9, f"{TAP_ACTIV_WIDTH} vs {CONTACTED_TAP_WIDTH}"),
    "RING_ACTIV_WIDTH >= Cnt.a + 2 Cnt.c": (RING_ACTIV_WIDTH >= CONTACTED_TAP_WIDTH - 1e-9, f"{RING_ACTIV_WIDTH} vs {CONTACTED_TAP_WIDTH}"),
    "RING_NPLUS_SPACE >= pSD.c1 + pSD.d": (RING_NPLUS_SPACE >= _R["pSD.c1"] + _R["pSD.d"] - 1e-9, f"{RING_NPLUS_SPACE} vs {_R['pSD.c1']} + {_R['pSD.d']}"),
    "NWell half >= NW.a": (CELL_HEIGHT - NWELL_EDGE_Y >= _R["NW.a"], f"{CELL_HEIGHT - NWELL_EDGE_Y} vs {_R['NW.a']}"),
    "PWell half > NW.d": (NWELL_EDGE_Y - TRANSISTOR_OFFSET_Y > _R["NW.d"], f"{NWELL_EDGE_Y - TRANSISTOR_OFFSET_Y} vs {_R['NW.d']}"),
    "GATE_PITCH >= Gat.a + 2 Cnt.f + Cnt.a": (GATE_PITCH >= CONTACTED_GATE_PITCH, f"{GATE_PITCH} vs {CONTACTED_GATE_PITCH}"),
}

# ==========================================================================
# LibreCell lclayout section (lclayout reads this module with --tech).
# Every number below is derived from RULES / LAYERS / the slice constants.
# lclayout works in integer data-base units (1 nm).
# ==========================================================================
db_unit = 1e-9


def _nm(x: float) -> int:
    return int(round(x * 1000))


def _rule_nm(name: str) -> int:
    return _nm(_R[name])


try:
    from lclayout.layout.layers import (  # lclayout's internal layer names
        l_abutment_box, l_metal1, l_metal1_label, l_metal1_pin, l_metal2, l_metal2_label,
        l_metal2_pin, l_ndiff_contact, l_ndiffusion, l_nplus, l_nwell, l_pdiff_contact,
        l_pdiffusion, l_poly, l_poly_contact, l_poly_label, l_pplus, l_pwell, l_via1,
        layermap, via_layers)
    from lclayout.writer.gds_writer import GdsWriter as _GdsWriter
    _HAVE_LCLAYOUT = True
except ImportError:  # ITSEL itself does not need lclayout to read RULES
    _HAVE_LCLAYOUT = False

if _HAVE_LCLAYOUT:
    transistor_channel_width_sizing = 1.0

    # lclayout layer -> kit (GDS layer, datatype); p+ shapes also get pSD.
    output_map = {
        l_ndiffusion: LAYERS["Activ"],
        l_pdiffusion: [LAYERS["Activ"], LAYERS["pSD"]],
        l_nplus: LAYERS["Activ"],  # ntap (n+ in NWell)
        l_pplus: [LAYERS["Activ"], LAYERS["pSD"]],  # ptap
        l_nwell: LAYERS["NWell"],
        l_poly: LAYERS["GatPoly"],
        l_ndiff_contact: LAYERS["Cont"],
        l_pdiff_contact: LAYERS["Cont"],
        l_poly_contact: LAYERS["Cont"],
        l_metal1: LAYERS["Metal1"],
        l_metal1_label: LAYERS["Metal1.text"],
        l_metal1_pin: LAYERS["Metal1.pin"],
        l_via1: LAYERS["Via1"],
        l_metal2: LAYERS["Metal2"],
        l_metal2_label: LAYERS["Metal2.text"],
        l_metal2_pin: LAYERS["Metal2.pin"],
        l_abutment_box: LAYERS["prBoundary"],
    }

    routing_layers = {
        l_ndiffusion: "",
        l_pdiffusion: "",
        l_poly: "hv",
        l_metal1: "hv",
        l_metal2: "hv",
    }

    _act_b, _gat_b, _cnt_b = _rule_nm("Act.b"), _rule_nm("Gat.b"), _rule_nm("Cnt.b")
    min_spacing = {
        (l_ndiffusion, l_ndiffusion): _act_b,
        (l_pdiffusion, l_pdiffusion): _act_b,
        (l_ndiffusion, l_pdiffusion): _act_b,
        (l_pplus, l_pplus): _act_b,
        (l_nplus, l_nplus): _act_b,
        (l_pplus, l_ndiffusion): _nm(RING_NPLUS_SPACE),
        (l_nplus, l_pdiffusion): _act_b,
        (l_nwell, l_nwell): _rule_nm("NW.b"),
        (l_nwell, l_pwell): 0,
        (l_poly, l_poly): _gat_b,
        (l_poly, l_ndiffusion): _rule_nm("Gat.d"),
        (l_poly, l_pdiffusion): _rule_nm("Gat.d"),
        (l_poly, l_nplus): _rule_nm("Gat.d"),
        (l_poly, l_pplus): _rule_nm("Gat.d"),
        (l_poly, l_ndiff_contact): _rule_nm("Cnt.f"),
        (l_poly, l_pdiff_contact): _rule_nm("Cnt.f"),
        (l_poly_contact, l_ndiffusion): _rule_nm("Cnt.e"),
        (l_poly_contact, l_pdiffusion): _rule_nm("Cnt.e"),
        (l_ndiff_contact, l_ndiff_contact): _cnt_b,
        (l_pdiff_contact, l_pdiff_contact): _cnt_b,
        (l_ndiff_contact, l_pdiff_contact): _cnt_b,
        (l_poly_contact, l_poly_contact): _cnt_b,
        (l_poly_contact, l_ndiff_contact): _cnt_b,
        (l_poly_contact, l_pdiff_contact): _cnt_b,
        (l_metal1, l_metal1): _rule_nm("M1.b"),
        (l_via1, l_via1): _rule_nm("V1.b"),
        (l_metal2, l_metal2): _rule_nm("M2.b"),
    }

    pin_layer = l_metal2 if DATA_PIN_LAYER == "Metal2" else l_metal1
    power_layer = [l_metal1]
    connectable_layers = {l_nwell}

    unit_cell_width = _nm(GATE_PITCH)
    unit_cell_height = _nm(CELL_HEIGHT)
    gate_length = _nm(GATE_LENGTH)
    gate_extension = _rule_nm("Gat.c")
    transistor_offset_y = _nm(TRANSISTOR_OFFSET_Y)

    routing_grid_pitch_x = unit_cell_width // 2
    routing_grid_pitch_y = _nm(TRACK_PITCH)
    grid_offset_x = routing_grid_pitch_x
    grid_offset_y = routing_grid_pitch_y // 2
    # Metal2 tracks clear of the rails, plus the two rail centre lines
    _rail_half = _nm(RAIL_WIDTH) // 2
    grid_ys = [0] + [grid_offset_y + k * routing_grid_pitch_y
                     for k in range(round(CELL_HEIGHT / TRACK_PITCH))
                     if grid_offset_y + k * routing_grid_pitch_y - _rule_nm("M1.a") // 2
                     - _rule_nm("M1.b") >= _rail_half
                     and grid_offset_y + k * routing_grid_pitch_y + _rule_nm("M1.a") // 2
                     + _rule_nm("M1.b") <= unit_cell_height - _rail_half] + [unit_cell_height]

    power_rail_width = _nm(RAIL_WIDTH)
    minimum_gate_width_nfet = _rule_nm("Act.a")
    minimum_gate_width_pfet = _rule_nm("Act.a")
    minimum_pin_width = _rule_nm("M2.a")

    wire_width = {
        l_poly: _rule_nm("Gat.a"),
        l_metal1: _rule_nm("M1.a"),
        l_metal2: _rule_nm("M2.a"),
    }
    wire_width_horizontal = dict(wire_width)

    via_size = {
        l_poly_contact: _rule_nm("Cnt.a"),
        l_ndiff_contact: _rule_nm("Cnt.a"),
        l_pdiff_contact: _rule_nm("Cnt.a"),
        l_via1: _rule_nm("V1.a"),
    }

    minimum_width = {
        l_poly: _rule_nm("Gat.a"),
        l_metal1: _rule_nm("M1.a"),
        l_metal2: _rule_nm("M2.a"),
    }

    minimum_enclosure = {
        (l_ndiffusion, l_ndiff_contact): _rule_nm("Cnt.c"),
        (l_pdiffusion, l_pdiff_contact): _rule_nm("Cnt.c"),
        (l_nplus, l_ndiff_contact): _rule_nm("Cnt.c"),
        (l_pplus, l_pdiff_contact): _rule_nm("Cnt.c"),
        (l_poly, l_poly_contact): _rule_nm("Cnt.d"),
        (l_metal1, l_ndiff_contact): _rule_nm("M1.c1"),
        (l_metal1, l_pdiff_contact): _rule_nm("M1.c1"),
        (l_metal1, l_poly_contact): _rule_nm("M1.c1"),
        (l_metal1, l_via1): _rule_nm("V1.c1"),
        (l_metal2, l_via1): _rule_nm("M2.c1"),
        (l_nwell, l_pdiffusion): _rule_nm("NW.c"),
    }

    minimum_notch = {
        l_ndiffusion: _act_b,
        l_pdiffusion: _act_b,
        l_poly: _gat_b,
        l_metal1: _rule_nm("M1.b"),
        l_metal2: _rule_nm("M2.b"),
        l_nwell: _rule_nm("NW.b"),
    }

    min_area = {
        l_metal1: round(_R["M1.d"] * 1e6),
        l_metal2: round(_R["M2.d"] * 1e6),
    }

    # routing costs (lclayout's own tuning, not design rules)
    orientation_change_penalty = 100
    weights_horizontal = {l_poly: 2, l_metal1: 1, l_metal2: 1}
    weights_vertical = {l_poly: 2, l_metal1: 1, l_metal2: 2}
    via_weights = {
        (l_metal1, l_ndiffusion): 500,
        (l_metal1, l_pdiffusion): 500,
        (l_metal1, l_poly): 500,
        (l_metal1, l_metal2): 400,
        (l_metal1, l_nplus): 500,
        (l_metal1, l_pplus): 500,
    }
    multi_via = {
        (l_metal1, l_poly): 1,
        (l_metal1, l_metal2): 1,
    }

    output_writers = [_GdsWriter(db_unit=db_unit, output_map=output_map)]
