"""OpenROAD reads our cell LEF (with the SITE itsel_slice) together with the
kit's tech LEF, and its detailed placer puts the cell into mirrored (FS) rows
only because the macro states SYMMETRY X."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from conftest import load_case
from itsel.cells import get_cell
from itsel.views import lef

fake_cell = load_case("views/fake_cell.py")

# two rows: R0 at y=0 and FS at y=5.04; u1 starts between them and must be
# legalised into a row; u2 (the second LEF's cell) is PLACED FS at y=5.04 in the DEF below.
DEF = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN t ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9600 10080 ) ;
ROW ROW_0 itsel_slice 0 0 N DO 20 BY 1 STEP 480 0 ;
ROW ROW_1 itsel_slice 0 5040 FS DO 20 BY 1 STEP 480 0 ;
COMPONENTS 3 ;
- u0 dice_lat_x1 + PLACED ( 960 0 ) N ;
- u1 dice_lat_x1 + PLACED ( 1440 4000 ) N ;
- u2 tapcap_x1 + PLACED ( 4800 5040 ) FS ;
END COMPONENTS
PINS 0 ;
END PINS
NETS 0 ;
END NETS
END DESIGN
"""

TCL = """read_lef {tech_lef}
read_lef cell.lef
read_lef tap.lef
read_def t.def
detailed_placement
check_placement -verbose
foreach inst [[ord::get_db_block] getInsts] {{
  puts "INST [$inst getName] [$inst getOrient] [lindex [$inst getLocation] 1]"
}}
"""


def _run(tmp_path: Path, tech, kit, macro_symmetry: tuple[str, ...]) -> dict[str, tuple[str, int]]:
    gds = fake_cell.draw_fake_cell(tmp_path / "cell.gds", "dice_lat_x1")
    m = lef.lef_from_gds(gds, "dice_lat_x1", get_cell("dice_lat_x1"), tech)
    m.symmetry = macro_symmetry
    lef.write_lef([m], lef.itsel_site(tech), tmp_path / "cell.lef")
    tap = lef.Macro(name="tapcap_x1", width=0.96, height=5.04, site="itsel_slice",
                    pins=[lef.Pin("VDD", "INOUT", "POWER", [lef.LayerGeometry(
                              "Metal1", [lef.Rect(0, 4.82, 0.96, 5.26)])], "ABUTMENT"),
                          lef.Pin("VSS", "INOUT", "GROUND", [lef.LayerGeometry(
                              "Metal1", [lef.Rect(0, -0.22, 0.96, 0.22)])], "ABUTMENT")])
    lef.write_lef([tap], lef.itsel_site(tech), tmp_path / "tap.lef")  # SITE read twice
    (tmp_path / "t.def").write_text(DEF)
    (tmp_path / "t.tcl").write_text(TCL.format(tech_lef=kit.tech_lef))
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "t.tcl"], cwd=tmp_path,
                       capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert "[ERROR" not in out, out
    insts = {n: (o, int(y)) for n, o, y in re.findall(r"^INST (\S+) (\S+) (-?\d+)", out, re.M)}
    assert set(insts) == {"u0", "u1", "u2"}, out
    return insts


def test_openroad_reads_lef_and_mirrors_rows(tmp_path, tech, kit):
    insts = _run(tmp_path, tech, kit, ("X",))
    assert insts["u0"] == ("R0", 0)
    assert insts["u1"] == ("MX", 5040)  # nearest row is the FS one
    assert insts["u2"] == ("MX", 5040)


def test_openroad_without_symmetry_x_refuses_mirrored_row(tmp_path, tech, kit):
    """The counter-case: with SYMMETRY Y only, the placer keeps the cell out
    of the FS row, so SYMMETRY X is what mirrored rows need."""
    insts = _run(tmp_path, tech, kit, ("Y",))
    assert insts["u1"][0] == "R0" and insts["u1"][1] == 0
