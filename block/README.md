# itsel_chain8 — the ITSEL block

A two-phase shift chain of 8 `dice_lat_x1` (latch *i* has `G = PHI1` for even
*i*, `PHI2` for odd *i*) read out by a pipeline of 2 `dice_dffr_x1`
flip-flops on a clock of their own (`RCLK`) with their asynchronous clear
from an input port (`RST_N`, active low):

    DIN -> l0 -> l1 -> ... -> l7 -(q7)-> f0 -(r0)-> f1 -> DOUT
           G: PHI1 PHI2 ...  PHI2        CLK: RCLK, RESET_B: RST_N

with `tapcap_x1` end-caps/taps, placed and routed by OpenROAD on the 5.04 um
`itsel_slice` site with the ihp-sg13g2 platform's power grid
(`$FLOW_HOME/platforms/ihp-sg13g2/pdn.tcl`, unchanged), signed off by the kit.
The read-out is what a scan-out stage does: `f0` captures the chain's last
latch once per period on `RCLK`'s rising edge (`RCLK` rises with `PHI1`, after
`l7` -- open on `PHI2` -- has settled), `f1` re-times it for the pin, and
`RST_N` clears both.  The clear is released from `RCLK`'s falling edge
(`edge: fall` in the spec), half a period from the capturing edge on either
side, so that recovery and removal get the same room.

| file | what |
|---|---|
| `spec.json` | the ONE source of the block's constraints (below) |
| `itsel_chain8.v` | the structural netlist (checked against the spec) |

Everything else is generated into the run folder by the package
`src/itsel/block/` (modules by concern: `spec` -- the spec file, its corners,
the latch's and the flip-flop's pins by role --, `sdc`, `netlist` -- the
block check: chain, then read-out --, `views` -- cell views, routing
abstracts, Liberty corner and limits --, `place`, `pnr` (OpenROAD), `gds`,
`sta` (OpenSTA), `constraints` (the constraints gate), `flow` (`run_chain`,
the command line)):
`itsel_chain8.sdc` (from the spec), `pnr/pnr.tcl` (OpenROAD), `sta/sta.tcl`
(OpenSTA), the routed DEF / Verilog / CDL / SPEF per corner, the merged GDS,
`drc/`, `lvs/`, `summary.json`.

## Run

    itsel block --build build --jobs 4          # = itsel.block.main_chain(build_root, jobs)
    python -m itsel.block --build build --out build/block [--spec block/spec.json]

Both print the gates and exit 1 if one fails; `BUILD/block/summary.json`
holds every figure.  From Python:

    from itsel.block import run_chain, cell_views_from_build, DEFAULT_SPEC
    res = run_chain(kit, cell_views_from_build("build"), Path("build/block"), DEFAULT_SPEC)
    res.check()          # raises GateFailed(gate, ...) for the first failed gate

`cell_views` is `{cell: {"gds", "lef", "cdl": path}}` for the spec's cells
(`cells.latch`, `cells.flop`, `cells.tapcap`) plus, for cells with signal
pins (the latch and the flip-flop), `{"lib": {corner: path}}` for every
corner of `itsel.corners` (`<cell>_<corner>.lib`: typ_1p20V_25C,
slow_1p08V_125C, fast_1p32V_m40C).  The block therefore needs the builds of
`tapcap_x1`, `dice_lat_x1` and `dice_dffr_x1` (each `summary.json` with
`"status": "pass"`).  No module of the package names a cell or a pin: the
cells come from the spec, their pins from the roles in
`cells/<cell>/cell.json` (latch: data, enable, q; flip-flop: data, clock,
clear, q; both: power, ground -- the same supplies as the tapcap's;
`itsel.block.chain_pins(spec)`, `itsel.block.flop_pins(spec)`).

## Flow (one OpenROAD run, no ORFS make, no synthesis)

