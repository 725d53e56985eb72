#!/usr/bin/env bash
# The first-cut mixer deck with the kit's mismatch at tt (tt_mm), seeds 1 to N, two at a time
set -euo pipefail
cd "$(dirname "$0")"
count=${1:-20}
seq 1 "$count" | xargs -P 2 -I{} sh -c './run.sh mixer_lo_on.sp tt_mm 27 {} > /dev/null'
printf '| Seed | IF at 5 MHz (V) | Gain (dB) | Mean supply current (mA) | Mean IFP (V) | Quad current a side (mA) |\n|---|---|---|---|---|---|\n'
for seed in $(seq 1 "$count"); do
  awk -v seed="$seed" '
    /^idd0 / {idd = -$3 * 1e3} /^vifp0 / {vif = $3}
    /^ 1 +5e\+06/ {amp = $3}
    END {
      if (amp == "" || idd == "" || vif == "") { print "mismatch: no figures in " FILENAME > "/dev/stderr"; exit 1 }
      printf "| %d | %.4f | %.1f | %.3f | %.3f | %.3f |\n", seed, amp, 20 * log(amp / 0.01) / log(10), idd, vif, (1.5 - vif) / 1.6
    }' "../../build/first_cut/mixer_lo_on_tt_mm_27_seed$seed/ngspice.out"
done
