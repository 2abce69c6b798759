# dice_dffr_x1 — work in progress, not built by `make`

Kept out of `cells/` until it passes every gate: a cell in `cells/` changes
the end-cap's context and is built and tested by CI.

State (December 2026, built with `itsel build dice_dffr_x1 --cells wip`
from a worktree whose `cells/` held this folder):

- 62 transistors, 30.72 x 5.04 um = 154.83 um2 (target 2 x 52.62 = 105.24);
  master and slave DICE, each same-value master node written by its own
  driver, slave written through one inverter per node from a different master
  node, one clear transistor on each of the 8 storage nodes.
- Passed: layout, kit XOR, ring closure (4 NMOS islands, 16 in the 2x2
  array), kit DRC (cell between end-caps and array, extra rules on), kit LVS,
  netgen, extraction (241 C), parasitics gate, function at typ/slow/fast
  (14 check points), the 50 fC upset gate at typ and slow (all 16 strikes
  held) -- the slow one only with `upset_settle_tscale.patch` (below).
- Figures seen so far (extracted, 10 fF): CLK->Q about 205 / 280 ps typ,
  setup 0.3-0.5 ns typ (the kit flop: 0.113 ns); hold Qcrit over 200 fC on
  every node; pair Qcrit (typ, partial bisection) master opposite-value
  12.5-15.6 fC, slave opposite-value 9.4-12.5 fC, same-value 19-47 fC.
- Not done: characterization at three corners, views, the flip-flop's damage
  cases and tests, the block. The full upset figures (window scans at 32
  copies per deck) take hours at one job per corner: CI time needs a
  cheaper plan for a 62-transistor cell before it enters `cells/`.
- Characterization cost (measured 2026-12-17 on this layout, C-only
  extraction, typ, the build's plan: 7x7 arcs, 4x4 constraints, pulse widths
  at 4 slews): 1107 s on 6 jobs, about 96 CPU-minutes (constraints 48 %,
  arcs 27 %, pulse widths 19 %; the single slowest deck is the 1 fF,
  2.5074 ns arc point, 282 ns stepped at 2 ps, 143 s). Three corners would be
  about 290 CPU-minutes, more than twice what the whole of `make test` costs
  today (about 120): the flip-flop enters `cells/` only with a cheaper plan
  or a cheaper characterizer (the arc sequence's quiet time at small loads,
  the constraint searches).
- With the fast method (`itsel bench char dice_dffr_x1 --cells wip --corner
  C --jobs 8 --write`, figures with command and commit in bench_char.json,
  2026-12-17): typ Liberty 69.5 CPU-minutes (arcs, constraints and pulse
  widths about 20 each; pulse-width decks cost about 12 s each: one copy per
  write state, walked at the slow driver's pace), upset figures 20.8
  CPU-minutes. At slow the characterization stops: the calibrated driver of
  RESET_B does not reach 0.0186 ns (0.0214 / 0.0219 ns after 6 rounds, the
  tolerance is 2 % or 0.5 ps).
- The clock Metal3 now ends at the tech's CLOCK_END_Y (0.31 um) like
  dice_lat_x1's G (`g.m3_clear`).
- `upset_settle_tscale.patch` (src/itsel/sim/storage.py, strike.py,
  tests/test_upset.py): the upset benches waited a fixed 0.5 ns for the
  flop's slave to settle after the master closed and read each copy's
  nodes before the plan's settling time; at slow the slave needs
  0.56-0.66 ns. The patch scales the waits for the other latch by the
  corner's time scale (itsel.char.bench.tscale_for) and never reads a copy
  before it has settled; the decks of dice_lat_x1 and sg13g2_dlhq_1 are
  byte-identical with and without it.
- `layout.py` carries its own small deterministic maze router (Metal1
  vertical, Metal2 horizontal, rules kept by construction): a shared
  router in src/itsel/layout/ is the cleaner home once a second big cell
  needs it.
