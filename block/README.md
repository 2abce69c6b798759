# itsel_chain8 — the ITSEL block

A two-phase shift chain of 8 `dice_lat_x1` (latch *i* has `G = PHI1` for even
*i*, `PHI2` for odd *i*; `DIN -> l0 -> ... -> l7 -> DOUT`), with `tapcap_x1`
end-caps/taps, placed and routed by OpenROAD on the 5.04 um `itsel_slice`
site with the ihp-sg13g2 platform's power grid (`$FLOW_HOME/platforms/ihp-sg13g2/pdn.tcl`,
unchanged), signed off by the kit.

| file | what |
|---|---|
| `spec.json` | the ONE source of the block's constraints (below) |
| `itsel_chain8.v` | the structural netlist (checked against the spec) |

Everything else is generated into the run folder by the package
`src/itsel/block/` (modules by concern: `spec` -- the spec file, its corners
and the latch's pins by role --, `sdc`, `netlist` -- the chain check --,
`views` -- cell views, Liberty corner and limits --, `place`, `pnr`
(OpenROAD), `gds`, `sta` (OpenSTA), `constraints` (the constraints gate),
`flow` (`run_chain`, the command line)):
`itsel_chain8.sdc` (from the spec), `pnr/pnr.tcl` (OpenROAD), `sta/sta.tcl`
(OpenSTA), the routed DEF / Verilog / CDL / SPEF per corner, the merged GDS,
`drc/`, `lvs/`, `summary.json`.

## Run

    itsel chain --build build --jobs 4          # = itsel.block.main_chain(build_root, jobs)
    python -m itsel.block --build build --out build/block [--spec block/spec.json]

Both print the gates and exit 1 if one fails; `BUILD/block/summary.json`
holds every figure.  From Python:

    from itsel.block import run_chain, cell_views_from_build, DEFAULT_SPEC
    res = run_chain(kit, cell_views_from_build("build"), Path("build/block"), DEFAULT_SPEC)
    res.check()          # raises GateFailed(gate, ...) for the first failed gate

`cell_views` is `{cell: {"gds", "lef", "cdl": path}}` for the spec's cells
(`cells.latch`, `cells.tapcap`) plus, for cells with signal pins (the latch),
`{"lib": {corner: path}}` for every corner of `itsel.corners`
(`<cell>_<corner>.lib`: typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C).
No module of the package names a cell or a pin: the cells come from the
spec, their pins from the roles in `cells/<cell>/cell.json` (data, enable,
q, power, ground; `itsel.block.chain_pins(spec)`).

## Flow (one OpenROAD run, no ORFS make, no synthesis)

read tech LEF + `itsel_slice` site LEF (written only if no cell LEF defines
the site) + cell LEFs; `define_corners typ slow fast`, `read_liberty -corner`;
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

`place.mode`:
* `rows` (default): the chain in abutted runs `[tapcap][latch x n][tapcap mirrored]`
  (the tapcap closes the ring of the cell on its right, so the run's right
  end-cap is mirrored about Y), n <= min(latches_per_row, 2 x tap distance /
  latch width), runs balanced, packed into rows left to right (under the PDN
  straps as anywhere else), at most `latches_per_row` latches a row; the chain
  snakes (even rows left to right, odd rows right to left); placed with
  `place_inst ... -status FIRM`.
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
`CLOCK_END_Y` = 0.1 + M3.b = 0.31 um from the row's edges, so a latch under a
strap is DRC-clean.  The latches placed under a strap are recorded
(`pnr.metrics.latches_under_straps`); a test asserts there are some, that the
block's DRC is clean, and that the routed GDS's via pads reach no further
than `RAIL_VIA_REACH`.

After placement the DEF is checked: no one-site gap or overlap between cells
(`place.forbid_one_site_gaps`).

## Gates (`ChainResult.gates`)

| gate | passes when |
|---|---|
| `netlist` | `itsel_chain8.v` and the routed netlist are the two-phase chain of the spec |
| `constraints` | the SDC in use, and the corner / Liberty / SPEF / RC lines of `pnr.tcl` and `sta.tcl`, agree with `spec.json` (`check_constraints`): the spec's corners are the corner table's, each corner reads `<cell>_<corner>.lib` made at that corner's voltage and temperature and the SPEF written for it with its RC setting (a model the rules file has); the spec's `max_transition` / `max_capacitance` are at or within every used cell's Liberty pin limits at every corner |
| `route` | OpenROAD ran through, 0 detailed-route violations, placement legal, no one-site gap |
| `drc` | kit DRC (extra rules on, `--no_density`) of the merged GDS: 0 |
| `lvs` | kit LVS of the merged GDS against the `write_cdl` netlist + our cells' CDL: match |
| `sta` | OpenSTA, corners typ, slow and fast (own Liberty + own SPEF): worst setup and hold slack >= 0 at every corner, worst max-transition and max-capacitance slack >= 0 |

## spec.json

Times ns, capacitance pF, lengths um.  `clocks` (period, waveform
rise/fall; the two must not overlap), `clock_uncertainty`, `input_delays` /
`output_delays` (clock, max, min per port), `input_transition`,
`output_load`, `max_transition`, `max_capacitance`, `derate` (early/late,
`set_timing_derate`), `rc` (named OpenRCX settings: rules file in the
platform, model index, res/cc/gndc factors), `corners` (OpenSTA corner ->
Liberty corner + RC setting; exactly the corners of `itsel.corners`, each
under its short name), `cells` (latch, tapcap: cell names, their kinds
checked), `floorplan` (die/core; the core must be whole
sites and start on the track grid), `tracks`, `tapcell.distance`, `pins`,
`place`, `route` (layers, `or_seed`, threads).

`max_transition` 2.5074 ns and `max_capacitance` 0.3 pF are the bounds of
the characterisation index (slews 0.0186-2.5074 ns, loads 0.001-0.3 pF), where
the Liberty puts its pins' max_transition / max_capacitance: the
constraints gate refuses a spec limit past a used cell's Liberty limit, so no
timing is read off an extrapolation.  A clock net of four latch enable pins
is about 0.05 pF (11.2 fF per pin + wire), far inside.

The core is 57.60 x 55.44 um because the platform's pdn.tcl needs more than
13.6 um + 40 um in both directions for its TopMetal1/TopMetal2 straps
(PDN-0185 below that).  All three corners use the one OpenRCX model the
platform has (`rcx_nominal`, model 0 of `rcx_patterns.rules`, factors 1.0):
the kit gives no hot- or cold-metal RC deck.  The pairing stays explicit per
corner in the spec, so a second RC model is one entry in `rc`.
