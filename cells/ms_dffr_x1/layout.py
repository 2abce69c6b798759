"""ms_dffr_x1 layout: explicit placement; routing computed as data (itsel.layout.routed).

36 transistors (schematic CDL: 20 NMOS, 16 PMOS).  Positions are half pitches
(a source/drain column or a gate column); the NMOS and PMOS rows share them,
so a gate or a drain that is on both rows at one position is one straight
Metal1 column.  Three NMOS islands, each in its own ptap ring hole (a ring
segment between two islands takes 3 positions), every one a single diffusion
chain (RB = RESET_B).  The NMOS devices leave six nets with an odd number of
diffusion ends (DI, X0, RST, Y0, CLKB, Q), so no fewer than three chains
hold them:

  p 0-20   DI |MN2 D| KI |MN3 RB| VSS |MN7 RB| K1 |MN6 D| DN |MN11 CLKB| X1 |MN15 X0| VSS
           |MN4 DI| DB |MN10 CLKB| X0 |MN14 X1| VSS |MN18 RST| X0       input and master
  p23-33   RST |MN1 RB| VSS |MN32 RST| Y0 |MN24 CLK| YB0 |MN20 X1| VSS |MN28 Y1| Y0   clear, slave Y0
  p36-46   CLKB |MN0 CLK| VSS |MN21 X0| YB1 |MN25 CLK| Y1 |MN29 Y0| VSS |MN34 Y1| Q   clock, slave Y1, Q

PMOS islands over NMOS columns of the same nets where the chains allow:

  p 0-4   DI |MP2 D| VDD |MP3 RB| DI
  p 6-10  VDD |MP6 D| DN |MP7 RB| VDD
  p12-20  DB |MP4 DI| VDD |MP15 X0| X1 |MP18 RB| VDD |MP14 X1| X0
  p23-27  RST |MP1 RB| VDD |MP32 RB| Y1
  p29-33  YB0 |MP20 X1| VDD |MP28 Y1| Y0
  p36-40  CLKB |MP0 CLK| VDD |MP21 X0| YB1
  p42-46  Y1 |MP29 Y0| VDD |MP34 Y1| Q

Routing as dice_dffr_x1's (itsel.layout.routed): RST, RESET_B and the clocks
prefer their own Metal2 tracks (2, 10, 1); D is a Metal2 pin at the left
edge, Q one at the right edge, RESET_B's longest Metal2 wire is its pin, CLK
a Metal3 column on the 0.48 grid over a CLK Metal2 wire.  Widths: none here
(the CDL's, read back through g.strap / g.gate_m1).
"""
from itsel.layout.routed import RoutedPlan, plan_routed

CELL = "ms_dffr_x1"
RB = "RESET_B"
NMOS = (
    (0, ("DI", ("MN2", "D"), "KI", ("MN3", RB), "VSS", ("MN7", RB), "K1", ("MN6", "D"), "DN", ("MN11", "CLKB"),
         "X1", ("MN15", "X0"), "VSS", ("MN4", "DI"), "DB", ("MN10", "CLKB"), "X0", ("MN14", "X1"), "VSS",
         ("MN18", "RST"), "X0")),
    (23, ("RST", ("MN1", RB), "VSS", ("MN32", "RST"), "Y0", ("MN24", "CLK"), "YB0", ("MN20", "X1"), "VSS",
          ("MN28", "Y1"), "Y0")),
    (36, ("CLKB", ("MN0", "CLK"), "VSS", ("MN21", "X0"), "YB1", ("MN25", "CLK"), "Y1", ("MN29", "Y0"), "VSS",
          ("MN34", "Y1"), "Q")),
)
PMOS = (
    (0, ("DI", ("MP2", "D"), "VDD", ("MP3", RB), "DI")),
    (6, ("VDD", ("MP6", "D"), "DN", ("MP7", RB), "VDD")),
    (12, ("DB", ("MP4", "DI"), "VDD", ("MP15", "X0"), "X1", ("MP18", RB), "VDD", ("MP14", "X1"), "X0")),
    (23, ("RST", ("MP1", RB), "VDD", ("MP32", RB), "Y1")),
    (29, ("YB0", ("MP20", "X1"), "VDD", ("MP28", "Y1"), "Y0")),
    (36, ("CLKB", ("MP0", "CLK"), "VDD", ("MP21", "X0"), "YB1")),
    (42, ("Y1", ("MP29", "Y0"), "VDD", ("MP34", "Y1"), "Q")),
)
HOME = {"RST": 2, RB: 10, "CLK": 1, "CLKB": 1}
LABELLED = ("X0", "X1", "Y0", "Y1", "CLKB", "RST", "DI", "DB", "DN", "YB0", "YB1")


def plan(g):
    return plan_routed(g, RoutedPlan(CELL, NMOS, PMOS, home=HOME, labelled=LABELLED, data_pin="D", out_pin="Q",
                                     clock="CLK", power="VDD", ground="VSS", long_pins=(RB,)))
