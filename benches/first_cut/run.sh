#!/usr/bin/env bash
# Runs a deck of this folder on the committed mixer netlist: run.sh [DECK] [CORNER] [TEMP] [SEED]
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
deck=${1:-devices_tt.sp}
corner=${2:-tt}
temp=${3:-27}
seed=${4:-}
pdk=${PDK_ROOT:?must name the folder that holds sky130A}
run=$root/build/first_cut/${deck%.sp}_${corner}_${temp}${seed:+_seed$seed}
mkdir -p "$run"
cp "$pdk/sky130A/libs.tech/ngspice/spinit" "$run/.spiceinit"
# the mismatch draw follows the seed, which ngspice takes before it reads the deck
[ -z "$seed" ] || echo "set rndseed=$seed" >> "$run/.spiceinit"
{
  echo "* first-cut run of $deck at $corner, $temp C"
  echo ".lib \"$pdk/sky130A/libs.tech/combined/sky130.lib.spice\" $corner"
  echo ".temp $temp"
  echo ".include \"$root/design/gilbert_mixer/gilbert_mixer.spice\""
  echo ".include \"$root/benches/first_cut/$deck\""
} > "$run/deck.sp"
cd "$run"
OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.out 2>&1
grep -E "^(idd0|vsa0|vifp0|vdc) |^ 1 +5e\+06|^i\(vdd\)|^v\(" ngspice.out
