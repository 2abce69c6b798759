# Magic R+C extraction with extresist: the set-up ITSEL used before it went to
# C only (an open report on Magic's tracker: each net's grounded C carries its coupling, and the
# coupling capacitors are written too).  Filled in by tests/test_pex.py.
crashbackups stop
drc off
gds readonly true
gds read $GDS
load $TOP
select top cell
extract path ext
extract do resistance
extract all
ext2sim labels on
ext2sim -p ext
extresist tolerance 10
extresist all
ext2spice hierarchy off
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice subcircuit top on
ext2spice extresist on
ext2spice -p ext -o $OUT
quit -noprompt
