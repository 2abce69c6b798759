# ms_dffr_x1 — the guard-ringed reference flip-flop

Positive-edge D flip-flop with active-low asynchronous clear, pins as the
kit's sg13g2_dfrbp_1 (CLK, D, RESET_B, Q) and as dice_dffr_x1: a static
master-slave flip-flop with one storage pair (two cross-coupled inverters)
per latch, as the static D flip-flop of *Development of a Radiation Tolerant
2.0 V standard cell library using a commercial deep submicron CMOS
technology for the LHC experiments*, section 2.4, drawn in the same slice
with the same guard-ring rules as the DICE cells (three NMOS islands, each in
its own closed ptap ring; section 2.3). It is not hardened (cell.json
`hardened: false`): a single storage node struck in hold flips it well
under 50 fC, and its upset gate checks that the bench flips every storage
node below 200 fC, both values (the hardened cells' gate, that 50 fC flips
none, does not apply). Its figures are the ones `itsel size` takes its limits
relative to (`--area-max`, `--qcrit-min`) and the unhardened baseline the
DICE flip-flop is set beside (README, The storage cells beside the kit's).

| file | what |
|---|---|
| `ms_dffr_x1.cdl` | the schematic in the kit's device names (36 transistors); its header explains every part |
| `cell.json` | pins and roles, storage nodes (no sensitive pairs), device groups, NMOS islands, `hardened: false`, the Liberty's table indices |
| `ms_dffr_x1.v` | the Verilog model the function gate compares the extracted cell with |
| `layout.py` | the layout plan (placement as data; routed by itsel.layout.routed; widths from the CDL) |
| `lclayout.json` | lclayout's committed verdict on the cell (its placer ran out of the worker's memory) |

## The circuit

Written the way dice_dffr_x1 is, so that the two differ in the storage
alone: the master transparent while CLK is low (NMOS pass gates on CLKB),
the slave while CLK is high (NMOS pass gates on CLK); each storage node has
its own write driver (X0 from DB = !DI, X1 from DN, a NAND of its own; Y0
from !X1, Y1 from !X0) and its own clear transistor; Q = !Y1. Device widths
are dice_dffr_x1's for the same roles (the storage pair 0.55 / 0.42 um in
the master, 0.42 / 0.42 um in the slave).

A first schematic wrote X1 from DI itself (the net that also drives DB's
inverter): the pass gate loaded DI with X1's pull-down, DI stopped at
0.4 V, and DB wrote X0 back high, so a short pulse on D while CLK was low
was lost (the function gate failed at typ on the extraction); X1 now has a
driver of its own, as each DICE node has.
