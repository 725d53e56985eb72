# Own RC extraction of one cell: OWN_CELL, OWN_GDS, OWN_OUT, OWN_TOLERANCE, and OWN_LUMPED (nets with no resistor mesh)
crashbackups stop
drc off
gds flatten true
gds read $::env(OWN_GDS)
load $::env(OWN_CELL)
select top cell
expand

extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
port makeall
extract all

extresist tolerance $::env(OWN_TOLERANCE)
foreach net $::env(OWN_LUMPED) {
    extresist ignore $net
}
extresist all
ext2spice extresist on
ext2spice -o $::env(OWN_OUT)
quit -noprompt
