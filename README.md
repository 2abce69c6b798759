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
(klayout 0.30.12, lclayout 0.0.18, pytest 9.2.0, ...).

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
4. kit LVS (`run_lvs.py --run_mode=deep`, verdict read from the .lvsdb, pin and net names checked too) against the hand CDL;
5. extraction with parasitics (Magic, R and C); the simulator refuses a netlist without parasitic elements;
6. function at typ and slow: the extracted netlist and the Verilog model on the same stimulus;
7. single-node upset at typ and slow: 50 fC double-exponential pulses (tau_r 5 ps, tau_f 50 ps) on each storage node and stored value;
8. characterization at typ and slow, then views (LEF checked against the GDS).
