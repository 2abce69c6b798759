"""PLACEHOLDER views of dice_lat_x1, dice_dffr_x1 and tapcap_x1 for the block flow.

Not the real cells: a 4.80 um wide 'latch' made of two inverters (D->Q and
G->GN) on the 5.04 um slice, with its own NWell/substrate taps, a 7.20 um
wide 'flip-flop' made of three inverters (D->Q, CLK->CN, RESET_B->RN), and a
0.48 um tap cell.  They have the slice's pin placement (VDD/VSS Metal1 rails
on the edges, D and Q on Metal2 at the left/right edges, the clock -- G, CLK
-- on a vertical Metal3 track, RESET_B on a Metal2 pad), so the block flow
(place, route, merge, DRC, LVS, STA) runs end to end before the real views
exist.  Written with klayout.db (GDS) and small text writers (LEF, CDL,
Liberty).

The placeholder Liberty exists at every corner of itsel.corners (voltage and
temperature from the table, delays scaled per model section), one library
per cell (<cell>_<corner>.lib, as the build writes them); its tables span the
characterisation index (slews 0.0186-2.5074 ns, loads 0.001-0.3 pF) with
max_transition / max_capacitance at the bounds.  The flip-flop's states
setup / hold of D and recovery / removal of RESET_B against CLK's rising edge.
:func:`stand_in_liberty` makes a stand-in Liberty of another corner from a
built one (delays scaled) until the characterizer writes that corner.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from itsel import corners as corner_table

H = 5.04
DBU = 0.001

L = {  # kit layers (GDS layer, datatype)
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Metal1.pin": (8, 2), "Metal1.text": (8, 25), "pSD": (14, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25), "NWell": (31, 0),
    "prBoundary": (189, 4),
}

# delay factor of the placeholder per model section of the corner table
SECTION_FACTOR = {"mos_tt": 1.0, "mos_ss": 1.55, "mos_ff": 0.75}
SLEWS = (0.0186, 2.5074)  # ns: the characterisation index bounds
LOADS = (0.001, 0.3)  # pF


@dataclass
class Shape:
    layer: str
    box: tuple[float, float, float, float]


@dataclass
class CellModel:
    name: str
    width: float
    shapes: list
    pins: dict  # pin -> (layer, box, use)  (box of the pin shape)
    labels: dict  # pin -> (text layer, x, y)
    obs: list  # (layer, box)
    cdl: str


def _taps(w: float, shapes: list, margin: float) -> None:
    """ptap under VSS, ntap under VDD, NWell top half, pSD over ptap; rails."""
    shapes += [
        Shape("Metal1", (0, -0.22, w, 0.22)), Shape("Metal1", (0, H - 0.22, w, H + 0.22)),
        Shape("Activ", (margin, -0.15, w - margin, 0.15)), Shape("pSD", (0, -0.18, w, 0.18)),
        Shape("Activ", (margin, H - 0.15, w - margin, H + 0.15)),
        Shape("NWell", (0, 2.60, w, H + 0.39)),
    ]
    # contacts on the half-site grid (centres 0.24 + 0.48 k): where mirrored rows
    # share a rail, the strips of both rows overlap and their contacts coincide
    k = 1
    while 0.24 + 0.48 * k + 0.08 + 0.07 <= w - margin + 1e-9:
        x = 0.24 + 0.48 * k - 0.08
        shapes.append(Shape("Cont", (x, -0.08, x + 0.16, 0.08)))
        shapes.append(Shape("Cont", (x, H - 0.08, x + 0.16, H + 0.08)))
        k += 1


def _inverter(xo: float, shapes: list) -> dict:
    """Inverter with its gate contact on the left at y 2.09..2.53; returns key boxes."""
    s = shapes
    s.append(Shape("Activ", (xo, 0.70, xo + 0.81, 1.44)))   # NMOS w=0.74
    s.append(Shape("Activ", (xo, 3.00, xo + 0.81, 4.12)))   # PMOS w=1.12
    s.append(Shape("GatPoly", (xo + 0.34, 0.52, xo + 0.47, 4.30)))
    s.append(Shape("GatPoly", (xo - 0.10, 2.16, xo + 0.47, 2.46)))  # stub + pad
    s.append(Shape("Cont", (xo - 0.03, 2.23, xo + 0.13, 2.39)))
    land = (xo - 0.08, 2.09, xo + 0.18, 2.53)
    s.append(Shape("Metal1", land))
    for y in (0.79, 1.19):
        s.append(Shape("Cont", (xo + 0.07, y, xo + 0.23, y + 0.16)))
        s.append(Shape("Cont", (xo + 0.58, y, xo + 0.74, y + 0.16)))
    for y in (3.10, 3.46, 3.86):
        s.append(Shape("Cont", (xo + 0.07, y, xo + 0.23, y + 0.16)))
        s.append(Shape("Cont", (xo + 0.58, y, xo + 0.74, y + 0.16)))
    s.append(Shape("Metal1", (xo + 0.02, 0.0, xo + 0.28, 1.40)))  # NMOS source -> VSS
    s.append(Shape("Metal1", (xo + 0.02, 3.05, xo + 0.28, H)))    # PMOS source -> VDD
    drain = (xo + 0.53, 0.74, xo + 0.79, 4.07)
    s.append(Shape("Metal1", drain))
    return {"land": land, "drain": drain}


def _via(layer: str, cx: float, cy: float, shapes: list) -> None:
    shapes.append(Shape(layer, (cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)))


def latch_model() -> CellModel:
    w = 4.80
    s: list = []
    _taps(w, s, 0.24)
    s.append(Shape("pSD", (0, 2.70, w, 4.42)))
    a = _inverter(1.00, s)  # D -> Q
    b = _inverter(3.07, s)  # G -> GN (loads the clock pin)
    # D: Metal2 from the left edge to the gate landing of inverter a
    d_box = (0.0, 2.21, 1.20, 2.41)
    s.append(Shape("Metal2", d_box))
    _via("Via1", 1.05, 2.31, s)
    # Q: Metal2 from the drain strip of a to the right edge
    q_box = (1.51, 1.37, w, 1.57)
    s.append(Shape("Metal2", q_box))
    _via("Via1", 1.66, 1.47, s)
    # G: stacked Via1/Via2 on the landing of b, Metal3 on the track x = 3.12
    gx = 3.12
    s.append(Shape("Metal2", (gx - 0.13, 2.01, gx + 0.13, 2.61)))
    _via("Via1", gx, 2.31, s)
    _via("Via2", gx, 2.31, s)
    g_box = (gx - 0.10, 0.60, gx + 0.10, 4.40)
    s.append(Shape("Metal3", g_box))
    pins = {
        "D": ("Metal2", d_box, "SIGNAL", "INPUT"),
        "G": ("Metal3", g_box, "CLOCK", "INPUT"),
        "Q": ("Metal2", q_box, "SIGNAL", "OUTPUT"),
        "VDD": ("Metal1", (0, H - 0.22, w, H + 0.22), "POWER", "INOUT"),
        "VSS": ("Metal1", (0, -0.22, w, 0.22), "GROUND", "INOUT"),
    }
    labels = {"D": ("Metal2.text", 0.30, 2.31), "Q": ("Metal2.text", 4.50, 1.47),
              "G": ("Metal3.text", gx, 3.50), "VDD": ("Metal1.text", 2.40, H),
              "VSS": ("Metal1.text", 2.40, 0.0), "GN": ("Metal1.text", 3.73, 3.50)}
    obs = [("Metal1", (0.3, 0.3, w - 0.3, H - 0.3)), ("Metal2", (1.3, 2.0, 1.9, 2.7)),
           ("Metal2", (gx - 0.13, 2.01, gx + 0.13, 2.61))]
    cdl = (
        "* PLACEHOLDER dice_lat_x1 (two inverters), not the real latch\n"
        ".SUBCKT dice_lat_x1 D G Q VDD VSS\n"
        "*.PININFO D:I G:I Q:O VDD:B VSS:B\n"
        "MN0 Q D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1\n"
        "MP0 Q D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1\n"
        "MN1 GN G VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1\n"
        "MP1 GN G VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1\n"
        ".ENDS dice_lat_x1\n")
    return CellModel("dice_lat_x1", w, s, pins, labels, obs, cdl)


def flop_model() -> CellModel:
    """Three inverters: D -> Q (Metal2 in and out as the latch's), CLK -> CN
    (Metal3 clock pin on the track x = 3.12, as the latch's G), RESET_B -> RN
    (a Metal2 pad over the third inverter's gate landing)."""
    w = 7.20
    s: list = []
    _taps(w, s, 0.24)
    s.append(Shape("pSD", (0, 2.70, w, 4.42)))
    _inverter(1.00, s)  # D -> Q
    _inverter(3.07, s)  # CLK -> CN
    _inverter(5.14, s)  # RESET_B -> RN
    d_box = (0.0, 2.21, 1.20, 2.41)
    s.append(Shape("Metal2", d_box))
    _via("Via1", 1.05, 2.31, s)
    q_box = (1.51, 1.37, w, 1.57)
    s.append(Shape("Metal2", q_box))
    _via("Via1", 1.66, 1.47, s)
    gx = 3.12
    s.append(Shape("Metal2", (gx - 0.13, 2.01, gx + 0.13, 2.61)))
    _via("Via1", gx, 2.31, s)
    _via("Via2", gx, 2.31, s)
    ck_box = (gx - 0.10, 0.60, gx + 0.10, 4.40)
    s.append(Shape("Metal3", ck_box))
    rx = 5.19
    r_box = (rx - 0.13, 2.01, rx + 0.13, 2.61)
    s.append(Shape("Metal2", r_box))
    _via("Via1", rx, 2.31, s)
    pins = {
        "CLK": ("Metal3", ck_box, "CLOCK", "INPUT"),
        "D": ("Metal2", d_box, "SIGNAL", "INPUT"),
        "RESET_B": ("Metal2", r_box, "SIGNAL", "INPUT"),
        "Q": ("Metal2", q_box, "SIGNAL", "OUTPUT"),
        "VDD": ("Metal1", (0, H - 0.22, w, H + 0.22), "POWER", "INOUT"),
        "VSS": ("Metal1", (0, -0.22, w, 0.22), "GROUND", "INOUT"),
    }
    labels = {"D": ("Metal2.text", 0.30, 2.31), "Q": ("Metal2.text", 6.90, 1.47),
              "CLK": ("Metal3.text", gx, 3.50), "RESET_B": ("Metal2.text", rx, 2.31),
              "VDD": ("Metal1.text", 3.60, H), "VSS": ("Metal1.text", 3.60, 0.0),
              "CN": ("Metal1.text", 3.73, 3.50), "RN": ("Metal1.text", 5.80, 3.50)}
    obs = [("Metal1", (0.3, 0.3, w - 0.3, H - 0.3)), ("Metal2", (1.3, 2.0, 1.9, 2.7)),
           ("Metal2", (gx - 0.13, 2.01, gx + 0.13, 2.61))]
    cdl = (
        "* PLACEHOLDER dice_dffr_x1 (three inverters), not the real flip-flop\n"
        ".SUBCKT dice_dffr_x1 CLK D Q RESET_B VDD VSS\n"
        "*.PININFO CLK:I D:I Q:O RESET_B:I VDD:B VSS:B\n"
        "MN0 Q D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1\n"
        "MP0 Q D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1\n"
        "MN1 CN CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1\n"
        "MP1 CN CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1\n"
        "MN2 RN RESET_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1\n"
        "MP2 RN RESET_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1\n"
        ".ENDS dice_dffr_x1\n")
    return CellModel("dice_dffr_x1", w, s, pins, labels, obs, cdl)


def tapcap_model() -> CellModel:
    """One column: full-width tap strips with one contact each on the
    half-site grid; NWell and pSD reach 0.24 / 0.03 past both edges (NW.e,
    pSD.c1 at a row end), so it also fills one-site gaps."""
    w = 0.48
    s: list = [
        Shape("Metal1", (0, -0.22, w, 0.22)), Shape("Metal1", (0, H - 0.22, w, H + 0.22)),
        Shape("Activ", (0, -0.15, w, 0.15)), Shape("pSD", (-0.03, -0.30, w + 0.03, 0.30)),
        Shape("Activ", (0, H - 0.15, w, H + 0.15)), Shape("NWell", (-0.24, 2.60, w + 0.24, H + 0.39)),
        Shape("Cont", (0.16, -0.08, 0.32, 0.08)), Shape("Cont", (0.16, H - 0.08, 0.32, H + 0.08)),
    ]
    pins = {"VDD": ("Metal1", (0, H - 0.22, w, H + 0.22), "POWER", "INOUT"),
            "VSS": ("Metal1", (0, -0.22, w, 0.22), "GROUND", "INOUT")}
    labels = {"VDD": ("Metal1.text", 0.24, H), "VSS": ("Metal1.text", 0.24, 0.0)}
    cdl = ("* PLACEHOLDER tapcap_x1\n.SUBCKT tapcap_x1 VDD VSS\n*.PININFO VDD:B VSS:B\n"
           ".ENDS tapcap_x1\n")
    return CellModel("tapcap_x1", w, s, pins, labels, [], cdl)


def write_gds(m: CellModel, path: Path) -> None:
    import klayout.db as db

    ly = db.Layout()
    ly.dbu = DBU
    c = ly.create_cell(m.name)
    idx = {k: ly.layer(*v) for k, v in L.items()}
    box = lambda b: db.Box(*[round(v / DBU) for v in b])  # noqa: E731
    for sh in m.shapes:
        c.shapes(idx[sh.layer]).insert(box(sh.box))
    for pin, (layer, b, _use, _dir) in m.pins.items():
        c.shapes(idx[layer + ".pin"]).insert(box(b))
    for name, (tl, x, y) in m.labels.items():
        c.shapes(idx[tl]).insert(db.Text(name, db.Trans(round(x / DBU), round(y / DBU))))
    c.shapes(idx["prBoundary"]).insert(box((0, 0, m.width, H)))
    # merge per layer so that the GDS holds clean polygons
    for k, li in idx.items():
        if k.endswith(".text") or k == "prBoundary":
            continue
        r = db.Region(c.shapes(li))
        r.merge()
        c.shapes(li).clear()
        c.shapes(li).insert(r)
    ly.write(str(path))


def _rect(b) -> str:
    return "RECT %.3f %.3f %.3f %.3f ;" % b


def lef_text(m: CellModel, cls: str) -> str:
    out = ["VERSION 5.8 ;", f"MACRO {m.name}", f"  CLASS {cls} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {m.name} 0 0 ;",
           f"  SIZE {m.width:.3f} BY {H:.3f} ;", "  SYMMETRY X ;", "  SITE itsel_slice ;"]
    for pin, (layer, b, use, d) in m.pins.items():
        out += [f"  PIN {pin}", f"    DIRECTION {d} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            out.append("    SHAPE ABUTMENT ;")
        out += ["    PORT", f"      LAYER {layer} ;", f"        {_rect(b)}", "    END", f"  END {pin}"]
    if m.obs:
        out.append("  OBS")
        for layer, b in m.obs:
            out += [f"    LAYER {layer} ;", f"      {_rect(b)}"]
        out.append("  END")
    out.append(f"END {m.name}")
    return "\n".join(out) + "\n"


def corner_factor(corner: str) -> float:
    return SECTION_FACTOR[corner_table.get(corner).section]


def lib_text(corner: str, cell: str = "dice_lat_x1") -> str:
    """The placeholder Liberty of ``cell`` (the latch or the flip-flop) at ``corner``."""
    c = corner_table.get(corner)
    v, t, k = c.vdd, c.temp, corner_factor(corner)
    f = lambda x: "%.4f" % (x * k)  # noqa: E731
    idx1 = ", ".join("%g" % x for x in SLEWS)
    idx2 = ", ".join("%g" % x for x in LOADS)

    def tbl(kind, vals):
        return (f"        {kind} (tmpl) {{\n          index_1 (\"{idx1}\");\n          index_2 (\"{idx2}\");\n"
                f"          values (\"{f(vals[0])}, {f(vals[1])}\", "
                f"\"{f(vals[2])}, {f(vals[3])}\");\n        }}\n")

    def arc(rel, ttype, sense, d, kinds=("rise", "fall")):
        s = f"      timing () {{\n        related_pin : \"{rel}\";\n        timing_type : {ttype};\n"
        if sense:
            s += f"        timing_sense : {sense};\n"
        if "rise" in kinds:
            s += tbl("cell_rise", d) + tbl("rise_transition", (0.05, 1.60, 1.10, 2.40))
        if "fall" in kinds:
            s += tbl("cell_fall", d) + tbl("fall_transition", (0.04, 1.20, 1.00, 2.00))
        s += "      }\n"
        return s

    def con(rel, ttype, val, edges=("rise", "fall")):
        s = f"      timing () {{\n        related_pin : \"{rel}\";\n        timing_type : {ttype};\n"
        for e in edges:
            s += f"        {e}_constraint (scalar) {{ values (\"{f(val)}\"); }}\n"
        return s + "      }\n"

    pin_attrs = f"max_transition : {SLEWS[-1]}; related_power_pin : VDD; related_ground_pin : VSS;"
    if cell == "dice_lat_x1":
        body = f"""    area : 24.192;
    pg_pin (VDD) {{ pg_type : primary_power; voltage_name : VDD; }}
    pg_pin (VSS) {{ pg_type : primary_ground; voltage_name : VSS; }}
    latch (IQ, IQN) {{ enable : "G"; data_in : "D"; }}
    pin (D) {{
      direction : input; capacitance : 0.0020; {pin_attrs}
{con("G", "setup_falling", 0.10)}{con("G", "hold_falling", 0.02)}    }}
    pin (G) {{
      direction : input; clock : true; capacitance : 0.0020; {pin_attrs}
    }}
    pin (Q) {{
      direction : output; function : "IQ"; max_capacitance : {LOADS[-1]}; related_power_pin : VDD; related_ground_pin : VSS;
{arc("G", "rising_edge", "", (0.20, 2.00, 0.60, 2.40))}{arc("D", "combinational", "positive_unate", (0.18, 1.98, 0.58, 2.38))}    }}
"""
    elif cell == "dice_dffr_x1":
        body = f"""    area : 36.288;
    pg_pin (VDD) {{ pg_type : primary_power; voltage_name : VDD; }}
    pg_pin (VSS) {{ pg_type : primary_ground; voltage_name : VSS; }}
    ff (IQ, IQN) {{ clocked_on : "CLK"; next_state : "D"; clear : "!RESET_B"; }}
    pin (CLK) {{
      direction : input; clock : true; capacitance : 0.0020; {pin_attrs}
    }}
    pin (D) {{
      direction : input; capacitance : 0.0020; {pin_attrs}
{con("CLK", "setup_rising", 0.12)}{con("CLK", "hold_rising", 0.03)}    }}
    pin (RESET_B) {{
      direction : input; capacitance : 0.0020; {pin_attrs}
{con("CLK", "recovery_rising", 0.15, ("rise",))}{con("CLK", "removal_rising", 0.08, ("rise",))}    }}
    pin (Q) {{
      direction : output; function : "IQ"; max_capacitance : {LOADS[-1]}; related_power_pin : VDD; related_ground_pin : VSS;
{arc("CLK", "rising_edge", "", (0.30, 2.10, 0.70, 2.50))}{arc("RESET_B", "clear", "positive_unate", (0.16, 1.96, 0.56, 2.36), ("fall",))}    }}
"""
    else:
        raise ValueError(f"no placeholder Liberty for {cell}")
    return f"""/* PLACEHOLDER Liberty for {cell} ({corner}); not characterised */
library ({cell}_{corner}) {{
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  nom_process : 1.0;
  nom_voltage : {v};
  nom_temperature : {t};
  operating_conditions ({corner}) {{ process : 1.0; voltage : {v}; temperature : {t}; }}
  default_operating_conditions : {corner};
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20; slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20; slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  default_max_transition : {SLEWS[-1]};
  lu_table_template (tmpl) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{idx1}");
    index_2 ("{idx2}");
  }}
  cell ({cell}) {{
{body}  }}
}}
"""


def stand_in_liberty(src: Path, dst: Path, corner: str, factor: float | None = None) -> Path:
    """A STAND-IN Liberty of ``corner`` made from a built Liberty of another
    corner: every timing table and constraint scaled by ``factor`` (default:
    the placeholder's factor of the corner over the source's), voltage and
    temperature from the corner table.  Not characterised: for running the
    block flow until the characterizer writes that corner."""
    from itsel.views.liberty import read_liberty, write_liberty

    lib = read_liberty(src)
    if factor is None:
        src_corner = next((c for c in corner_table.names() if Path(src).name.endswith(f"_{c}.lib")), None)
        factor = corner_factor(corner) / corner_factor(src_corner) if src_corner else corner_factor(corner)
    c = corner_table.get(corner)
    lib.name = f"itsel_{corner}"
    lib.nom_voltage, lib.nom_temperature = c.vdd, c.temp
    lib.comment = f"STAND-IN for {corner}: {Path(src).name} with delays x{factor:.3f}; not characterised"
    for cell in lib.cells:
        for pin in cell.pins:
            for t in pin.timings:
                t.tables = {k: tab.map(lambda x: x * factor) for k, tab in t.tables.items()}
    return write_liberty(lib, dst)


def write_views(out: Path) -> dict:
    """Write the placeholder cells under out/CELL/ in the build-tree layout;
    return the cell_views dict that itsel.block.run_chain takes."""
    out = Path(out)
    views = {}
    for m, cls in ((latch_model(), "CORE"), (flop_model(), "CORE"), (tapcap_model(), "CORE WELLTAP")):
        d = out / m.name
        d.mkdir(parents=True, exist_ok=True)
        write_gds(m, d / f"{m.name}.gds")
        (d / f"{m.name}.lef").write_text(lef_text(m, cls))
        (d / f"{m.name}.cdl").write_text(m.cdl)
        v = {"gds": d / f"{m.name}.gds", "lef": d / f"{m.name}.lef", "cdl": d / f"{m.name}.cdl"}
        if m.name != "tapcap_x1":
            v["lib"] = {}
            for c in corner_table.names():
                p = d / f"{m.name}_{c}.lib"
                p.write_text(lib_text(c, m.name))
                v["lib"][c] = p
        views[m.name] = v
    return views


if __name__ == "__main__":
    import sys

    print(write_views(Path(sys.argv[1] if len(sys.argv) > 1 else "placeholder")))
