# ITSEL — Iterative Tolerant Sizing Engine for Latches

Upset-hardened pipeline registers for IHP SG13G2 (the open kit under
`$PDK_ROOT/ihp-sg13g2`). ITSEL draws DICE storage cells in a 5.04 um slice
with closed ptap guard rings around every NMOS island, signs them off with the
kit's own DRC and LVS, extracts them with Magic, simulates them with ngspice,
and writes the views a digital flow needs (CDL, LEF, Liberty, Verilog with
specify, datasheet).

## The two commands (fresh machine)

    make          # main job: venv, tapcap_x1, dice_lat_x1, dice_dffr_x1, ms_dffr_x1 (every gate,
                  # three corners), the routed block, the toggle-rate chains, the comparison with
                  # the kit's cells, the characterizer checked on the kit's cells
    make test     # the same, and every test and damage case (what .ci/run runs): the tests that
                  # need neither flip-flop nor the block run while the flip-flops build

Both install what they use: a Python 3.11 venv `.venv` with the pinned
packages of `requirements.txt`, made from the Python 3.11 that
`scripts/python311.sh` finds (Debian 13 packages no python3.11; the machine
image's pyenv has it under `$PYENV_ROOT/versions/3.11.*`, or `PY311` names
one; without it the set-up stops with that message and takes no other
version), and the Debian packages of any missing tool (`scripts/tools.sh`:
ngspice, magic, netgen-lvs, klayout, iverilog, yosys; OpenROAD/OpenSTA and
the kit come with the machine image). The kit's `run_drc.py` and
`run_lvs.py` run under the venv's Python (it has the pinned klayout module),
not under `$PYTHON_EXE` or another Python of the machine. `.ci/run` prints
`GAPS.md`, makes the venv and runs `make test`; its time on a clean clone is
in "CI time" below.

Packages: every package named is served at its pinned version
(klayout 0.30.12, lclayout 0.0.18, pytest 9.2.0, ...), so no substitute was
needed. klayout-pex (its own Python 3.12 venv) is not used: Magic extracts.

## Commands

    itsel tech check tech/sg13g2_slice.py   # every rule value probed against the kit DRC
    itsel build dice_lat_x1                 # schematic -> layout -> gates -> views, three corners
    itsel build dice_dffr_x1                # the DICE flip-flop with clear, the same way
    itsel build tapcap_x1                   # ring end-cap / tap cell
    itsel size dice_lat_x1                  # device sizes (no sizing loop yet)
    itsel slice                             # the slice the tech file defines
    itsel build ms_dffr_x1                  # the guard-ringed reference flip-flop (static master-slave, unhardened)
    itsel chain dice_dffr_x1 --stages 8 --corner slow   # toggle rate of 8 extracted cells in series
    itsel chain sg13g2_dfrbp_1 --stages 8 --corner slow # ... of the kit's flip-flop, extracted from the kit's GDS
    itsel block                             # 8-latch two-phase chain with a 2-flip-flop read-out, placed and routed
    itsel report                            # gates and figures of what is built
    itsel report --against sg13g2_dlhq_1,sg13g2_dfrbp_1   # each built cell beside each kit cell, each corner
    itsel report --gaps                     # GAPS.md: figures not met, release-1 items not built
    itsel kitcheck                          # the characterizer run on the kit's cells, against the kit's Liberty
    itsel bench char dice_lat_x1 --corner typ_1p20V_25C             # ngspice runs, time points, CPU per stage
    itsel bench char dice_dffr_x1 --corner typ_1p20V_25C --write    # ... kept in bench_char.json
    itsel seeds dice_dffr_x1                # cells/dice_dffr_x1/char_seeds.json from the build: where its searches start

`itsel build CELL` stops at the first failing gate, names it, and writes
`build/CELL/summary.json` (paths, what lclayout did, which generator drew the
cell, each gate's result, figures and wall time). Bad input (unknown cell, a
CDL that does not parse or lacks a pin, a tech file missing a value, no kit)
is an error before any file is written. `itsel report --against` prints, for
every built storage cell and every named kit cell, at every corner: area,
clock/gate-to-Q rise and fall, setup, hold, pin capacitances, energy per
output toggle, leakage (all from one function, `itsel.char.anchor_figures`,
applied to our Liberty and to the kit's) and the upset figures: for the kit
cells from the same upset bench, on the kit cell extracted the same way (Magic,
C only) from the kit's own GDS, its internal nets named after the kit
schematic by graph isomorphism (cached in `build/kit/`). A kit cell the kit
lacks (`nokit`) is an error before anything runs.

## Cells and corners as data

A cell is a folder `cells/<cell>/`: schematic CDL, Verilog model, layout plan
(`layout.py`, placement only: every width is read from the CDL) and one data
file, `cell.json`: pins with direction, use and role (data, enable, clock,
clear, q, qn, power, ground), kind (latch, flop, comb, tapcap), function,
storage nodes per storage latch with their polarity, the nets that write
them (`write_nets`, with their polarity: the closing-edge window strikes
them too), its sensitive pairs (dice_lat_x1: every pair whose measured pair
Qcrit lies below the single-node figure, with the values, `pair_qcrit_fc`,
checked against the build by `tests/test_build_outputs.py`) and when the
latch holds, the device groups, the number of NMOS islands its layout draws
(`nmos_islands`) and whether its rings close on their own
(`rings_close_alone`), and, where they are not the kit's
own, its Liberty's table indices (`characterization`: parts of the kit's
index keeping both ends, `itsel.char.plan.CharPlan.for_cell`). The kit cells ITSEL
compares itself with are described the same way in `kitcells/`. Every stage
reads kinds and roles, never a name (`tests/test_no_names.py` scans
`src/` for any cell, pin or storage-node name as a string). The corners are
one table, `src/itsel/corners.py` (name, model section, voltage, temperature,
the kit's Liberty, whether the upset figures are taken there):
`typ_1p20V_25C`, `slow_1p08V_125C`, `fast_1p32V_m40C`. The comparisons and
targets (which kit cell each kind is set beside; the GAPS targets) and the
release-1 items with their probes and reasons are `targets.json`, the one
data file GAPS.md is written from.

## Gates of `itsel build`, in order

1. layout (ITSEL's klayout.db generator), and the XOR of Activ/GatPoly/Metal1 against every kit cell;
2. ring closure: every NMOS island inside its own closed ptap ring, in the storage cell alone where its data say its rings close on their own (cell.json `rings_close_alone`: true for dice_lat_x1 and dice_dffr_x1; in context a segment the cell lost would be drawn again by a neighbour or end-cap) and in context (between end-caps, in a 2x2 mirrored array, and in a mixed array: two rows mirrored about their shared rail, each end-cap | every storage cell of `cells/` twice, once R0 and once MY | end-cap MY), and as many islands in each context as the cells' data state (`nmos_islands`: 2 for dice_lat_x1, 4 for dice_dffr_x1, 0 for tapcap_x1, times the copies); a layer the check needs (Activ, pSD, NWell) missing from the tech's layer map or from the layout is an error, never 0 islands and a pass;
3. kit DRC (`run_drc.py --no_density`, extra rules on): the cell between end-caps, the same under a PDN strap (the platform's rail via stacks drawn on both rails across the row, the tech's RAIL_VIA_REACH: a clock pin ending closer to the row edge than CLOCK_END_Y, 0.31 um, gets M3.b there), the array, the mixed array, the end-cap alone, all in one run of the kit's DRC (`itsel.signoff.run_drc_many`: the layouts placed 200 um apart, more than the longest reach of any rule of the main and maximal decks, LBE.d's 150 um, each marker given to the layout whose box, grown by 50 um, holds it; a marker in no box or in two is an error; a layout that draws a layer a whole-chip rule judges (EdgeSeal, dfpad, nBuLay) or whose edge PWell is not one net runs alone; tests/test_drc_many.py compares the joint run with separate runs, layout by layout);
4. kit LVS (`run_lvs.py --run_mode=deep`, run by the venv's Python): a match only when the kit's own outcome in its log is a match (a log with neither of its two signatures is undecided, never a pass), the .lvsdb cross-reference lists no pair that is not Match, every schematic pin and device has a layout partner (a deleted pin shows in the cross-reference as a Match pair with an empty layout side), and the pin and net names agree, against the schematic CDL (the end-cap, which has no devices, flat around the latch it closes); Magic + netgen as a second opinion;
5. extraction (Magic, C only: see Parasitics) and the parasitics gate: each net's total capacitance (grounded + coupling) in the simulated netlist within 5 % of a second C-only extraction of the same layout (the same Magic deck run again); the simulators refuse a netlist without parasitic elements;
6. per corner, the three corners in parallel: function (the extracted netlist and the Verilog model on one stimulus written on roles); at typ and slow the single-node upset gate (50 fC double exponential, tau_r 5 ps, tau_f 50 ps, on each storage node, both stored values, in hold; the charge ngspice really injects is measured; for a cell whose data say `hardened: false`, the reference ms_dffr_x1, the gate is instead that every storage node, both values, flips below 200 fC: the bench strikes nodes that hold the state) and the upset figures (below); characterization (below);
7. the views: CDL, LEF (checked against the GDS), Liberty at the three corners, Verilog with specify from the Liberty, datasheet.

Characterization (`src/itsel/char/`, by kind and roles: latch, and flop with
clear): delay, transition and internal-power tables 7 x 7 over the kit's own
index (slews 0.0186-2.5074 ns, loads 0.001-0.3 pF), or a part of it that keeps
both ends which the cell's data name (`characterization` in cell.json:
dice_dffr_x1's are 5 x 5 with the anchor point, see its README), constraint and
pulse-width tables over the kit's 0.0186 / 0.51636 / 1.263 / 2.5074 ns,
max_transition and max_capacitance at the table bounds. The
characterization gate judges the Liberty it wrote (`itsel.libcheck.characterization_gate`):
the tables reach the kit's index range, every value is finite, delays,
transitions and pulse widths above zero, each input's capacitances above
zero and inside their ranges, leakage not below zero, and every arc to an
output re-simulated at one point off the tables' diagonal (the second slew,
the second-largest load) with drivers calibrated again, within 5 % or 2 ps. For delays,
transitions, power and pin capacitance the inputs are driven through a
kit-model inverter calibrated per slew (one gate finger, or four where one
finger's own drain capacitance keeps the pin from the slew: RESET_B and CLK of
dice_dffr_x1 at 0.0186 ns, slow corner); the constraint trials drive linear
ramps on the pins (20-80 % = the index slew, 50 % where the calibrated
driver's is): with them, `itsel kitcheck` reproduces the setup, hold,
recovery and removal of the kit's sg13g2_dfrbp_1 within its 10 % / 10 ps
tolerance (build/kitcheck/summary.json; an earlier probe, not kept as a
command, found the calibrated inverter's waveform further off at clock slews
of 0.5-2.5 ns). Definitions as the
kit's: pin capacitance is the delay-equivalent capacitor (the plain capacitor
that gives the same 50 % time on the same driver), its rise/fall value the
mean over the pin's edges in operation (a flip-flop's D and CLK: the edges
with the clear released; D falls 1.2-2.2 fF lower in clear, and the mean
over both had put dice_dffr_x1's D fall below its rise) and its range the
extremes over every edge of the pin in the arc sequence, in clear too, at
every slew of the index; a flip-flop's hold allows Q's delay 20 % over the
reference, setup and recovery 10 % (the kit's own hold entries follow 20 %
at the tables' first slew: *dice_dffr_x1 — DICE D flip-flop with
asynchronous clear*, Hold: the criterion, beside the kit's); leakage is the total static power
including the gate leakage fed by high inputs; a minimum pulse width is the
narrowest complete pulse after which the outputs (and the storage nodes of
the latch that holds) reach the new value and Q's delay from its pulse edge
is at most 20 % over a wide pulse's (an earlier probe, not kept as a
command, found the kit's widths above ours without that pushout criterion;
with it `itsel kitcheck` reproduces them within tolerance). `itsel kitcheck`
runs the same characterizer on the
kit's own sg13g2_dlhq_1 and sg13g2_dfrbp_1 netlists at typ (every slew of
the index, two loads, constraints at 0.0186 and 0.51636 ns) and compares
every entry type it writes with the kit's Liberty (10 %, 10 ps on
constraints, 2 ps on delays and transitions); the entry types it does not yet
reproduce are rows of `GAPS.md`, each with its reason (see there): one latch
setup point where the kit's own row dips (0.1027 / 0.0876 / 0.1019 /
0.1384 ns over the clock slews in the kit's typ Liberty), and pin
capacitance: the latch's GATE fall, 1.69 fF in the kit's Liberty, below every
GATE fall edge the characterizer measures on the kit's schematic
(fall_capacitance_range 2.22-2.59 fF in build/kitcheck/sg13g2_dlhq_1_typ_1p20V_25C.lib,
written by `itsel kitcheck` in `make`), and the flop's D and RESET_B, whose
kit figures lie above what the kit's schematic netlist loads them with (the
GAPS rows give the worst entry); its CLK and the latch's D are within 10 %.
An earlier probe, not kept as a command, ran the same characterizer on the
kit cells extracted C-only from the kit's GDS (Magic, as ours) and found
pin capacitances above the kit's; its figures are not quoted here, and no
test of this repository reproduces that comparison.

