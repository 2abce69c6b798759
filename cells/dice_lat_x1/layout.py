"""dice_lat_x1 layout: explicit placement; routing computed as data (itsel.layout.routed).

26 transistors (schematic CDL: 15 NMOS, 11 PMOS).  Positions are half pitches
(a source/drain column or a gate column); the NMOS and PMOS rows share them,
so a gate or a drain that is on both rows at one position is one straight
Metal1 column.  Two NMOS islands, each in its own ptap ring hole (the ring
segment between them takes 3 positions), each a single diffusion chain:

  p 0-14   DI2 |MN12 D| VSS |MN14 D| DN3 |MN7 G| X3 |MN3 X0| VSS |MN13 DI2| DB2
           |MN6 G| X2 |MN2 X3| VSS                                 X3, X2 and their writers
  p18-34   DI0 |MN11 D| VSS |MN8 D| DN1 |MN5 G| X1 |MN1 X2| VSS |MN9 DI0| DB0
           |MN4 G| X0 |MN0 X1| VSS |MN10 X1| Q                     X1, X0, their writers, Q

Same-value storage nodes (X0/X2, X1/X3) never share an island, NMOS or PMOS;
each node's write driver (its inverter and pass gate) sits in the node's own
island.  PMOS islands over NMOS columns of the same nets where the chains
allow:

  p 0-4  DI2 |MP12 D| VDD |MP14 D| DN3     p18-22  DI0 |MP11 D| VDD |MP8 D| DN1
  p 6-10 X3 |MP3 X2| VDD |MP13 DI2| DB2    p24-28  X1 |MP1 X0| VDD |MP9 DI0| DB0
  p12-14 X2 |MP2 X1| VDD                   p30-34  X0 |MP0 X3| VDD |MP10 X1| Q

D is a Metal2 pin at the left edge, Q one at the right edge, G a Metal3
column on the 0.48 grid over a G Metal2 wire (G keeps track 4).  Widths: none
here (the CDL's, read back through g.strap / g.gate_m1).
"""
from itsel.layout.routed import RoutedPlan, plan_routed

CELL = "dice_lat_x1"
NMOS = (
    (0, ("DI2", ("MN12", "D"), "VSS", ("MN14", "D"), "DN3", ("MN7", "G"), "X3", ("MN3", "X0"), "VSS",
         ("MN13", "DI2"), "DB2", ("MN6", "G"), "X2", ("MN2", "X3"), "VSS")),
    (18, ("DI0", ("MN11", "D"), "VSS", ("MN8", "D"), "DN1", ("MN5", "G"), "X1", ("MN1", "X2"), "VSS",
          ("MN9", "DI0"), "DB0", ("MN4", "G"), "X0", ("MN0", "X1"), "VSS", ("MN10", "X1"), "Q")),
)
PMOS = (
    (0, ("DI2", ("MP12", "D"), "VDD", ("MP14", "D"), "DN3")),
    (6, ("X3", ("MP3", "X2"), "VDD", ("MP13", "DI2"), "DB2")),
    (12, ("X2", ("MP2", "X1"), "VDD")),
    (18, ("DI0", ("MP11", "D"), "VDD", ("MP8", "D"), "DN1")),
    (24, ("X1", ("MP1", "X0"), "VDD", ("MP9", "DI0"), "DB0")),
    (30, ("X0", ("MP0", "X3"), "VDD", ("MP10", "X1"), "Q")),
)
HOME = {"G": 4}
# storage nodes and the enable kept from running beside one another on Metal2 (coupling)
APART = tuple((a, b) for i, a in enumerate(("G", "X0", "X1", "X2", "X3")) for b in ("X0", "X1", "X2", "X3")[i:])
LABELLED = ("X0", "X1", "X2", "X3", "DI0", "DI2", "DB0", "DB2", "DN1", "DN3")


def plan(g):
    return plan_routed(g, RoutedPlan(CELL, NMOS, PMOS, home=HOME, labelled=LABELLED, data_pin="D", out_pin="Q",
                                     clock="G", power="VDD", ground="VSS", apart=APART))
