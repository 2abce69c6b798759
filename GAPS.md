# GAPS: figures not yet met

The one list of figures ITSEL does not meet yet. `.ci/run` prints it; no release
is cut while it holds a row. Each row: figure, target, measured, where.

| figure | target | measured | where |
|---|---|---|---|