read tech LEF + `itsel_slice` site LEF (written only if no cell LEF defines
the site) + the cells' routing abstracts (below); `define_corners typ slow
fast`, `read_liberty -corner` (each corner: the latch's and the flip-flop's
Liberty of that corner);
read the netlist and the generated SDC; `initialize_floorplan` (die/core of
the spec); `make_tracks` (Metal1-5: x pitch 0.48 offset 0.24, y pitch 0.42
offset 0.21; TopMetal1/2 as the platform); placement (see `place.mode`);
platform `pdn.tcl` + `pdngen`; `place_pins` (Metal3 / Metal2);
`detailed_placement`, `check_placement`; `global_route`;
`detailed_route -or_seed 42`; `write_def`, `write_verilog -remove_cells <tapcap>`,
`write_cdl -include_fillers -masters <cell CDLs>`; per corner
`define_process_corner`, `extract_parasitics` (platform `rcx_patterns.rules`),
`adjust_rc`, `write_spef` (one SPEF per corner, headed `# corner <name>: RC
setting <rc>`; OpenSTA reads each corner's own).  The LVS schematic is the `write_cdl` netlist
followed by our cells' CDL subcircuits (`write_cdl -masters` only reads them
for pin order).  Then KLayout streams the DEF with the kit's layer
map (pins on x/2, names on x/25) and our cells' GDS under the instances.

Routing abstracts: OpenROAD reads each cell's LEF with the obstructions
(OBS) on the layers below `route.min_layer` (Metal1, Via1 and under) left
out -- the router never draws there -- and everything else (pins, the other
layers' OBS, size, site) as it is: `RUN/pnr/<cell>.lef`, written only for a
cell that has such OBS, headed by what was dropped;
`pnr.metrics.obs_dropped` lists the layers per cell.  The detailed router's
pin access checks every access point against every obstruction of the
instance whatever its layer: with the flip-flop's 236 Metal1 OBS rectangles
and its 27 um Metal2 `RESET_B` pin (across 56 vertical tracks) it took 70 s
per flip-flop orientation (73 s of a 100 s flow); without them 2 s.  The merged
GDS, the kit DRC and the kit LVS use the cells' own layout, so anything the
router did against the left-out Metal1 would show there.

`place.mode`:
* `rows` (default): the instances in data order (read off the netlist:
  `itsel.block.block_order`) cut into groups of one master -- the chain's
  latches, then the read-out's flip-flops --, each group in abutted runs
  `[tapcap][cell x n][tapcap mirrored]` (the tapcap closes the ring of the
  cell on its right, so the run's right end-cap is mirrored about Y), n <=
  2 x tap distance / cell width (one 30.72 um flip-flop a run), a latch run
  also n <= `latches_per_row`, a group's runs balanced and packed into rows
  of their own left to right (under the PDN straps as anywhere else), at most
  `latches_per_row` latches a row; the data order snakes (even rows left to
  right, odd rows right to left); placed with `place_inst ... -status FIRM`.
  Today: three latch rows (3 + 3 + 2), then one row per flip-flop, the five
  rows centred in the core's eleven.
* `global`: `tapcell -distance 20 -tapcell_master tapcap_x1 -endcap_master
  tapcap_x1`, right end-caps turned to MY / R180 on the spot (tapcell mirrors
  them only if the LEF has SYMMETRY Y), `global_placement -skip_io`, `place_pins`, `global_placement`,
  `detailed_placement`, `filler_placement {place.fill_cells}` (tapcap_x1:
  every gap of every row filled -- without it detailed_placement left a
  one-site gap next to an end-cap, NW/pSD/Activ spacing errors;
  `-disallow_one_site_gaps` is deprecated and ignored in OpenROAD 26Q2).

No keep-out around the PDN straps: the platform pdn.tcl's TopMetal1 straps
(x = core left + 13.6 + k x 75.6, 2.2 wide) get Metal1->TopMetal1 via stacks
on every rail they cross, whose Metal2-Metal5 pads reach 0.1 um into a row
(the tech's `RAIL_VIA_REACH`); a cell's vertical Metal3 clock pin ends
`CLOCK_END_Y` = 0.1 + M3.b = 0.31 um from the row's edges, so a latch or a
flip-flop under a strap is DRC-clean.  The latches and flip-flops placed under a strap are recorded
(`pnr.metrics.latches_under_straps`, `flops_under_straps`: today l1, l4, l7,
f0, f1); a test asserts there are some, that the
block's DRC is clean, and that the routed GDS's via pads reach no further
than `RAIL_VIA_REACH`.

After placement the DEF is checked: no one-site gap or overlap between cells
(`place.forbid_one_site_gaps`).

## Gates (`ChainResult.gates`)

| gate | passes when |
|---|---|
| `netlist` | `itsel_chain8.v` and the routed netlist are the block of the spec: the two-phase chain from `DIN` (latch *i* on `phases[i % 2]`), then the read-out (flip-flop *j*: clock = `flop_clock`, clear = the clear port, data from the stage before -- `l7` for `f0` --), the last flip-flop driving `DOUT`; the spec's ports and nothing else, no other instance, one driver per net, every statement read |
| `constraints` | the SDC in use, and the corner / Liberty / SPEF / RC lines of `pnr.tcl` and `sta.tcl`, agree with `spec.json` (`check_constraints`): the spec's corners are the corner table's, each corner reads `<cell>_<corner>.lib` made at that corner's voltage and temperature and the SPEF written for it with its RC setting (a model the rules file has); the spec's `max_transition` / `max_capacitance` are at or within every used cell's Liberty pin limits at every corner |
| `route` | OpenROAD ran through, 0 detailed-route violations, placement legal, no one-site gap |
| `drc` | kit DRC (extra rules on, `--no_density`) of the merged GDS: 0 |
| `lvs` | kit LVS of the merged GDS against the `write_cdl` netlist + our cells' CDL: match |
| `sta` | OpenSTA, corners typ, slow and fast (own Liberty + own SPEF): worst setup, hold, recovery and removal slack >= 0 at every corner, each of them reported at every corner (a check with no path -- say a Liberty without the clear's recovery arc -- fails it), worst max-transition and max-capacitance slack >= 0 |

STA: `report_checks -path_delay max|min -group_path_count 1 -format json`
per corner gives the worst path of each path group; OpenSTA puts recovery
and removal checks in its `asynchronous` group (no clock may take that name),
the others in their clock's group: max paths of the clock groups are setup
(latch and flip-flop data, the output), of the asynchronous group recovery;
min paths hold and removal.  `set sta_recovery_removal_checks_enabled 1` is
stated in the script.  `summary.json` holds, under `sta`, `setup_ns`,
`hold_ns`, `recovery_ns`, `removal_ns` (corner -> worst slack), the
endpoint of each (`endpoints`), and `failures` (each check of each corner
that is missing or below zero).  The clock uncertainty applies to recovery
and removal as to setup and hold.

## spec.json

Times ns, capacitance pF, lengths um.  `n_latches` (even, >= 8), `n_flops`
(>= 1), `cells` (latch, flop, tapcap: cell names, their kinds checked),
`ports` (data_in, data_out, clear), `phases` (the chain's two clocks),
`flop_clock` (the read-out's clock: a clock of its own, or one of the
phases), `clocks` (period, waveform rise/fall; every clock is a phase or the
flop clock, all at one period, the two phases must not overlap),
`clock_uncertainty`, `input_delays` / `output_delays` (clock, max, min, and
`edge` -- `rise` by default, `fall` writes `-clock_fall` -- per port: one for
each of data_in and clear, one for data_out; the clear's on the flop clock,
where its recovery and removal are checked), `input_transition`,
`output_load`, `max_transition`, `max_capacitance`, `derate` (early/late,
`set_timing_derate`), `rc` (named OpenRCX settings: rules file in the
platform, model index, res/cc/gndc factors), `corners` (OpenSTA corner ->
Liberty corner + RC setting; exactly the corners of `itsel.corners`, each
under its short name), `floorplan` (die/core; the core must be whole
sites and start on the track grid), `tracks`, `tapcell.distance`, `pins`,
`place`, `route` (layers, `or_seed`, threads).

The read-out's constraints: `RCLK` 4 ns, waveform 0 / 2 (rises with `PHI1`);
`RST_N` input delay on `RCLK`'s falling edge, max 1.0 / min 0.2 ns (the
clear released 1.0-1.2 ns after the fall: recovery has 2 - 1.0 ns less the
recovery time, removal 2 + 0.2 ns less the removal time); `DOUT` output delay
on `RCLK`, max 1.0 / min 0.0 ns: the receiver is a register on `RCLK` with a
hold time of 0 (the flip-flop's own hold is below zero: -0.12 to -0.25 ns at
fast and typ).  The chain's output had min -0.2 ns against `PHI1`, two
nanoseconds from its launch on `PHI2`; against the edge that launches it a
flip-flop output would need clock-to-Q above 0.22 ns with the 0.02 ns hold
uncertainty, and the flip-flop's is 0.19 ns (rise, fast).

`max_transition` 2.5074 ns and `max_capacitance` 0.3 pF are the bounds of
the characterisation index (slews 0.0186-2.5074 ns, loads 0.001-0.3 pF), where
the Liberty puts its pins' max_transition / max_capacitance: the
constraints gate refuses a spec limit past a used cell's Liberty limit, so no
timing is read off an extrapolation.  A clock net of four latch enable pins
is about 0.05 pF (11.2 fF per pin + wire), far inside.  The same limits
hold for the flip-flop's Liberty (its pins' limits, its delay tables).

The core is 57.60 x 55.44 um because the platform's pdn.tcl needs more than
13.6 um + 40 um in both directions for its TopMetal1/TopMetal2 straps
(PDN-0185 below that).  All three corners use the one OpenRCX model the
platform has (`rcx_nominal`, model 0 of `rcx_patterns.rules`, factors 1.0):
the kit gives no hot- or cold-metal RC deck.  The pairing stays explicit per
corner in the spec, so a second RC model is one entry in `rc`.

The tightest check is the clear's recovery at slow: `RST_N` arrives 3.0 ns
into the period (fall at 2.0 + 1.0), the flip-flop's slow recovery time is
about 0.86 ns, so `RST_N`'s max input delay can grow by less than 0.1 ns
before the gate shuts; the slow corner's setup worst path is `l7 -> f0`.

## Run time

`python -m itsel.block --jobs 3` on this machine: 27-37 s with the read-out,
30-36 s for the chain alone measured back to back (the kit DRC, 18-28 s,
is most of it and swings with the machine's load; OpenROAD 4-5 s, LVS 5 s,
STA 0.1 s).  Without the routing abstracts the flip-flops' pin access alone
took 73 s.

## Tests

`tests/test_block.py` (no tool runs): the spec (the read-out's entries and
each damage refused: phases, flop clock, unused clock, periods, the clear's
delay and its clock and edge, n_flops, ports), the SDC written from the spec
and read back (every value, the new ones set beside the spec file's own
numbers; one value changed anywhere is found), the block netlist check
(fourteen kinds of damage: wrong phase, broken chain or read-out, flop on the
wrong clock or clear, a net with two drivers, another master, an unreadable
statement, a missing port or pin), the pins by role, the row plan (abutted
runs, flops in rows of their own, the data order snaking, the netlist's
instance names), the routing abstract, the sta gate (each check at each
corner just past zero fails alone and is named, at zero passes, unreported
fails; OpenSTA's JSON sorted into setup / hold / recovery / removal), the
limits against the built Liberty of the latch and the flip-flop.

`tests/test_block_flow.py`: the whole flow on placeholder cells (both
placement modes), with each gate's just-past / just-inside cases, the
clear's recovery and then its removal failing at one corner alone while the
other corners and checks pass, damaged constraint copies (the flop's
Liberty and the read-out's SDC lines among them), a latch and a flip-flop
damaged in the LVS schematic; then the main job's `build/block`: every gate
passed with the flip-flops in it, every check reported >= 0 at every corner,
the recovery / removal endpoints on the flip-flops' clear pins, the SDC in
use the spec's (its new values the spec file's), and OpenSTA run again on
it with the built Liberty: the same slacks, then one corner's recovery and
one corner's removal failing alone.  A `build/block` from before the
read-out fails these tests (`make block` again).
