#!/usr/bin/env bash
# The first-cut mixer deck at the seven corners of the specification, two at a time
set -euo pipefail
cd "$(dirname "$0")"
printf '%s\n' "tt 27" "tt -40" "tt 85" "ss -40" "ss 85" "ff -40" "ff 85" |
  xargs -P 2 -L 1 sh -c './run.sh mixer_lo_on.sp "$0" "$1" > /dev/null'
printf '| Corner | Temp (C) | IF at 5 MHz (V) | Gain (dB) | Mean supply current (mA) | Mean node A (V) | Mean IFP (V) |\n|---|---|---|---|---|---|---|\n'
for pair in "tt 27" "tt -40" "tt 85" "ss -40" "ss 85" "ff -40" "ff 85"; do
  set -- $pair
  out=../../build/first_cut/mixer_lo_on_$1_$2/ngspice.out
  awk -v corner="$1" -v temp="$2" '
    /^idd0 / {idd = -$3 * 1e3} /^vsa0 / {va = $3} /^vifp0 / {vif = $3}
    /^ 1 +5e\+06/ {amp = $3}
    END {
      if (amp == "" || idd == "") { print "corners: no figures in " FILENAME > "/dev/stderr"; exit 1 }
      printf "| %s | %s | %.4f | %.1f | %.3f | %.3f | %.3f |\n", corner, temp, amp, 20 * log(amp / 0.01) / log(10), idd, va, vif
    }' "$out"
done
