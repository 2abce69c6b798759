# ITSEL — Iterative Tolerant Sizing Engine for Latches

Upset-hardened pipeline registers for IHP SG13G2 (the open kit under
`$PDK_ROOT/ihp-sg13g2`). ITSEL draws DICE storage cells in a 5.04 um slice
with closed ptap guard rings around every NMOS island, signs them off with the
kit's own DRC and LVS, extracts them with Magic, simulates them with ngspice,
and writes the views a digital flow needs (CDL, LEF, Liberty, Verilog with
specify, datasheet).

## The two commands (fresh machine)

    make          # main job: venv, tapcap_x1, dice_lat_x1 (every gate), the routed 8-latch block
    make test     # the same, then every test and damage case (what .ci/run runs)

Both install what they use: a Python 3.11 venv `.venv` with the pinned
packages of `requirements.txt`, and the Debian packages of any missing tool
(`scripts/tools.sh`: ngspice, magic, netgen-lvs, klayout, iverilog, yosys;
OpenROAD/OpenSTA and the kit come with the machine image). `.ci/run` prints
`GAPS.md` (the one list of figures not yet met) and runs `make test`.

Packages: every package named is served at its pinned version
(klayout 0.30.12, lclayout 0.0.18, pytest 9.2.0, ...), so no substitute was
needed. Magic extraction stands for parasitics (klayout-pex, which needs its
own Python 3.12 venv, is not used).

## Commands

    itsel tech check tech/sg13g2_slice.py   # every rule value probed against the kit DRC
    itsel build dice_lat_x1                 # schematic -> layout -> gates -> views
    itsel build tapcap_x1                   # ring end-cap / tap cell
    itsel size dice_lat_x1                  # device sizes (no sizing loop yet)
    itsel slice                             # the slice the tech file defines
    itsel chain                             # 8-latch two-phase shift chain, placed and routed
    itsel report                            # gates and figures of what is built

`itsel build CELL` stops at the first failing gate, names it, and writes
`build/CELL/summary.json` (paths, what lclayout did, which generator drew the
cell, each gate's result and figures). Bad input (unknown cell, a CDL that
does not parse or lacks a pin, a tech file missing a value, no kit) is an
error before any file is written.

## Gates of `itsel build`, in order

