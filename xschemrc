# Project xschemrc, read by xschem started in the project's root: the PDK's symbols, then our cells
if {![info exists env(PDK_ROOT)] || ![file isfile $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc]} {
  puts stderr "xschemrc: PDK_ROOT must name the folder that holds sky130A"
  exit 1
}
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

set project_root [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :$project_root/design/gilbert_mixer
append XSCHEM_LIBRARY_PATH :$project_root/benches/mixer