Upset figures, at typ and slow (`src/itsel/sim/`): the hold Qcrit of each
storage node and value; the pair Qcrit (equal charge on two nodes at once,
each two-node combination, by bisection; same-value pairs are the DICE's
sensitive pairs); the closing-edge window (50 fC on each storage node, strike
times from 500 ps before to 100 ps after the enable's closing edge on a 10 ps
grid: the span of strike times that flips the latch, and the lowest
single-node Qcrit over the window; the build's fast plan scans every 4th grid
time and bisects the span's ends to 1 ps, the dense reference strikes every
grid time; of a flip-flop, the window around the capturing edge, where its
master closes). A single-node hold figure of "no flip up to 200 fC" is never set
beside the kit latch's single-node Qcrit as if they measured the same thing:
the table below gives hold, pair and window figures side by side.

## The fast method and its dense reference

Every ngspice run records its CPU (user + system of the process) and its
time points (ngspice's own "No. of Data Rows"); `build/CELL/summary.json`
keeps them per corner and stage (figures.cost: drivers, arcs, constraints,
pulse_widths, pin_capacitance, leakage, upset_probe, upset_gate, upset_hold,
upset_pair, upset_window). What every run now does alike:

- the models come from a copy of the corner's section of the kit's
  cornerMOSlv.lib (`itsel.sim.ngspice.section_file`, written once into the
  system's temporary folder): ngspice reads every section of a library named
  in a `.lib` line, about 0.2 s of CPU per run; the one section alone, about
  0.02 s, with the same waveform point for point (tests/test_ngspice_runs.py);
- the strike decks and the function deck end their control block with
  `quit`: without it batch-mode ngspice ran each of them twice; `run_deck`
  now refuses a deck without it and an output with more analyses than asked;
- a characterization deck keeps only the vectors it writes (`.save`).

The build's plans (`CharPlan()`, `UpsetPlan()`) and the dense references
(`CharPlan.dense()`, `UpsetPlan.dense()`), chosen by the plan, never by the
command line:

| | fast (the build's) | dense (the reference) |
|---|---|---|
| arc benches | time steps that follow the events: a pilot run at 200 ps finds where a saved node moves, the run keeps 40 ps in quiet time and breakpoints every 3 deck steps over the moving stretches (`itsel.char.bench.run`) | the deck's own step throughout |
| constraints, pulse widths | root search on the margin (Illinois regula falsi where it is continuous, bisection where it jumps), started from the cell's seed (below) or else from the points of the same table already found, until the last failing and passing offsets are at most 1 ps apart | pass/fail bisection, a fixed count of trials |
| upset: window | a coarse scan of the window, its span's edges bisected on the strike time to 1 ps, the lowest Qcrit searched from the coarse points (where none flips at 50 fC, every coarse point at the top, 200 fC, first, and where none flips there every other grid time at the top, so that "none up to 200 fC" rests on every grid time struck at 200 fC, as in the dense search: on dice_dffr_x1's capturing edge none flips; where some flip at the top, the upward steps simulate only those) | every grid point at 50 fC, then a bisection on charge |
| upset: pairs | bracketed from the hold figures (a guess is simulated before it is used) | [0, 200 fC] bisection |
| upset steps | breakpoints after each strike and control edge, 50 ps elsewhere | 5 ps throughout |

The build's searches start from seeds (`itsel.char.seeds`): the figures the
last build found, committed per cell in `cells/<cell>/char_seeds.json` and,
for `itsel kitcheck`, in `kitcells/<name>/char_seeds.json` (`itsel seeds
NAME` writes them from the build's char_log.json of each corner). A seed is a
start, never a result: a driver calibration's Newton steps start at the
seed's widths, fingers and pre-stage instead of after a sweep of three sizes
(the same tolerance; a seed that does not land in CAL_ROUNDS steps is dropped
and the calibration runs as without one); a constraint or pulse-width search
tries the seed's offset first and brackets it 0.6 ps either side, doubling
as without a seed, to the same 1 ps resolution, then falls back to its
window; an arc bench point starts at the window (of the three) its last run
settled at, the longest window the same. `tests/test_char_search.py` runs
seeded searches on the figure and 20-30 ps off it, and a driver seeded four
times too wide, against the unseeded ones. A netlist that changed leaves the
seeds a little off: its searches widen from them, the count budgets
(`tests/test_char_budget.py`) then fail and name the seeds to write again.
The kit cells' benches in the tests and the fast-against-dense comparisons
run without seeds.

Trials, driver calibration and pin capacitance run at the deck's own steps in
both plans: steps that follow the events moved one setup figure of dice_lat_x1
(typ, 0.0186 / 2.5074 ns) by 12 ps where the dense bracket is 7 ps. Both
plans share the decks. A constraint trial and a pulse-width deck start in
their state: the operating point is solved with the storage nodes of every
latch that holds there set by `.ic` to the levels the stored Q gives them
(no `uic`) and the inputs at the state's levels, so the cell sits settled in
that state at time 0 (`itsel.char.bench.Bench.state_ic`), and the first test
ramp starts 50 ps (x the corner's time scale) later. Before any figure is
read, the deck's outputs and held storage nodes must be within 2 % of VDD of
their rails; a deck that is not in its state raises (a `.nodeset` instead
put dice_dffr_x1's held slave at its metastable point, every node at 0.58 V,
and was refused so). Where the netlist does not name every storage node of
the cell data, the deck walks the cell to its state from the DC start as
before. A trial ends 0.8 ns (x the time scale) after its later test ramp.
Starting in the state cut the constraint trials' time points by 42 % and the
pulse widths' by 62-70 % on dice_lat_x1 and dice_dffr_x1 at typ, with the
same runs and the same Liberty: every entry within 1 % or 0.5 ps of lib/,
capacitance ranges included (the build's extraction of 6eb2fcd, one corner
characterized beside the other runs of this work; tests/test_char_state.py
compares both starts point by point).

Same results: `tests/test_char_fast.py` compares both characterizations on the
anchor and the four corners of every table type (delays, transitions and pin
capacitance within 1 % or 0.5 ps, power within 1 % or the arc bench's own
settle bound, leakage 1 %, constraints and pulse widths within the dense
bracket plus 1 ps): in CI on dice_lat_x1's extraction at typ (corners and
anchor) and on the anchor of dice_lat_x1 and the kit's sg13g2_dlhq_1 at typ
and slow; the other cases of the specification (sg13g2_dfrbp_1, the corners
at slow and on sg13g2_dlhq_1) are GAPS.md rows.
`tests/test_upset_fast.py` compares the upset figures on dice_lat_x1 and
sg13g2_dlhq_1 at typ and slow (Qcrit within one bisection step, the window's
span within the dense scan step, on a fixed reduced window);
`tests/test_char_search.py` the searches point by point. Each has planted
faults that must fail it. `tests/test_char_budget.py` bounds the runs and
time points of each corner of dice_lat_x1 and dice_dffr_x1 (targets.json
char_budgets).

The dense side of these comparisons, and the benches' figures on the kit's
cells and on the built cells, are computed once and committed
(`tests/cases/refs/*.json`, `tests/reference.py`): each file holds the hashes
of everything it was made from (the netlist's text, the cell's data, the
corner's models, the plan, the method's code as its syntax tree without
docstrings) and of its own data. A test reads it only while every hash still
holds; a missing, stale or edited file fails and names the command that
remakes it (the test run with `--remake-refs NAME`). The fast side is
simulated in every run.

## Characterization cost (`itsel bench char`)

One cell-corner's characterization (the build's plan: dice_lat_x1 7 x 7 arcs,
dice_dffr_x1 5 x 5; 4 x 4 constraints; pulse widths at 4 slews) and upset
figures, CPU of one core summed over the runs, as
`itsel bench char CELL --corner C --jobs 8 --write` measured them on this
8-core machine with nothing else running but the benchmark's own 8 jobs, on
the extraction of the build of the commit named (bench_char.json keeps each
record with its command, commit, netlist and stages; dice_dffr_x1's on
b5138c2, dice_lat_x1's on 0c4bdc9, the latch with a write driver per node,
whose closing-edge window strikes its six write nets too):

| cell | corner | Liberty: runs / time points / CPU-minutes | upset figures: runs / time points / CPU-minutes | command (commit) |
|---|---|---|---|---|
| dice_lat_x1 | typ_1p20V_25C | 318 / 392254 / 2.45 | 217 / 27344 / 2.75 | `itsel bench char dice_lat_x1 --corner typ_1p20V_25C --jobs 8` (0c4bdc9) |
| dice_lat_x1 | slow_1p08V_125C | 328 / 509721 / 3.04 | 217 / 27749 / 2.72 | `itsel bench char dice_lat_x1 --corner slow_1p08V_125C --jobs 8` (0c4bdc9) |
| dice_lat_x1 | fast_1p32V_m40C | 318 / 376395 / 2.4 | 217 / 27389 / 2.68 | `itsel bench char dice_lat_x1 --corner fast_1p32V_m40C --jobs 8` (0c4bdc9) |
| dice_dffr_x1 | typ_1p20V_25C | 405 / 487280 / 7.97 | 125 / 18339 / 3.68 | `itsel bench char dice_dffr_x1 --corner typ_1p20V_25C --jobs 8` (b5138c2) |
| dice_dffr_x1 | slow_1p08V_125C | 405 / 635894 / 9.91 | 125 / 19554 / 3.99 | `itsel bench char dice_dffr_x1 --corner slow_1p08V_125C --jobs 8` (b5138c2) |
| dice_dffr_x1 | fast_1p32V_m40C | 405 / 465948 / 7.86 | 125 / 18182 / 3.95 | `itsel bench char dice_dffr_x1 --corner fast_1p32V_m40C --jobs 8` (b5138c2) |

(Before these, on a slower machine of the same kind: d4e7363-dirty, the
working tree of the commit that added the seeds, 3.5-4.2 CPU-minutes of the
20-transistor latch's Liberty; a27fcc6-dirty, 11.5-14.9 of the flip-flop's
Liberty and 6.8-7.2 of its upset figures, whose closing-edge window strikes
every grid time at 200 fC before it says that nothing flips up to 200 fC.)

Against the records of 9529763 that those replaced (the same extraction's cell,
without seeds and with the window's upward steps from 50 fC): dice_lat_x1
6.89 / 8.71 / 6.37 CPU-minutes of Liberty, dice_dffr_x1 31.08 / 40.75 /
27.11 and 8.26 / 8.90 / 8.90 of upset figures (typ / slow / fast). The
seeded searches and calibrations took a third of their runs (the
flip-flop's constraint trials 798 to 272 at typ, its driver calibrations 105
to 26, its pulse-width trials 99 to 36, its arc benches 73 to 48 runs), with
every constraint within 0.6 ps and every pulse width within 0.4 ps of the
unseeded clean-clone build of d4e7363 at all three corners (both cells; the
searches' resolution is 1 ps), and the calibrated drivers' slews within
0.2 ps of its.

CPU per time point moves with the machine's load from one run to the next
(one flip-flop arc deck took 6.0 s of CPU alone and 9.0 s alone twenty
minutes later), so the counts are what the budgets hold (targets.json
char_budgets, `tests/test_char_budget.py`), and CPU minutes are a benchmark.

The budget rows of GAPS.md that stay open: dice_lat_x1's Liberty <= 3
CPU-minutes at slow (3.04), dice_dffr_x1's upset figures <= 3 (3.7-4.0);
dice_dffr_x1's Liberty (7.9-9.9) and dice_lat_x1's at typ and fast
(2.40-2.45) are within theirs. What is left of a
characterization's cost: the arc benches (a pilot run and a run with fine
steps around every moving stretch, 2 ps at the small loads, per point: 60 %
of the latch's, 45 % of the flip-flop's), the constraint trials (a reference
trial per point of a pushout criterion, and two or three from the seed) and
the pulse-width decks (one copy of the cell per write state).

## Parasitics

Magic with the kit's magicrc, `extract all` and `ext2spice cthresh 0`: C only
(grounded and coupling capacitors, no resistors). Magic's `extresist` (R and
C) writes each net's grounded capacitance as its real grounded capacitance
plus the sum of its coupling capacitances, and the coupling capacitors too,
so coupling is counted twice (an open report on Magic's own tracker):
`tests/test_pex.py` makes that extraction from the build's GDS in every
`make test` and shows it on dice_lat_x1 (X0's grounded capacitance equals the
C-only grounded plus coupling within 2 %) and the parasitics gate refusing
every net of it. The wire resistance left out by the C-only extraction is not
measured by any command of this repository; that omission is a stated
assumption, not a checked one. The parasitics gate compares every net's
total with a second C-only extraction of the same layout by the same Magic
deck (a repeat run, not a second extractor: it catches a netlist that is not
that extraction, such as the double count, but not an error of Magic
itself); the damage case that adds each net's coupling to ground once more
(what extresist does) is refused.

## The storage cells beside the kit's (sg13g2_dlhq_1, sg13g2_dfrbp_1)

dice_lat_x1 beside sg13g2_dlhq_1, then dice_dffr_x1 beside sg13g2_dfrbp_1.
dice_lat_x1: transparent-high latch (Q follows D while G is high), DICE storage: four
nodes X0, X2 (= D) and X1, X3 (= !D), each node driven by a PMOS gated by the
previous node and an NMOS gated by the next, written through NMOS pass gates
on all four nodes, each node from its own write driver (X0 and X2 each through
two inverters from D, X1 and X3 each through one), so that no write net feeds
two nodes; 26 transistors (`cells/dice_lat_x1/dice_lat_x1.cdl`, the
schematic, never derived from the layout). dice_dffr_x1: positive-edge D
flip-flop with active-low clear, master and slave both DICE, each storage
node written from its own net, each with its own clear transistor; 62
transistors (`cells/dice_dffr_x1/`, its README says why). Figures from
ITSEL's own ngspice runs on the Magic-extracted netlist (C only), at the
kit's Liberty anchor point (input slew 0.0966 ns, load 0.0234 pF); the kit's
figures from its Liberty (rev 0.1.4); the kit's upset figures from the same
bench on the kit cell extracted the same way from the kit's GDS. The table is written by
`itsel report --readme-table` from the build of the commit that holds this
README (`make`); tests/test_build_outputs.py fails when it differs from that
build.

<!-- figures: begin (itsel report --readme-table) -->
| figure | dice_dffr_x1 typ | sg13g2_dfrbp_1 typ | dice_dffr_x1 slow | sg13g2_dfrbp_1 slow | dice_dffr_x1 fast | sg13g2_dfrbp_1 fast |
|---|---|---|---|---|---|---|
| area, width x height (um2) | 154.83 (30.72 x 5.04) | 52.62 (13.92 x 3.78) | 154.83 (30.72 x 5.04) | 52.62 (13.92 x 3.78) | 154.83 (30.72 x 5.04) | 52.62 (13.92 x 3.78) |
| CLK->Q delay, Q rise / fall (ns) | 0.258 / 0.337 | 0.287 / 0.262 | 0.378 / 0.510 | 0.429 / 0.398 | 0.189 / 0.238 | 0.195 / 0.182 |
| CLK->Q transition, Q rise / fall (ns) | 0.116 / 0.105 | 0.103 / 0.079 | 0.180 / 0.170 | 0.160 / 0.130 | 0.076 / 0.071 | 0.067 / 0.054 |
| setup, D rise / fall to the rising edge of CLK (ns) | 0.524 / 0.540 | 0.126 / 0.123 | 0.864 / 0.867 | 0.205 / 0.191 | 0.349 / 0.349 | 0.084 / 0.075 |
| hold, D rise / fall after the rising edge of CLK (ns) | -0.148 / -0.244 | -0.069 / -0.041 | -0.220 / -0.362 | -0.109 / -0.055 | -0.123 / -0.170 | -0.049 / -0.027 |
| minimum CLK pulse, high / low (ns) | 0.222 / 0.544 | 0.228 / 0.244 | 0.276 / 0.818 | 0.282 / 0.314 | 0.194 / 0.393 | 0.198 / 0.206 |
| RESET_B->Q delay (ns) | 0.365 | 0.337 | 0.551 | 0.508 | 0.251 | 0.234 |
| recovery / removal of RESET_B (ns) | 0.527 / -0.281 | 0.132 / -0.116 | 0.867 / -0.448 | 0.216 / -0.187 | 0.349 / -0.202 | 0.088 / -0.079 |
| pin capacitance, data pin: D / kit D (fF) | 12.42 | 1.55 | 11.87 | 1.46 | 13.09 | 1.65 |
| pin capacitance, enable or clock pin: CLK / kit CLK (fF) | 14.24 | 2.80 | 13.78 | 2.61 | 14.72 | 3.02 |
| pin capacitance, clear pin: RESET_B / kit RESET_B (fF) | 22.57 | 5.13 | 21.74 | 4.78 | 23.60 | 5.52 |
| energy per output toggle, incl. the anchor load (fJ) | 70.3 | 63.8 | 53.9 | 51.2 | 92.6 | 78.6 |
| leakage (pW) | 1064.5 | 567.0 | 4609.0 | 2633.7 | 2359.0 | 1160.7 |
| pulse shape, double exponential tau_r / tau_f (ps) | 5 / 50 | 5 / 50 | 5 / 50 | 5 / 50 |  |  |
| hold, one storage node struck, every node and value (gate) | no flip at 50 fC | FLIPS at 50 fC | no flip at 50 fC | FLIPS at 50 fC |  |  |
| Qcrit, one storage node struck in hold, weakest node/value (fC) | no flip up to 200 fC | 11.72 (master:net6/0) | no flip up to 200 fC | 9.38 (master:net6/0) |  |  |
| Qcrit, two same-value storage nodes struck together in hold (fC) | 21.09 (slave:Y0+Y2/1) | none struck | 16.41 (slave:Y1+Y3/0) | none struck |  |  |
| Qcrit, two opposite-value storage nodes struck together in hold (fC) | 10.16 (slave:Y0+Y3/1) | 7.03 (slave:net5+net2/1) | 7.81 (slave:Y0+Y3/1) | 5.47 (slave:net5+net2/0) |  |  |
| Qcrit, one storage node struck while the latch closes, weakest time (over the latches whose closing edge is swept: a flip-flop's master at its capturing edge) (fC) | no flip up to 200 fC, -500 to 100 ps from the closing edge; closing edges swept: master (CLK rise); not swept: slave | 7.03 (master:net6/1 at 20 ps; closing edges swept: master (CLK rise); not swept: slave) | no flip up to 200 fC, -500 to 100 ps from the closing edge; closing edges swept: master (CLK rise); not swept: slave | 6.25 (master:net6/0 at 60 ps; closing edges swept: master (CLK rise); not swept: slave) |  |  |

| figure | dice_lat_x1 typ | sg13g2_dlhq_1 typ | dice_lat_x1 slow | sg13g2_dlhq_1 slow | dice_lat_x1 fast | sg13g2_dlhq_1 fast |
|---|---|---|---|---|---|---|
| area, width x height (um2) | 70.16 (13.92 x 5.04) | 30.84 (8.16 x 3.78) | 70.16 (13.92 x 5.04) | 30.84 (8.16 x 3.78) | 70.16 (13.92 x 5.04) | 30.84 (8.16 x 3.78) |
| G->Q delay, Q rise / fall (ns) | 0.274 / 0.331 | 0.251 / 0.252 | 0.408 / 0.501 | 0.377 / 0.385 | 0.201 / 0.236 | 0.170 / 0.174 |
| G->Q transition, Q rise / fall (ns) | 0.115 / 0.104 | 0.103 / 0.079 | 0.180 / 0.169 | 0.159 / 0.129 | 0.075 / 0.070 | 0.066 / 0.054 |
| D->Q delay (transparent), Q rise / fall (ns) | 0.309 / 0.420 | 0.277 / 0.246 | 0.476 / 0.655 | 0.417 / 0.373 | 0.219 / 0.283 | 0.187 / 0.170 |
| setup, D rise / fall to the falling (closing) edge of G (ns) | 0.237 / 0.288 | 0.118 / 0.045 | 0.331 / 0.412 | 0.179 / 0.074 | 0.188 / 0.216 | 0.080 / 0.030 |
| hold, D rise / fall after the falling (closing) edge of G (ns) | -0.201 / -0.254 | -0.108 / -0.036 | -0.284 / -0.368 | -0.164 / -0.060 | -0.158 / -0.187 | -0.073 / -0.025 |
| minimum G pulse, high / low (ns) | 0.230 / — | 0.201 / — | 0.289 / — | 0.236 / — | 0.200 / — | 0.179 / — |
| pin capacitance, data pin: D / kit D (fF) | 12.81 | 2.28 | 12.19 | 2.13 | 13.59 | 2.47 |
| pin capacitance, enable or clock pin: G / kit GATE (fF) | 9.44 | 2.28 | 9.20 | 2.13 | 9.67 | 2.48 |
| energy per output toggle, incl. the anchor load (fJ) | 67.8 | 30.2 | 51.5 | 23.7 | 91.3 | 37.5 |
| leakage (pW) | 450.3 | 368.5 | 2082.8 | 1700.6 | 881.3 | 747.9 |
| pulse shape, double exponential tau_r / tau_f (ps) | 5 / 50 | 5 / 50 | 5 / 50 | 5 / 50 |  |  |
| hold, one storage node struck, every node and value (gate) | no flip at 50 fC | FLIPS at 50 fC | no flip at 50 fC | FLIPS at 50 fC |  |  |
| Qcrit, one storage node struck in hold, weakest node/value (fC) | no flip up to 200 fC | 10.16 (qint/1) | no flip up to 200 fC | 8.59 (qint/1) |  |  |
| Qcrit, two same-value storage nodes struck together in hold (fC) | 18.75 (X0+X2/1) | none struck | 14.84 (X0+X2/1) | none struck |  |  |
| Qcrit, two opposite-value storage nodes struck together in hold (fC) | 9.38 (X0+X3/1) | 8.59 (qint+qint_b/1) | 7.03 (X0+X3/1) | 6.25 (qint+qint_b/1) |  |  |
| Qcrit, one storage node struck while the latch closes, weakest time (over the latches whose closing edge is swept: a flip-flop's master at its capturing edge) (fC) | no flip up to 200 fC, -500 to 100 ps from the closing edge | 8.59 (qint/1 at 20 ps) | no flip up to 200 fC, -500 to 100 ps from the closing edge | 7.03 (qint/1 at 60 ps) |  |  |

| figure | ms_dffr_x1 typ | sg13g2_dfrbp_1 typ | ms_dffr_x1 slow | sg13g2_dfrbp_1 slow | ms_dffr_x1 fast | sg13g2_dfrbp_1 fast |
|---|---|---|---|---|---|---|
| area, width x height (um2) | 91.93 (18.24 x 5.04) | 52.62 (13.92 x 3.78) | 91.93 (18.24 x 5.04) | 52.62 (13.92 x 3.78) | 91.93 (18.24 x 5.04) | 52.62 (13.92 x 3.78) |
| CLK->Q delay, Q rise / fall (ns) | 0.245 / 0.323 | 0.287 / 0.262 | 0.360 / 0.486 | 0.429 / 0.398 | 0.180 / 0.230 | 0.195 / 0.182 |
| CLK->Q transition, Q rise / fall (ns) | 0.114 / 0.103 | 0.103 / 0.079 | 0.177 / 0.166 | 0.160 / 0.130 | 0.074 / 0.069 | 0.067 / 0.054 |
| setup, D rise / fall to the rising edge of CLK (ns) | 0.412 / 0.386 | 0.126 / 0.123 | 0.671 / 0.615 | 0.205 / 0.191 | 0.278 / 0.254 | 0.084 / 0.075 |
| hold, D rise / fall after the rising edge of CLK (ns) | -0.131 / -0.164 | -0.069 / -0.041 | -0.193 / -0.242 | -0.109 / -0.055 | -0.107 / -0.117 | -0.049 / -0.027 |
| minimum CLK pulse, high / low (ns) | 0.220 / 0.446 | 0.228 / 0.244 | 0.267 / 0.653 | 0.282 / 0.314 | 0.196 / 0.329 | 0.198 / 0.206 |
| RESET_B->Q delay (ns) | 0.290 | 0.337 | 0.438 | 0.508 | 0.200 | 0.234 |
| recovery / removal of RESET_B (ns) | 0.419 / -0.219 | 0.132 / -0.116 | 0.685 / -0.346 | 0.216 / -0.187 | 0.281 / -0.160 | 0.088 / -0.079 |
| pin capacitance, data pin: D / kit D (fF) | 5.81 | 1.55 | 5.48 | 1.46 | 6.22 | 1.65 |
| pin capacitance, enable or clock pin: CLK / kit CLK (fF) | 7.79 | 2.80 | 7.45 | 2.61 | 8.17 | 3.02 |
| pin capacitance, clear pin: RESET_B / kit RESET_B (fF) | 11.82 | 5.13 | 11.26 | 4.78 | 12.52 | 5.52 |
| energy per output toggle, incl. the anchor load (fJ) | 43.5 | 63.8 | 33.8 | 51.2 | 56.4 | 78.6 |
| leakage (pW) | 627.3 | 567.0 | 2753.4 | 2633.7 | 1372.7 | 1160.7 |
| pulse shape, double exponential tau_r / tau_f (ps) | 5 / 50 | 5 / 50 | 5 / 50 | 5 / 50 |  |  |
| hold, one storage node struck, every node and value (gate) | FLIPS at 50 fC | FLIPS at 50 fC | FLIPS at 50 fC | FLIPS at 50 fC |  |  |
| Qcrit, one storage node struck in hold, weakest node/value (fC) | 19.53 (slave:Y0/1) | 11.72 (master:net6/0) | 15.62 (slave:Y0/1) | 9.38 (master:net6/0) |  |  |
| Qcrit, two same-value storage nodes struck together in hold (fC) | none struck | none struck | none struck | none struck |  |  |
| Qcrit, two opposite-value storage nodes struck together in hold (fC) | 9.38 (slave:Y0+Y1/1) | 7.03 (slave:net5+net2/1) | 7.81 (slave:Y0+Y1/0) | 5.47 (slave:net5+net2/0) |  |  |
| Qcrit, one storage node struck while the latch closes, weakest time (over the latches whose closing edge is swept: a flip-flop's master at its capturing edge) (fC) | 25.78 (master:X0/1 at -20 ps; closing edges swept: master (CLK rise); not swept: slave) | 7.03 (master:net6/1 at 20 ps; closing edges swept: master (CLK rise); not swept: slave) | 21.09 (master:X1/0 at 20 ps; closing edges swept: master (CLK rise); not swept: slave) | 6.25 (master:net6/0 at 60 ps; closing edges swept: master (CLK rise); not swept: slave) |  |  |

| figure | dice_dffr_x1 typ | ms_dffr_x1 typ | dice_dffr_x1 slow | ms_dffr_x1 slow | dice_dffr_x1 fast | ms_dffr_x1 fast |
|---|---|---|---|---|---|---|
| area, width x height (um2) | 154.83 (30.72 x 5.04) | 91.93 (18.24 x 5.04) | 154.83 (30.72 x 5.04) | 91.93 (18.24 x 5.04) | 154.83 (30.72 x 5.04) | 91.93 (18.24 x 5.04) |
| CLK->Q delay, Q rise / fall (ns) | 0.258 / 0.337 | 0.245 / 0.323 | 0.378 / 0.510 | 0.360 / 0.486 | 0.189 / 0.238 | 0.180 / 0.230 |
| CLK->Q transition, Q rise / fall (ns) | 0.116 / 0.105 | 0.114 / 0.103 | 0.180 / 0.170 | 0.177 / 0.166 | 0.076 / 0.071 | 0.074 / 0.069 |
| setup, D rise / fall to the rising edge of CLK (ns) | 0.524 / 0.540 | 0.412 / 0.386 | 0.864 / 0.867 | 0.671 / 0.615 | 0.349 / 0.349 | 0.278 / 0.254 |
| hold, D rise / fall after the rising edge of CLK (ns) | -0.148 / -0.244 | -0.131 / -0.164 | -0.220 / -0.362 | -0.193 / -0.242 | -0.123 / -0.170 | -0.107 / -0.117 |
| minimum CLK pulse, high / low (ns) | 0.222 / 0.544 | 0.220 / 0.446 | 0.276 / 0.818 | 0.267 / 0.653 | 0.194 / 0.393 | 0.196 / 0.329 |
| RESET_B->Q delay (ns) | 0.365 | 0.290 | 0.551 | 0.438 | 0.251 | 0.200 |
| recovery / removal of RESET_B (ns) | 0.527 / -0.281 | 0.419 / -0.219 | 0.867 / -0.448 | 0.685 / -0.346 | 0.349 / -0.202 | 0.281 / -0.160 |
| pin capacitance, data pin: D / kit D (fF) | 12.42 | 5.81 | 11.87 | 5.48 | 13.09 | 6.22 |
| pin capacitance, enable or clock pin: CLK / kit CLK (fF) | 14.24 | 7.79 | 13.78 | 7.45 | 14.72 | 8.17 |
| pin capacitance, clear pin: RESET_B / kit RESET_B (fF) | 22.57 | 11.82 | 21.74 | 11.26 | 23.60 | 12.52 |
| energy per output toggle, incl. the anchor load (fJ) | 70.3 | 43.5 | 53.9 | 33.8 | 92.6 | 56.4 |
| leakage (pW) | 1064.5 | 627.3 | 4609.0 | 2753.4 | 2359.0 | 1372.7 |
| pulse shape, double exponential tau_r / tau_f (ps) | 5 / 50 | 5 / 50 | 5 / 50 | 5 / 50 |  |  |
| hold, one storage node struck, every node and value (gate) | no flip at 50 fC | FLIPS at 50 fC | no flip at 50 fC | FLIPS at 50 fC |  |  |
| Qcrit, one storage node struck in hold, weakest node/value (fC) | no flip up to 200 fC | 19.53 (slave:Y0/1) | no flip up to 200 fC | 15.62 (slave:Y0/1) |  |  |
| Qcrit, two same-value storage nodes struck together in hold (fC) | 21.09 (slave:Y0+Y2/1) | none struck | 16.41 (slave:Y1+Y3/0) | none struck |  |  |
| Qcrit, two opposite-value storage nodes struck together in hold (fC) | 10.16 (slave:Y0+Y3/1) | 9.38 (slave:Y0+Y1/1) | 7.81 (slave:Y0+Y3/1) | 7.81 (slave:Y0+Y1/0) |  |  |
| Qcrit, one storage node struck while the latch closes, weakest time (over the latches whose closing edge is swept: a flip-flop's master at its capturing edge) (fC) | no flip up to 200 fC, -500 to 100 ps from the closing edge; closing edges swept: master (CLK rise); not swept: slave | 25.78 (master:X0/1 at -20 ps; closing edges swept: master (CLK rise); not swept: slave) | no flip up to 200 fC, -500 to 100 ps from the closing edge; closing edges swept: master (CLK rise); not swept: slave | 21.09 (master:X1/0 at 20 ps; closing edges swept: master (CLK rise); not swept: slave) |  |  |
<!-- figures: end -->

What the hardening buys and costs, read from the table (typ unless said):
the DICE latch survives any single node struck in hold up to 200 fC, where
the kit latch flips at about 10 fC (hold, weakest node), and, since each of
its storage nodes is written from its own driver, any single storage node or
write net struck while it closes, up to 200 fC at typ and slow (the closing-
edge window, -500 to +100 ps, every node and write net, both values), where
the kit latch flips from 8.6 fC (7.0 fC slow). Two nodes struck together in
hold are another matter: two same-value nodes flip it at 18.8 fC (14.8 fC
slow), two opposite-value nodes at 9.4 fC (7.0 fC slow), about the kit
latch's 8.6 fC (6.3 fC slow); every one of the six pairs flips below the
single-node figure and the cell data list them with their values (the
datasheet adds how far apart each pair's drains are drawn). It costs 2.3x the
area, 9-31 % more G->Q delay, 2.0x / 6.4x the setup (D rising / falling),
5.6x the D and 4.1x the G capacitance and 2.2x the energy per output toggle
(ours counts the switching input's own internal energy in the output arc; the
kit's output arcs appear to leave it out, so part of that factor may be
definition: an earlier probe, not kept as a command, suggested so on the kit
latch; no test of this repository settles it).

dice_lat_x1 before and after a write net per storage node (the datasheet,
build/dice_lat_x1/datasheet.md, sets the same beside each other at all three
corners, from `cells/dice_lat_x1/before.json`). Before: the
figures of the README table of 64bbc26 (the build of 68d0992's clean-clone
run: X0 and X2 written from one net, X1 and X3 from another, 20
transistors); after: the table above (26 transistors); the kit latch beside
both. One strike on X0 while the latch closed dragged the shared net and X2
with it (a two-node upset from one strike): 53.9 fC at typ, 39.8 fC at slow
(the closing-edge target, 100 fC at slow, was not met); with its own driver
per node nothing flips up to 200 fC, the write nets struck too. It costs 26
% more area (70.16 against 55.64 um2), 80 % more D load (12.8 against
7.1 fF: D drives four inverters, not two), 20 % more G load (9.4 against
7.9 fF: the enable's longer wire to four pass gates across both islands) and
7 % more energy per toggle; G->Q stays within 1 % (the new drivers, 0.74 /
0.55 um, are smaller than the earlier shared ones, 1.12 / 0.74 um: the
sizing is left to the sizing loop), the falling setup grows by 20 ps. The
pairs in hold move little (the write path does not act in hold). The other
choice, the two non-inverting drivers sharing their first inverter (one
inverter less on D), was measured on this build's extraction with DI2's
inverter removed and DI2 merged into DI0, through the same closing-edge
window (`.venv/bin/python scripts/shared_inverter_study.py RUN_DIR --jobs 4`
on the working tree of the commit that adds this text, after `make`): the
four-driver cell flips nowhere up to 200 fC at typ and slow; the shared one
flips when its shared net DI0 is struck while the latch closes, from
66.4 fC at typ (230 ps before G falls, storing 1) and 71.1 fC at slow
(320 ps before), under the 100 fC target: that is why the cell keeps four
drivers from D.

| figure | before, typ | after, typ | before, slow | after, slow | sg13g2_dlhq_1 typ | sg13g2_dlhq_1 slow |
|---|---|---|---|---|---|---|
| area, width x height (um2) | 55.64 (11.04 x 5.04) | 70.16 (13.92 x 5.04) | 55.64 (11.04 x 5.04) | 70.16 (13.92 x 5.04) | 30.84 (8.16 x 3.78) | 30.84 (8.16 x 3.78) |
| G->Q delay, Q rise / fall (ns) | 0.274 / 0.330 | 0.274 / 0.331 | 0.405 / 0.497 | 0.408 / 0.501 | 0.251 / 0.252 | 0.377 / 0.385 |
| G->Q transition, Q rise / fall (ns) | 0.113 / 0.101 | 0.115 / 0.104 | 0.176 / 0.164 | 0.180 / 0.169 | 0.103 / 0.079 | 0.159 / 0.129 |
| D->Q delay (transparent), Q rise / fall (ns) | 0.307 / 0.394 | 0.309 / 0.420 | 0.466 / 0.611 | 0.476 / 0.655 | 0.277 / 0.246 | 0.417 / 0.373 |
| setup, D rise / fall to the falling (closing) edge of G (ns) | 0.245 / 0.268 | 0.237 / 0.288 | 0.340 / 0.377 | 0.331 / 0.412 | 0.118 / 0.045 | 0.179 / 0.074 |
| hold, D rise / fall after the falling (closing) edge of G (ns) | -0.211 / -0.242 | -0.201 / -0.254 | -0.294 / -0.346 | -0.284 / -0.368 | -0.108 / -0.036 | -0.164 / -0.060 |
| minimum G pulse, high / low (ns) | 0.237 / — | 0.230 / — | 0.298 / — | 0.289 / — | 0.201 / — | 0.236 / — |
| pin capacitance, data pin: D / kit D (fF) | 7.12 | 12.81 | 6.67 | 12.19 | 2.28 | 2.13 |
| pin capacitance, enable or clock pin: G / kit GATE (fF) | 7.89 | 9.44 | 7.65 | 9.20 | 2.28 | 2.13 |
| energy per output toggle, incl. the anchor load (fJ) | 63.2 | 67.8 | 47.5 | 51.5 | 30.2 | 23.7 |
| leakage (pW) | 404.6 | 450.3 | 1900.9 | 2082.8 | 368.5 | 1700.6 |
| Qcrit, one storage node struck in hold, weakest node/value (fC) | no flip up to 200 fC | no flip up to 200 fC | no flip up to 200 fC | no flip up to 200 fC | 10.16 (qint/1) | 8.59 (qint/1) |
| Qcrit, two same-value storage nodes struck together in hold (fC) | 17.19 (X0+X2/1) | 18.75 (X0+X2/1) | 14.06 (X0+X2/1) | 14.84 (X0+X2/1) | none struck | none struck |
| Qcrit, two opposite-value storage nodes struck together in hold (fC) | 7.81 (X2+X3/0) | 9.38 (X0+X3/1) | 6.25 (X0+X3/1) | 7.03 (X0+X3/1) | 8.59 (qint+qint_b/1) | 6.25 (qint+qint_b/1) |
| Qcrit, one storage node struck while the latch closes, weakest time (over the latches whose closing edge is swept: a flip-flop's master at its capturing edge) (fC) | 53.91 (X2/1 at -100 ps) | no flip up to 200 fC, -500 to 100 ps from the closing edge | 39.84 (X2/1 at -130 ps) | no flip up to 200 fC, -500 to 100 ps from the closing edge | 8.59 (qint/1 at 20 ps) | 7.03 (qint/1 at 60 ps) |

The flip-flop, read the same way (typ unless said): no single node of either
latch flips in hold up to 200 fC, and none struck while the master closes at
the capturing edge (CLK rising; the build sweeps that edge's window only) flips
it up to 200 fC, at typ and at slow, where the kit flop flips at 7.0 fC
(6.3 fC slow) at its capturing edge and at 11.7 fC (9.4 fC slow) in hold (at
schematic level the slave's closing edge, CLK falling, does not flip up to
200 fC either: *dice_dffr_x1: what its write path costs and what it buys*, Table): giving each
storage node its own write net is what took the closing-edge figure from the
latch's 40 fC (slow) past the 50 fC target (*dice_dffr_x1: what its write path costs and what it buys*, What it buys:
the same cell with the latch's shared write nets flips at 26.6 fC, slow, at
schematic level). Two nodes struck together still flip it: same-value pairs at
32.0 fC (master) and 21.1 fC (slave), opposite-value pairs at 15.6 / 10.2 fC
(11.7 / 7.8 fC slow). It costs 2.9x the area (154.83 against 52.62 um2),
4.2-4.4x the setup, 4.4-8.0x the input capacitance (D 12.4, CLK 14.2,
RESET_B 22.6 fF), 1.9x the leakage and 1.1x the energy per output toggle;
CLK->Q is 10 % faster rising and 29 % slower falling.
(`build/dice_lat_x1/datasheet.md` and `build/dice_dffr_x1/datasheet.md` have
the full sheets; `itsel report` prints the gates and figures.)

ms_dffr_x1, the guard-ringed reference flip-flop (`cells/ms_dffr_x1/`, its
README says why it is drawn as it is): a static master-slave flip-flop with
one cross-coupled storage pair per latch, written, cleared and laid out the
way dice_dffr_x1 is (NMOS pass gates, one write driver and one clear
transistor per storage node, the same widths for the same roles, three NMOS
islands each in its own closed ptap ring), 36 transistors, so that the two
differ in the storage alone. It is not hardened (cell.json `hardened:
false`): its upset gate checks that the bench flips every storage node below
200 fC instead of that 50 fC flips none. The figures `itsel size` is to take
its limits from (`--area-max`, `--qcrit-min`), and dice_dffr_x1 beside them
(the table above, typ; `make` of the commit that adds the cell): area 154.8
against 91.9 um2 (1.68 x; the target is 1.3 x, a GAPS row); CLK->Q 0.258 /
0.337 against 0.246 / 0.323 ns (4-5 % more); setup 0.524 / 0.540 against
0.412 / 0.386 ns (D rising / falling); energy per toggle 70.3 against 43.5 fJ;
D 12.4 against 5.8 fF, CLK 14.2 against 7.8 fF; one node in hold: no flip up
to 200 fC against 19.5 fC (its slave's Y0 storing 1; 15.6 fC at slow); one
node while the master closes: no flip up to 200 fC against 25.8 fC; two
opposite-value nodes together: 10.2 fC (the DICE slave) against 9.4 fC (its
slave's pair); toggle rate of an 8-stage chain (below) 1215 against
1628 MHz at typ, 734 against 1000 MHz at slow (0.75 x and 0.73 x).

## Toggle rate (`itsel chain`)

`itsel chain CELL --stages 8 --corner C` puts 8 copies of the cell's
extracted netlist in series (a 9th copy loads the last Q as the others are
loaded), drives the clock (a latch: two non-overlapping phases, odd and even
stages) and the data through the kit's own buffers (`sg13g2_buf_*` of the
kit's schematic netlist), clears a flip-flop first, and shifts an
alternating pattern through; the toggle rate is the shortest period at
which every stage's Q carries the pattern bit for bit (sampled 0.1 of a
period before each capturing edge at the next stage's clock pin; under 0.2
VDD a 0, over 0.8 VDD a 1, between a failure), found by 8 bisection steps
between 8 ns (must pass) and 0.125 ns (must fail), one ngspice process per
run, one thread. A separate check then runs one period 5 % above the
bracket's passing end and one 5 % below its failing end, judged by ngspice's
own `meas` lines instead of the search's sampling of the waveform, and must
see pass and fail (the command fails otherwise). The kit's sg13g2_dfrbp_1,
extracted from the kit's GDS the way ITSEL's cells are, runs through the
same bench as the anchor. The table is `itsel report --chain-table` of the
records (build/chain/<cell>_<corner>_8/chain.json) of the build of the commit
that holds this README (`make`, target `chains`); tests/test_chain.py fails
when it differs from that build's records.

<!-- chains: begin (itsel report --chain-table) -->
| cell | typ: rate (MHz) | period, passes / fails (ps) | x sg13g2_dfrbp_1 | slow: rate (MHz) | period, passes / fails (ps) | x sg13g2_dfrbp_1 |
|---|---:|---|---:|---:|---|---:|
| dice_lat_x1 | 1340 | 746.5 / 734.4 | 0.57 | 823 | 1215.2 / 1195.7 | 0.57 |
| dice_dffr_x1 | 1215 | 822.9 / 809.6 | 0.51 | 734 | 1361.6 / 1339.7 | 0.51 |
| ms_dffr_x1 | 1628 | 614.2 / 604.3 | 0.69 | 1000 | 1000.0 / 983.9 | 0.69 |
| sg13g2_dfrbp_1 | 2366 | 422.7 / 415.9 | 1.00 | 1453 | 688.2 / 677.1 | 1.00 |
<!-- chains: end -->

## Layout: what lclayout did, which generator drew each cell

| cell | lclayout 0.0.18 | drawn by |
|---|---|---|
| dice_lat_x1 | its placer did not get past its set-up on the 26 transistors: its complexity estimate, which builds every even-degree graph of the NMOS and the PMOS graphs (`Initialize placer` is its last log line), was still running after 1756 s of wall time (about 14 CPU-minutes, 3.1 GB) in the run of the commit that gave each storage node its own driver, and its worker was ended then; no bound of lclayout's or ITSEL's stops that stage by a count, so the record (`cells/dice_lat_x1/lclayout.json`) says so and the build takes it instead of running lclayout again. Not used. The 20-transistor design before it placed and routed (57 router iterations) and its layout failed ring closure, kit DRC and kit LVS as it stood (lclayout draws no ptap rings or ties). | ITSEL's klayout.db generator, from the explicit placement in `cells/dice_lat_x1/layout.py`, routed by its maze router (`itsel.layout.routed`, the one dice_dffr_x1 uses) |
| dice_dffr_x1 | its placer stops at the memory the build gives lclayout's worker (4 GB, `WORKER_MEMORY_BYTES`): with the 62 transistors its meta placer, counting Euler tours, grew to 18.7 GB in 510 s before its process ended without a result, so the bound was set; the record says `place: MemoryError`. Not used. | ITSEL's klayout.db generator, from the explicit placement in `cells/dice_dffr_x1/layout.py`, routed by `itsel.layout.routed` |
| tapcap_x1 | not run (no transistors) | ITSEL's klayout.db generator (`cells/tapcap_x1/layout.py`) |

lclayout's verdict on each storage cell is kept in `cells/<cell>/lclayout.json`
(the record its last run wrote, by the build's own step, with the key of
what it was made from: the CDL, the tech file, ITSEL's lclayout code:
dice_dffr_x1's on the working tree of the commit after 84fc8cc, dice_lat_x1's
on that of the commit that gave each of its nodes its own driver). `itsel
build` takes it while the key is the cell's current one instead of running
lclayout again: on the earlier 20-transistor latch lclayout took 983 s of one
core in the clean-clone run of 546c7ef, where the latch's build, which the
early tests wait for, waited for it (65 s in a later run, beside other runs:
its time varies that much with the machine and its load); on the present
26-transistor latch its placer's set-up did not end in 1756 s.
A stale record is not used (lclayout runs) and fails
`tests/test_build_outputs.py`, which names the build's new record to commit.

The lclayout fixes ITSEL needs live in one module, `src/itsel/lclayout_patches.py`
(applied at run time, never in site-packages), each with a test that shows the
bug: klayout 0.30 `Region += shape`, rail pins on Metal2, the crash in the
per-net clean-up after routing, run-to-run placement changes (`hash(None)`),
and a placer that costed every group ordering (the patch keeps lclayout's
placement and drops the repeated costing).

Slice: 5.04 um high (12 tracks of 0.42), columns 0.48, VDD/VSS Metal1 rails
0.44 centred on the cell edges (mirrored rows share them), D on Metal2 at the
left edge, Q on Metal2 at the right edge, G on a vertical Metal3 column. Two
NMOS islands, each inside its own closed ptap ring (X0/X2 and X1/X3 never
share an island); ring segments at the cell edges are 0.30 um wide and
straddle the boundary so neighbours merge them; `tapcap_x1` (one column, NWell
and substrate ties) closes the rings at the row ends and serves as the tap.
dice_dffr_x1 has the same slice with four NMOS islands (no two same-value
nodes of either latch on one island), D on Metal2 at the left edge, Q on
Metal2 at the right edge, RESET_B on a Metal2 track that runs across the cell
(1.5-28.5 um; the pin is that wire, not an edge pin), CLK on a vertical Metal3
column that ends CLOCK_END_Y from both edges. Poly runs only horizontally outside the gates and
never crosses a ring; Metal1 verticals stay inside the cell.

## The block

`itsel block`: `block/itsel_chain8.v`, 8 `dice_lat_x1` in a two-phase shift
chain (PHI1/PHI2) read out by 2 `dice_dffr_x1` on RCLK with their clear on
RST_N, with `tapcap_x1` end-caps, placed and routed by OpenROAD on
the `itsel_slice` site with the ihp-sg13g2 platform's power grid; the merged
GDS is clean in the kit DRC and matches the kit LVS against the CDL written
from the routed netlist; OpenSTA reads the Liberty of every corner (typ, slow,
fast) with the SDC generated from `block/spec.json` (the one file with clock
periods, I/O delays, limits, derates and corner/RC pairs; its max_transition
and max_capacitance are the Liberty tables' bounds, 2.5074 ns and 0.3 pF).
See *itsel_chain8 — the ITSEL block* (the notes in block/), sections Flow, Gates and spec.json.

The table is written from build/block/summary.json of the build of the
commit that holds this README (`make`, which runs `itsel block`);
tests/test_build_outputs.py fails when it differs from that build.

| block figure (itsel_chain8, PHI1/PHI2/RCLK period 4 ns) | typ | slow | fast |
|---|---|---|---|
| worst setup slack (ns) | 0.95 | 0.59 | 0.95 |
| worst hold slack (ns) | 0.18 | 0.26 | 0.13 |
| worst recovery / removal slack (ns) | 0.42 / 2.46 | 0.08 / 2.63 | 0.60 / 2.38 |
| kit DRC violations / LVS | 0 / match | | |
| router violations | 0 | | |

## Tests

`make test` (= `.ci/run`) runs the main job and `pytest -n $(nproc)` in two
phases: the flip-flops' builds (dice_dffr_x1 and ms_dffr_x1, the longest)
start first; the other cells and `itsel kitcheck` build beside them, then the
tests that need neither flip-flop nor the block run (`--phase early`) while
they build (the flip-flops' and the kit flip-flop's toggle-rate chains follow
in the flip-flops' job); then the block, the latch's chains and the report,
then the rest (`--phase late`: the tests that ask for a flip-flop's or the block's
build, carry the mark `late`, or read the whole
build folder; `tests/conftest.py`; an early test that asks for a late build
fails instead of reading one in progress). The gates' damage cases are made at test time from the fresh build by a
function in `tests/cases/faults/` (each file's first lines say it is a
deliberate test bug; `tests/test_no_damage_in_src.py` fails if such a
function, or data or an option that serves only it, is in `src/`): a ring
gap of one grid step; dice_dffr_x1's ring losing the Activ of its left-edge
segment (x -0.15..0.15, y 0.15..1.66 um: between end-caps the ring still
closes, alone it does not); a layer missing from the tech's layer map or from the
layout (the ring check raises); a cell data island count one more or one
fewer than drawn; a spacing 5 nm under M1.b; a clock pin ending 0.305 um from
the row edge, 5 nm past CLOCK_END_Y (the build's DRC gate flags M3.b under
the strap; 0.31 um passes); the only contact of one node removed; one DICE
interlock wire cut (LVS, and the 50 fC pulse the intact cell survives now
flips it); D and G labels swapped; the clock wire deleted, and each pin
deleted alone (LVS: the kit's outcome and the partner term fail, although
the cross-reference lists every pair as Match); each term of the LVS verdict
failing alone on canned inputs; a width changed in the CDL while the old
layout is kept (LVS); a LEF pin moved off its shape; every net's coupling
added to ground once more, and every capacitor 6 % off (parasitics gate; 4 %
passes); a Liberty delay halved, a timing sense flipped, rise and fall
swapped, a setup halved, another corner's Liberty (min for max); for the
characterization gate (`tests/test_char_gate.py`, on the Liberty the build
wrote for dice_lat_x1 at typ): a delay not a number, a transition 0 (1e-6 ns
passes), a pin capacitance 0 or above its range, a leakage below 0 (0
passes), every table of the Q arcs one slew short of the kit's index, a
delay table written transposed, the delay at the re-simulated point 5.4 %
over or 5.1 % under the re-simulation (5.2 % over and 4.9 % under pass: 5 %
of the larger value); a Liberty
figure 1.1 % off (0.9 % passes) and a committed LEF that differs; for
dice_dffr_x1 (`tests/test_dffr_damage.py`): one interlock wire of the slave
cut (kit LVS, and the build's 50 fC upset gate, which the intact cell passes,
flips it), the clear cut from one storage node (the function check and the
upset gate pass it, since the other three cleared nodes complete the clear
through the interlock, later; the re-simulation of the clear arc against the
build's Liberty fails it, 0.667 against 0.569 ns at typ), D and RESET_B labels
swapped (kit LVS, pin names), the clock's Metal3 drawn onto the rail via
stacks' pads (the DRC gate's under-strap run counts a cell shape touching a
pad as a short to the rail, which the kit's spacing rules cannot see once
the shapes merge), and a Liberty recovery halved
(`tests/test_benches_flop.py`, the separate benches); a netlist
without parasitics; a tech value loosened by 5 nm; a layout equal to a kit
cell (XOR); a cell data file with a node's polarity wrong; a name of a cell
or pin planted in src/. Paths that used to pass silently now fail, each with
a removed and a garbled input (`tests/test_silent_paths.py`): a closing-edge
strike whose edge ngspice did not measure; a crashed characterizer record in
`itsel kitcheck` (non-zero exit, so `make` does not mark it done); an
unreadable summary.json in `itsel report` and the comparison; an unknown or
garbled LEF statement; a pulse-width bench without a storage node or one of
its measurements; a garbled ngspice measure value. No test decides on
seconds (no `timeout=`); a hung tool is ended by CI's own limit and fails the
run.

Each Liberty entry type, at the anchor and at the large end of the tables,
is re-measured by the benches in `benches/` (decks written for the benches and `.meas`:
a second method of stimulus and measurement; they share with the product
the netlist wrapper, the deck runner and the corner table, and the Liberty
they are compared with is read with the product's reader and table lookup
(`itsel.views.liberty`, `itsel.libcheck`); they read the models through
the kit's own `.lib FILE SECTION` line, where the product includes a copy of
that one section, which `tests/test_ngspice_runs.py` shows gives the same
waveform point for point); the test
fails unless the open cross-check rows are exactly those `targets.json`
lists (for dice_lat_x1 today its hold at the anchor at typ and fast, 3-4 ps past the tolerance: GAPS). The benches' figures are committed
references, one per cell, corner and netlist (`tests/cases/refs/bench_*.json`,
see "The fast method and its dense reference"): CI does not run the benches;
a change of the netlist (as a circuit), the cell's data, the models, the
bench code or the product code they run on makes the reference stale, and
the tests that read it fail until it is remade. The flip-flop's entries (CLK->Q, the
clear arc, setup/hold and recovery/removal on the rising edge, the three
pulse widths, pin capacitance, leakage, internal power) are re-measured the
same way (`tests/test_benches_flop.py`; *Separate benches for the Liberty cross-check*), first on the
kit's sg13g2_dfrbp_1 against its own Liberty; the cases that do not agree or
that a planted fault cannot be caught in (a swap of two values closer than
the tolerance) are GAPS.md's listed misses, each asserted to still miss.
Two of dice_dffr_x1's pulse widths at the large end sit at the 10 %: at typ
the clock-low width, 2.1737 ns against the bench's 2.4156 ns (10.01 % under,
a listed miss); at slow the clock-high width, 3.4863 ns against 3.8734 ns
(9.995 % under, within the tolerance since the searches start from their
seeds, a listed miss at 10.005 % before): each is within the searches' 1 ps
resolution of the limit.
One arc of each built flip-flop is re-simulated with the characterizer's own
bench (`itsel.libcheck.resim_arcs_check`, 5 % or 2 ps). The upset figures of dice_lat_x1 are re-measured by
`benches/upset_bench.py` only in part (dice_dffr_x1's hold, pair and window
figures by no bench at all): the hold gate and the hold Qcrit of 4
of the 8 node/value pairs (X1/0, X1/1, X2/1, X3/0) at typ and slow; at slow,
the weakest same-value pair within one bisection step, the window's "no flip
up to 200 fC" at 200 fC on X2 and on its write net DB2 at two strike times
(-130 and -60 ps), both values, and one node at the top charge in hold. Not
re-measured: the other 4 hold node/values, the opposite-value pairs, the
window's other nodes, write nets and strike times, and the typ pair and
window figures. A width change in a
copy of the CDL gives a layout that is DRC- and LVS-clean. The README tables
and `GAPS.md` are compared with the build; `tests/test_gaps.py` fails when a
GAPS.md row names a release-1 item that exists, or a missing one has no row.
A missing kit, or the made-up kit cell `nokit`, fails clearly.

The reference flip-flop ms_dffr_x1 goes through every gate as the DICE cells
do; its upset gate is the unhardened one (`tests/test_unhardened.py`: every
node, both values, must flip below 200 fC; a node that does not, or whose
figure is unresolved, fails named, first or last in the list; the weakest is
found in either order; a `hardened` value that is not true or false is an
error). Its Liberty is cross-checked against the separate benches at typ and
slow and every planted Liberty fault of `tests/cases/benches/flop_faults.py`
is put to it (`tests/test_benches_flop.py`: test_ms_flop_built,
test_fault_caught_on_ms_flop); its damage cases (`tests/test_damage_cells.py`):
the master's feedback wire X0 -> MN15's gate cut (the kit LVS, which matches
the intact layout, fails) and its setup tables halved (the separate benches
add a failing setup row). The chain bench (`tests/test_chain.py`): the kit's
flip-flop searched at 3 stages and its bracket checked from both sides; one
stage's clock pin left open on every storage cell's 8-stage chain (the
generous period fails, naming that stage); the pattern judge on made-up
waveforms (one wrong stage among right ones named, a half-rail sample, a
missing clock edge, the `meas` judge agreeing and refusing a lost value);
`nokit`, a netlist without parasitics, an unknown corner, a stage count out
of range and an unbuilt cell refused; every record of the main job's chains
read (both bracket ends simulated with their verdicts, the check consistent)
and the README's table compared with them. GAPS targets
(`tests/test_report.py`): dice_dffr_x1's toggle rate at slow just under and
just over 0.9 x the kit flip-flop's, its area just over and just under 1.3 x
ms_dffr_x1's, a chain record missing on either side (not measured, no
limit), a garbled record (an error), the reference not built (no limit).

## CI time

`.ci/run` on a clean clone (`git clone` into a new folder,
`HOME=$(mktemp -d) bash .ci/run`):

| commit | cores | `.ci/run` | what the run did |
|---|---|---|---|
| b97b4e4 | 8 | 2037 s (33.9 min; 240.5 CPU-minutes, 7.1 cores busy on average) | 915 early and 235 late tests passed; `make test` 1981 s; dice_dffr_x1's build 1418 s and ms_dffr_x1's 1275 s in one background job, then there their and the kit flip-flop's toggle-rate chains, beside dice_lat_x1's build (1029 s), `itsel kitcheck` and the early tests (721 s); then the block, the latch's chains, the report and the late tests (128 s). Over the 20 minutes: the reference flip-flop and the chains are new work (35 and 18.5 CPU-minutes of ngspice), and the machine ran about 2.1 x slower per simulated time point than in the `itsel bench char` records of b5138c2 (a GAPS row) |
| 69e1c29 | 8 | 994 s (16.6 min; 110.3 CPU-minutes, 6.7 cores busy on average) | 872 early and 168 late tests passed; `make test` 955 s; dice_dffr_x1's build 702 s beside dice_lat_x1's (513 s) and the early tests (301 s); then the block, the report and the late tests (99 s). The same work as e4d100c's and 0c4bdc9's runs, nothing else running: 37 % more CPU than 0c4bdc9's |
| e4d100c | 8 | 817 s (13.6 min; 92.8 CPU-minutes, 6.8 cores busy on average) | 872 early and 168 late tests passed; `make test` 789 s, over the 12 minutes of its GAPS row again; dice_dffr_x1's build 593 s beside dice_lat_x1's (424 s), `itsel kitcheck` and the early tests (261 s); then the block, the report and the late tests (66 s). The same builds as 0c4bdc9's run took 16 % more CPU here (its builds 512 and 372 s): the machine's pace moves that much from run to run |
| 0c4bdc9 | 8 | 712 s (11.9 min; 80.1 CPU-minutes, 6.8 cores busy on average) | 868 early and 168 late tests passed; `make test` 683 s; dice_dffr_x1's build 512 s beside dice_lat_x1's (372 s: its closing-edge window now strikes its six write nets as well as its four nodes, 217 upset runs a corner against 77), `itsel kitcheck` and the early tests (232 s, after the latch's build); then the block, the report and the late tests (51 s) |
| 68d0992 | 8 | 627 s (10.4 min; 71.3 CPU-minutes, 6.8 cores busy on average) | 863 early and 162 late tests passed; `make test` 601 s; dice_dffr_x1's build 463 s beside dice_lat_x1's (289 s), `itsel kitcheck` and the early tests (234 s, after the latch's build); then the block, the report and the late tests (48 s). The same kind of work as 84fc8cc's run (1182 s, 131.8 CPU-minutes) and 398aa49's (1014 s) took 40 % less CPU: the machine, not the work, changed (lclayout on dice_lat_x1, one process alone, took 983 s in an earlier run and 65 s in this session) |
| 84fc8cc | 8 | 1182 s (19.7 min; 131.8 CPU-minutes) | 839 early and 162 late tests passed; `make test` 1141 s |
| 398aa49 | 8 | 1014 s (16.9 min; 112.2 CPU-minutes, 6.6 cores busy on average) | 839 early and 162 late tests passed; `make test` 980 s; dice_dffr_x1's build 725 s beside dice_lat_x1's (450 s), `itsel kitcheck` and the early tests (397 s, after the latch's build); then the block, the report and the late tests (91 s). Against 6cc35fb: the characterization gate's re-simulation (about 30 CPU-s a cell-corner), the flip-flop's window struck at every grid time at 200 fC (about 2.5 CPU-minutes at typ and at slow) and 24 more tests |
| 6cc35fb | 8 | 937 s (15.6 min; 101.3 CPU-minutes, 6.5 cores busy on average) | 816 early and 161 late tests passed; `make test` 900 s; dice_dffr_x1's build 568 s beside dice_lat_x1's (340 s), `itsel kitcheck` and the early tests (418 s, after the latch's build); then the block, the report and the late tests (93 s) |
| 62d0569 | 8 | 1072 s (17.9 min; 119.5 CPU-minutes) | 815 of 816 early and 159 of 161 late tests passed; the failures were the commit's own records (GAPS.md's kitcheck row and a listed miss now within its tolerance), mended in 6cc35fb |
| 3e7fcda | 8 | 1764 s (29.4 min; 208.8 CPU-minutes, 7.1 cores busy on average) | 803 early and 161 late tests passed; `make test` 1724 s; dice_dffr_x1's build 1412 s, dice_lat_x1's 666 s (lclayout's verdict read from its committed record), the early tests 900 s beside the flip-flop's build, the late tests 110 s |
| 546c7ef | 8 | 2148 s (35.8 min; 254.6 CPU-minutes, 7.1 cores busy on average) | 802 of 803 early and 150 of 158 late tests passed; the failures were the commit's own unset records (the flip-flop's count budgets, GAPS.md, ci_time.json's limit) and one bench row at its limit, mended in 9529763 |
| a27fcc6 | 2 (`taskset -c 0,1`) | 3114 s (51.9 min; 100.1 CPU-minutes) | 816 early and 161 late tests passed; `make test` 3078 s; dice_dffr_x1's build 2166 s, dice_lat_x1's 1293 s, the early tests 1509 s, the late tests 222 s; within the 120 minutes CI allows on 2 cores. The machine's other six cores ran this work's tests and benchmarks meanwhile (pinned to cores 4-7), so the figure may be a little high |

What changed between 3e7fcda and 6cc35fb: the characterization's searches
start from the committed seeds (see "The fast method and its dense
reference"), and the flip-flop's closing-edge window tries its top first.
dice_dffr_x1's build went from 1412 s to 568 s and its ngspice CPU (the
build's ledger, build/dice_dffr_x1/summary.json figures.cost) from 130 to 46
CPU-minutes; dice_lat_x1's from 24 to 12; the whole run from 209
to 101 CPU-minutes. The flip-flop's build is no longer the longest part of
the run: dice_lat_x1's build and then the early tests, which need it, are
(758 s together), so `make test` stayed over the 12 minutes of its GAPS.md
row in those runs; in 68d0992's run, on a faster machine of the same kind
(see the table), it took 601 s and the row went, and it came back in
e4d100c's (789 s) and 69e1c29's (955 s): dice_lat_x1's closing-edge window
strikes its six write nets too since 0c4bdc9 (217 upset runs a corner
against 77), and those runs' builds took 16 % and 37 % more CPU than the same
builds in 0c4bdc9's (683 s): the machine's pace moves that much from run to
run.

Before that, in 546c7ef's run, dice_dffr_x1's characterization and upset
figures at three corners were about 60 % of the CPU (arc benches 27 %,
constraint trials 28 %, pulse widths 15 %, driver calibrations 14 %, upset
figures 14 % of its ledger). One deck of the flip-flop's arc bench measured
alone on this machine took 6.0 s of CPU, 7.6 s when eight copies ran at once
and 7.1-7.2 s each with 16 or 32 at once: running more processes than cores
does not cost CPU by itself here; eight at once cost about a quarter more
each.

b97b4e4's run, the first with ms_dffr_x1 and `itsel chain`, is over the 20
minutes: 235 CPU-minutes against 110 in 69e1c29's. Two things add up there.
The work grew: ms_dffr_x1's build (34.9 CPU-minutes of ngspice in its
ledger, build/ms_dffr_x1/summary.json figures.cost) and the eight chains
(18.5; each record's cost) with their tests. And the machine was slower: the
same 48 arc benches of dice_dffr_x1 at the fast corner, 257015 time points,
took 441.6 CPU-seconds in this run's ledger and 207.0 in the `itsel bench
char` record of b5138c2 (bench_char.json). Scheduling does not win it back:
the run kept 7.1 of 8 cores busy on average, and one deck run 24 at once
took about the CPU it took alone (12.2 against 11.7 CPU-seconds, a kit
flip-flop chain deck, this session, not kept as a command). The cuts left
are in the characterization itself (135 of the 235 CPU-minutes are the
three storage cells' ledgers) and in tests that simulate again what a
build's gates simulated. An earlier run, of 84dfb83 (2213 s; one test
failed, the mixed-array ring count, mended in b97b4e4), ran the chains three
at a time after everything else; b97b4e4 runs the flip-flops' and the kit's
chains behind the flip-flops' builds.

`ci_time.json` keeps the last measurement; GAPS.md holds a row while
`.ci/run` is over 20 minutes or `make test` over 12.

## Layout of the tree

| path | what |
|---|---|
| `src/itsel/` | the package: `kit`, `corners` (the one table), `cells` (cell data), `tech`, `techcheck`, `cdl`, `build`, `signoff` (run_drc, run_lvs), `pex` (Magic C only, the parasitics gate), `kitcell` (kit cells extracted with the schematic's net names), `layout/`, `lclayout_run`/`lclayout_patches`, `sim/` (ngspice, func, strike/upset/qcrit/window), `char/` (characterizer), `kitcheck`, `libcheck`, `views/` (lef, liberty, verilog, datasheet), `compare`/`kitfigures`/`qcritfigures`/`report`, `xor`, `block/` (`itsel block`), `chain/` (`itsel chain`: the toggle-rate bench, its judges, its search and check), `cli` |
| `tech/sg13g2_slice.py` | the technology file (ITSEL's and lclayout's) |
| `cells/<cell>/` | `cell.json` (pins and roles, kind, storage nodes, device groups, table indices), schematic CDL, Verilog model, layout plan (placement; widths from the CDL): tapcap_x1, dice_lat_x1, dice_dffr_x1, ms_dffr_x1 (the unhardened reference flip-flop) |
| `kitcells/` | the kit cells ITSEL compares itself with, described the same way |
| `targets.json` | the one data file GAPS.md is written from: which kit cell each kind is set beside, the toggle-rate chains the main job runs, the figure targets, the kit-reproduction check, and the release section (every release-1 cell, view, corner, command, fault case and budget, each with a probe that tells whether it exists and the reason it is a GAPS.md row while it does not) |
| `ci_time.json` | the last clean-clone measurement of `.ci/run` (read by the CI-time budget of targets.json's release section) |
| `lib/` | committed LEF and Liberty (regenerated by the build, compared by the tests) |
| `block/` | the block's netlist and spec |
| `benches/` | separate SPICE benches |
| `tests/` | pytest; `cases/` inputs ITSEL writes, `fixtures/` files from elsewhere |
