#!/bin/sh
# Wiring resistance and coupling of an extracted gilbert_core, as reports/core_symmetry.md tabulates them
set -e
netlist=${1:?usage: figures.sh EXTRACTED_NETLIST}
tool="env PYTHONPATH=src python3 -m elemixsizer.parasitics"
$tool resistance "$netlist" SA:RFP,RFN SB:RFP,RFN SA:VBP SB:VBP SA:LOP SA:LON SB:LOP SB:LON \
    IFP:LOP IFP:LON IFN:LOP IFN:LON GND:RFP GND:RFN
$tool couplings "$netlist" RFN:SA RFP:SB RFP:SA RFN:SB VBP:SA VBP:SB LON:SA LOP:SA LOP:SB LON:SB \
    IFP:SA IFN:SA IFN:SB IFP:SB LOP:IFP LON:IFP LOP:IFN LON:IFN
