# Coarse RC extraction of gilbert_core for the timing and budget measurements only, never for sign-off.
# EXTRACT_TOLERANCE, EXTRACT_LUMPED (the nets drawn with no resistor mesh) and EXTRACT_OUT replace the defaults.
set tolerance 10
set lumped {GND VDD}
set out build/timing/gilbert_core_coarse.spice
foreach {name variable} {EXTRACT_TOLERANCE tolerance EXTRACT_LUMPED lumped EXTRACT_OUT out} {
    if {[info exists ::env($name)]} {
        set $variable $::env($name)
    }
}

crashbackups stop
drc off
gds flatten true
gds read build/gds/gilbert_core.gds
load gilbert_core
select top cell
expand

extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
port makeall
extract all

# by default the supply nets keep their capacitance but get no resistor mesh, which is most of the nodes
extresist tolerance $tolerance
foreach net $lumped {
    extresist ignore $net
}
extresist all
ext2spice extresist on
ext2spice -o $out
quit -noprompt
