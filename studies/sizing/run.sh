#!/usr/bin/env bash
# Runs one sizing attempt at one corner and tone level: run.sh ATTEMPT CORNER TEMP LEVEL_DBM
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
attempt=$1; corner=$2; temp=$3; level=$4
circuit=mixer.sp
case $attempt in X) circuit=mixer_lo.sp ;; esac
pdk=${PDK_ROOT:?must name the folder that holds sky130A}
run=$here/../../build/sizing/${attempt}_${corner}_${temp}_${level}
mkdir -p "$run"
cp "$pdk/sky130A/libs.tech/ngspice/spinit" "$run/.spiceinit"
cp "$here/attempts/$attempt.sp" "$run/attempt.sp"
cp "$here/$circuit" "$run/circuit.sp"
sed "s/tone_dbm=-40 /tone_dbm=$level /" "$here/conv.sp" > "$run/conv.sp"
{
  echo "* sizing attempt $attempt at $corner, $temp C, $level dBm a tone"
  echo ".lib \"$pdk/sky130A/libs.tech/combined/sky130.lib.spice\" $corner"
  echo ".temp $temp"
  echo ".include conv.sp"
} > "$run/deck.sp"
cd "$run"
OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.out 2>&1
python3 "$here/analyse.py" upper.txt | sed "s/^upper.txt/$attempt $corner $temp $level/"
