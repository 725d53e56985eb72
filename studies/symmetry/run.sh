#!/bin/sh
# The offset experiments of reports/core_symmetry.md on one extracted gilbert_core, at tt with no mismatch
set -e
netlist=${1:?usage: run.sh EXTRACTED_NETLIST OUTPUT_FOLDER [JOBS]}
out=${2:?usage: run.sh EXTRACTED_NETLIST OUTPUT_FOLDER [JOBS]}
jobs=${3:-4}
edit="env PYTHONPATH=src python3 -m elemixsizer.parasitics edit $netlist"
mkdir -p "$out/netlists"
cp "$netlist" "$out/netlists/as_extracted.spice"

# which parasitics carry the offset
$edit "$out/netlists/no_capacitance.spice" --no-capacitance
$edit "$out/netlists/no_resistance.spice" --no-resistance
$edit "$out/netlists/no_gnd_resistance.spice" --no-capacitance --no-resistance GND
$edit "$out/netlists/even_lo_to_source.spice" --even LOP:SA LON:SA --even LOP:SB LON:SB
$edit "$out/netlists/even_if_to_source.spice" --even IFP:SA IFN:SA --even IFP:SB IFN:SB

# which substrate terminals carry the resistive part
$edit "$out/netlists/quad_bulk_tied.spice" --no-capacitance --tie-bulk LOP,LON
$edit "$out/netlists/lop_bulk_tied.spice" --no-capacitance --tie-bulk LOP
$edit "$out/netlists/lon_bulk_tied.spice" --no-capacitance --tie-bulk LON
$edit "$out/netlists/pair_bulk_tied.spice" --no-capacitance --tie-bulk RFP,RFN

python3 studies/symmetry/experiment.py benches/mixer/core_offset.spice "$out"/netlists/*.spice \
    --jobs "$jobs" --out "$out/runs"