1. layout (ITSEL's klayout.db generator), and the XOR of Activ/GatPoly/Metal1 against every kit cell;
2. ring closure: every NMOS island inside its own closed ptap ring, in context (between end-caps, and in a 2x2 mirrored array);
3. kit DRC (`run_drc.py --no_density`, extra rules on): the cell between end-caps, the array, the end-cap alone;
4. kit LVS (`run_lvs.py --run_mode=deep`, verdict read from the .lvsdb, pin and net names checked too) against the hand CDL (the end-cap, which has no devices, flat around the latch it closes); Magic + netgen as a second opinion;
5. extraction with parasitics (Magic, R and C); the simulator refuses a netlist without parasitic elements;
6. function at typ and slow: the extracted netlist and the Verilog model on the same stimulus;
7. single-node upset at typ and slow: 50 fC double-exponential pulses (tau_r 5 ps, tau_f 50 ps; the charge the simulator really injects is measured and must be at least that) on each storage node and stored value; then Qcrit by bisection up to 200 fC (a figure, not a gate);
8. characterization at typ and slow (Liberty: pin capacitance, G->Q and D->Q delay and transition 3 slews x 3 loads, setup and hold of D against the falling edge of G, minimum G pulse width, leakage, internal power), then the views: CDL, LEF (checked against the GDS), Liberty, Verilog with specify from the Liberty, datasheet.

The whole `make test` took 6.5 minutes on 8 cores from a clean clone (venv 1.5, cells 3.5, block 0.5, tests 2).

## dice_lat_x1 beside the kit's sg13g2_dlhq_1

Transparent-high latch (Q follows D while G is high), DICE storage: four
nodes X0, X2 (= D) and X1, X3 (= !D), each node driven by a PMOS gated by the
previous node and an NMOS gated by the next, written through NMOS pass gates
on all four nodes; 20 transistors (`cells/dice_lat_x1/dice_lat_x1.cdl`, hand
written, never derived from the layout). Figures from ITSEL's own ngspice runs
on the Magic-extracted netlist (R and C), at the kit's Liberty anchor point
(input slew 0.0966 ns, load 0.0234 pF); kit figures from its Liberty
(rev 0.1.4) and, for Qcrit, from `../shared/notes/tool-facts.md`.

<!-- figures: begin (itsel report --readme-table) -->
| figure | dice_lat_x1 typ | dice_lat_x1 slow | sg13g2_dlhq_1 typ | sg13g2_dlhq_1 slow |
|---|---|---|---|---|
| area (um2) | 55.64 (11.04 x 5.04) |  | 30.84 (8.16 x 3.78) |  |
| G->Q rise / fall (ns) | 0.313 / 0.395 | 0.466 / 0.604 | 0.251 / 0.252 | 0.377 / 0.384 |
| D->Q rise / fall (ns) | 0.367 / 0.498 | 0.561 / 0.779 | 0.277 / 0.246 | 0.417 / 0.373 |
| setup D rise / fall to G fall (ns) | 0.303 / 0.356 | 0.426 / 0.508 | 0.118 / 0.045 | 0.179 / 0.074 |
| hold D rise / fall after G fall (ns) | -0.278 / -0.334 | -0.381 / -0.472 | -0.108 / -0.036 | -0.164 / -0.060 |
| minimum G high pulse (ns) | 0.225 | 0.296 | 0.201 | 0.236 |
| energy per Q cycle, G->Q up and down incl. the 23.4 fF load (fJ) | 152.5 | 115.7 | 60.3 | 47.4 |
| pin capacitance D / G (fF) | 11.1 / 11.2 | 10.8 / 11.1 | 2.3 / 2.3 | 2.1 / 2.1 |
| leakage, state average (nW) | 0.363 | 1.893 | 0.369 | 1.701 |
| single-node upset, 5/50 ps double exponential | no flip at 50 fC on any node or value; Qcrit > 200 fC | no flip at 50 fC on any node or value; Qcrit > 200 fC | Qcrit 8.55 fC (weakest node) | Qcrit 6.76 fC |
<!-- figures: end -->

The hardening costs 1.8x the area, 25-57 % more G->Q delay, 2.5x the energy
and 5x the input capacitance of the kit latch (the table is written by
`itsel report --readme-table` from the build; a test keeps it in step); in return no single node upsets
at 200 fC, where the kit latch flips at 8.55 fC. (`build/dice_lat_x1/datasheet.md`
has the full sheet; `itsel report` prints the gates and figures.)

## Layout: what lclayout did, which generator drew each cell

| cell | lclayout 0.0.18 | drawn by |
|---|---|---|
| dice_lat_x1 | places and routes the 20 transistors in about 90 s (57 router iterations, fixed seed, run beside the line in its own thread); its layout then goes through ITSEL's gates as it stands and fails all three: ring closure (4 NMOS islands, none in a ptap ring; its placement also shares one diffusion between the NMOS of X0 and X2, and of X1 and X3), kit DRC (110: pSD.c, Cnt.g2, pSD.i, LU.a/b, M1.b, M1.d ...), kit LVS (no ties: floating bulks). Not used; recorded in summary.json. | ITSEL's klayout.db generator, from the explicit placement in `cells/dice_lat_x1/layout.py` |
| tapcap_x1 | not run (no transistors) | ITSEL's klayout.db generator (`cells/tapcap_x1/layout.py`) |

The lclayout fixes ITSEL needs live in one module, `src/itsel/lclayout_patches.py`
(applied at run time, never in site-packages), each with a test that shows the
bug: klayout 0.30 `Region += shape`, rail pins on Metal2, the crash in the
per-net clean-up after routing, run-to-run placement changes (`hash(None)`),
and a placer that costed every group ordering (54 s -> 2 s, same result).

Slice: 5.04 um high (12 tracks of 0.42), columns 0.48, VDD/VSS Metal1 rails
0.44 centred on the cell edges (mirrored rows share them), D on Metal2 at the
left edge, Q on Metal2 at the right edge, G on a vertical Metal3 column. Two
NMOS islands, each inside its own closed ptap ring (X0/X2 and X1/X3 never
share an island); ring segments at the cell edges are 0.30 um wide and
straddle the boundary so neighbours merge them; `tapcap_x1` (one column, NWell
and substrate ties) closes the rings at the row ends and serves as the tap.
Poly runs only horizontally outside the gates and never crosses a ring; Metal1
verticals stay inside the cell.

## The block

`itsel chain`: `block/itsel_chain8.v`, 8 `dice_lat_x1` in a two-phase shift
chain (PHI1/PHI2) with `tapcap_x1` end-caps, placed and routed by OpenROAD on
the `itsel_slice` site with the ihp-sg13g2 platform's power grid; the merged
GDS is clean in the kit DRC and matches the kit LVS against the CDL written
from the routed netlist; OpenSTA reads the typ and slow Liberty with the SDC
generated from `block/spec.json` (the one file with clock periods, I/O delays,
limits, derates and corner/RC pairs). See `block/README.md`.

| block figure (itsel_chain8, PHI1/PHI2 period 4 ns) | typ | slow |
|---|---|---|
| worst setup slack (ns) | 0.58 | 0.40 |
| worst hold slack (ns) | 0.86 | 0.97 |
| kit DRC violations / LVS | 0 / match | |
| router violations | 0 | |

## Tests

`make test` (= `.ci/run`) runs the build and then `pytest -n $(nproc)`. Every
gate has its damage case, made at test time from the fresh build: a ring gap
of one grid step; a spacing 5 nm under M1.b; the only contact of one node
removed; one DICE interlock wire cut (LVS, and the 50 fC pulse the intact cell
survives now flips it); D and G labels swapped; a LEF pin moved off its shape;
a Liberty delay halved; a Liberty figure 1.1 % off (0.9 % passes) and a
committed LEF that differs; a netlist without parasitics; a tech value
loosened by 5 nm; a layout equal to a kit cell (XOR). Each Liberty entry type,
and the upset result, is re-measured by the independent benches in `benches/`.
A missing kit fails as `nokit`. `GAPS.md` is the one list of figures not yet
met.

## Layout of the tree

| path | what |
|---|---|
| `src/itsel/` | the package: `kit`, `tech`, `techcheck`, `cells`, `cdl`, `build`, `signoff` (run_drc, run_lvs), `pex`, `layout/`, `lclayout_run`/`lclayout_patches`, `sim/` (ngspice, func, upset), `char`, `libcheck`, `views/` (lef, liberty, verilog, datasheet), `xor`, `block`, `report`, `cli` |
| `tech/sg13g2_slice.py` | the technology file (ITSEL's and lclayout's) |
| `cells/<cell>/` | hand CDL, Verilog model, layout script (placement) |
| `lib/` | committed LEF and Liberty (regenerated by the build, compared by the tests) |
| `block/` | the block's netlist and spec |
| `benches/` | independent SPICE benches |
| `tests/` | pytest; `cases/` inputs ITSEL writes, `fixtures/` files from elsewhere |
