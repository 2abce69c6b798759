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
