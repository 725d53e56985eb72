#!/bin/bash
# One sizing of the block: its views, the core drawn and extracted, and conv and dc on the schematic
# and with the extracted core through the assembly.
#   bash studies/postlayout/attempt.sh OUT [NAME.KEY=VALUE ...]
# Each edit changes one entry of a copy of SIZES (default design/gilbert_mixer/sizes.yaml), for
# example M7.w=3.0 or RL1.l=23.5. CORNERS (default all seven) and JOBS (ngspice runs at a time,
# default 3) can be set, and DECKS names the schematic runs of signoff sim that the assembly starts
# from (default OUT/decks, made from the committed benches). SCHEMATIC=only leaves out the layout and
# the extracted runs. LOOP=1 adds the amplifier probe and its loop gain at CORNERS, SAMPLES=N dc over
# N mismatch samples at tt, and STARTUP=1 the supply ramp at tt, ss_cold and ff_hot, all on the schematic.
set -euo pipefail

out=$(realpath -m "$1")
shift
corners=${CORNERS:-tt,tt_cold,tt_hot,ss_cold,ss_hot,ff_cold,ff_hot}
jobs=${JOBS:-3}
root=$(cd "$(dirname "$0")/../.." && pwd)
decks=$(realpath -m "${DECKS:-$out/decks}")
magicrc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc

cd "$root"
rm -rf "$out"
mkdir -p "$out"
if [ ! -d "$decks/spec" ]; then
    signoff sim signoff/gilbert_mixer.toml conv dc --schematic --corner "$corners" -j "$jobs" --out "$decks" > "$out/decks.txt"
fi

# the sizes with the edits, then views and netlist
.venv/bin/python - "${SIZES:-design/gilbert_mixer/sizes.yaml}" "$out/sizes.yaml" "$@" <<'EDIT'
import sys
import yaml

source, target, *edits = sys.argv[1:]
sizes = yaml.safe_load(open(source))
for edit in edits:
    path, _, value = edit.partition("=")
    name, _, key = path.partition(".")
    entry = sizes.get(name) or sizes["transistors"].get(name) or sizes["resistors"].get(name)
    if not value or entry is None or key not in entry:
        sys.exit(f"attempt: '{edit}' names no entry of the sizes")
    entry[key] = yaml.safe_load(value)
yaml.safe_dump(sizes, open(target, "w"), sort_keys=False)
EDIT
make -s views SIZES="$out/sizes.yaml" VIEWS="$out/views" > "$out/views.log"

python3 studies/postlayout/assemble.py conv dc --corner "$corners" --cells "$out/views/gilbert_mixer.spice" \
    --decks "$decks" --out "$out/schematic" --jobs "$jobs" > "$out/schematic.txt"

# probes of the amplifier and the loop
probes=studies/probes/amplifier.toml
if [ -n "${LOOP:-}" ]; then
    signoff sim $probes amp --schematic -D views="$out/views" --corner "$corners" -j "$jobs" --out "$out/probe" > "$out/probe.txt"
    python3 studies/probes/loop_gain.py "$out/probe" --out "$out/loop" > "$out/loop.txt"
fi
if [ -n "${SAMPLES:-}" ]; then
    signoff sim $probes dc --schematic -D views="$out/views" --corner tt --samples "$SAMPLES" -j "$jobs" \
        --out "$out/samples" > "$out/samples.txt"
    python3 studies/postlayout/samples.py "$out/samples" dc > "$out/samples.md"
fi
if [ -n "${STARTUP:-}" ]; then
    signoff sim $probes startup nodeset --schematic -D views="$out/views" --corner tt,ss_cold,ff_hot -j "$jobs" \
        --out "$out/startup" > "$out/startup.txt"
fi
if [ "${SCHEMATIC:-}" = only ]; then
    exit 0
fi

# layout and extraction in a tree of the attempt's own, since the scripts write build/ where they run
mkdir -p "$out/signoff" "$out/design/gilbert_mixer"
cp signoff/gilbert_mixer.toml signoff/gilbert_mixer.limits.toml "$out/signoff/"
cp "$out/views/gilbert_mixer.spice" "$out/design/gilbert_mixer/"
(
    cd "$out"
    magic -dnull -noconsole -rcfile "$magicrc" views/devices.tcl < /dev/null > magic.log 2>&1
    "$PYTHON_EXE" views/place.py > place.log
    signoff extract signoff/gilbert_mixer.toml gilbert_core > extract.log
)
PYTHONPATH=src .venv/bin/python -m elemixsizer.parasitics reduce "$out/build/extracted/gilbert_core.spice" \
    "$out/core.spice" --fraction 0.01

python3 studies/postlayout/assemble.py conv dc --corner "$corners" --cells "$out/views/gilbert_mixer.spice" \
    --core "$out/core.spice" --decks "$decks" --out "$out/extracted" --jobs "$jobs" > "$out/extracted.txt"
