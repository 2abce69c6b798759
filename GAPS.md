# GAPS: figures not yet met

The one list of figures ITSEL does not meet yet. `.ci/run` prints it; no release
is cut while it holds a row. Each row: figure, target, measured, where.

| figure | target | measured | where |
|---|---|---|---|

(No row: every figure the open issues set is met by the current build —
kit DRC 0 and LVS match for the cells, their contexts and the block; function
at typ and slow; no flip at 50 fC on any storage node; block setup/hold slack
>= 0 at typ and slow. Figures without a target, such as the latch's area and
delay beside sg13g2_dlhq_1, are in README.md.)
