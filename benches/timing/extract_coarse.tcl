# Coarse RC extraction of gilbert_core for the timing comparison only, never for sign-off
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

# the supply nets keep their capacitance but get no resistor mesh, which is most of the nodes
extresist tolerance 10
extresist ignore GND
extresist ignore VDD
extresist all
ext2spice extresist on
ext2spice -o build/timing/gilbert_core_coarse.spice
quit -noprompt
