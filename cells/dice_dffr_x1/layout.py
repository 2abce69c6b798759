"""dice_dffr_x1 layout: explicit placement; routing computed here as data (itsel.layout).

62 transistors (schematic CDL: 35 NMOS, 27 PMOS).  Positions are half pitches
(0.37 um: a source/drain column or a gate column); the NMOS and PMOS rows share
them, so a gate or a drain that is on both rows at one position is one straight
Metal1 column.  Four NMOS islands, each in its own ptap ring hole (a ring
segment between two islands takes 3 positions), every one a single diffusion
chain (RB = RESET_B):

  p 0-20  DI |MN2 D| KI |MN3 RB| VSS |MN4 DI| DB0 |MN10 CLKB| X0 |MN18 RST| VSS
          |MN7 RB| K1 |MN6 D| DN1 |MN11 CLKB| X1 |MN15 X2| VSS |MN14 X1| X0      master X0, X1
  p23-41  X2 |MN16 X3| VSS |MN17 X0| X3 |MN13 CLKB| DN3 |MN8 D| K3 |MN9 RB| VSS
          |MN19 RST| X2 |MN12 CLKB| DB2 |MN5 DI| VSS |MN0 CLK| CLKB             master X2, X3
  p44-60  Y2 |MN26 CLK| YB2 |MN22 X1| VSS |MN23 X0| YB3 |MN27 CLK| Y3 |MN31 Y0| VSS
          |MN30 Y3| Y2 |MN33 RST| VSS |MN1 RB| RST                              slave Y2, Y3
  p64-80  Y0 |MN24 CLK| YB0 |MN20 X3| VSS |MN21 X2| YB1 |MN25 CLK| Y1 |MN29 Y2| VSS
          |MN28 Y1| Y0 |MN32 RST| VSS |MN34 Y1| Q                               slave Y0, Y1

Same-value storage nodes (X0/X2, X1/X3, Y0/Y2, Y1/Y3) never share an island,
NMOS or PMOS (PMOS islands below).  The cross-coupled storage devices of each
master half sit at the ends that face the other half, the slave write
inverters at the ends that face the master; inverters, NAND gates and DICE
nodes have their PMOS over their NMOS where the chains allow.

Routing: the maze router of itsel.layout.routed on positions x the ten Metal2 tracks
(y = 0.21 + 0.42 i, i = 1..10): Metal1 only vertical in a position's column,
Metal2 only horizontal on a track, Via1 between; M1.b/M2.b/V1.b and the via
pads' notch kept by construction, M1.d by growing short pieces.  RST, RESET_B
and the clocks prefer their own tracks (2, 10, 1).  D is a Metal2 pin at the
left edge, Q a Metal2 pin at the right edge (on another track), RESET_B's
longest Metal2 wire is its pin, CLK a Metal3 column on the 0.48 grid over a
CLK Metal2 wire, ending 0.31 um from the top and bottom edges.  The router is
deterministic (same plan, same GDS).  Widths: none here (the CDL's, read back
through g.strap / g.gate_m1).
"""
from itsel.layout.routed import RoutedPlan, plan_routed

CELL = "dice_dffr_x1"
RB = "RESET_B"
# (kind, first position, sequence net, Mos(name, gate), net, ...)
NMOS = (
    (0, ("DI", ("MN2", "D"), "KI", ("MN3", RB), "VSS", ("MN4", "DI"), "DB0", ("MN10", "CLKB"), "X0",
         ("MN18", "RST"), "VSS", ("MN7", RB), "K1", ("MN6", "D"), "DN1", ("MN11", "CLKB"), "X1",
         ("MN15", "X2"), "VSS", ("MN14", "X1"), "X0")),
    (23, ("X2", ("MN16", "X3"), "VSS", ("MN17", "X0"), "X3", ("MN13", "CLKB"), "DN3", ("MN8", "D"), "K3",
          ("MN9", RB), "VSS", ("MN19", "RST"), "X2", ("MN12", "CLKB"), "DB2", ("MN5", "DI"), "VSS",
          ("MN0", "CLK"), "CLKB")),
    (44, ("Y2", ("MN26", "CLK"), "YB2", ("MN22", "X1"), "VSS", ("MN23", "X0"), "YB3", ("MN27", "CLK"), "Y3",
          ("MN31", "Y0"), "VSS", ("MN30", "Y3"), "Y2", ("MN33", "RST"), "VSS", ("MN1", RB), "RST")),
    (64, ("Y0", ("MN24", "CLK"), "YB0", ("MN20", "X3"), "VSS", ("MN21", "X2"), "YB1", ("MN25", "CLK"), "Y1",
          ("MN29", "Y2"), "VSS", ("MN28", "Y1"), "Y0", ("MN32", "RST"), "VSS", ("MN34", "Y1"), "Q")),
)
PMOS = (
    (0, ("VDD", ("MP2", "D"), "DI", ("MP3", RB), "VDD", ("MP4", "DI"), "DB0")),
    (8, ("RST", ("MP1", RB), "VDD", ("MP7", RB), "DN1", ("MP6", "D"), "VDD", ("MP15", "X0"), "X1",
         ("MP18", RB), "VDD", ("MP14", "X3"), "X0")),
    (23, ("X2", ("MP16", "X1"), "VDD", ("MP17", "X2"), "X3", ("MP19", RB), "VDD", ("MP8", "D"), "DN3",
          ("MP9", RB), "VDD")),
    (37, ("DB2", ("MP5", "DI"), "VDD", ("MP0", "CLK"), "CLKB")),
    (46, ("YB2", ("MP22", "X1"), "VDD", ("MP23", "X0"), "YB3")),
    (52, ("Y3", ("MP31", "Y2"), "VDD", ("MP30", "Y1"), "Y2")),
    (58, ("Y3", ("MP33", RB), "VDD", ("MP28", "Y3"), "Y0")),
    (66, ("YB0", ("MP20", "X3"), "VDD", ("MP21", "X2"), "YB1")),
    (72, ("Y1", ("MP29", "Y0"), "VDD", ("MP32", RB), "Y1")),
    (78, ("VDD", ("MP34", "Y1"), "Q")),
)
# global nets on their own tracks: the clear (RST) below the NMOS gates, RESET_B
# above the PMOS gates, the clock phase CLKB on the lowest track
HOME = {"RST": 2, RB: 10, "CLK": 1, "CLKB": 1}
LABELLED = ("X0", "X1", "X2", "X3", "Y0", "Y1", "Y2", "Y3", "CLKB", "RST", "DI", "DB0", "DB2", "DN1", "DN3",
            "YB0", "YB1", "YB2", "YB3")


def plan(g):
    return plan_routed(g, RoutedPlan(CELL, NMOS, PMOS, home=HOME, labelled=LABELLED, data_pin="D", out_pin="Q",
                                     clock="CLK", power="VDD", ground="VSS", long_pins=(RB,)))
