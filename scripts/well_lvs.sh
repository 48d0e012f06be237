#!/usr/bin/env bash
set -euo pipefail

build=${1:-build}
python=${PYTHON:-.venv/bin/python}

fail() {
    echo "well_lvs: $*" >&2
    exit 1
}

# THE CELL, FROM THE BUILD'S CELL REGISTRY
[[ -f $build/cells.mk ]] || fail "missing $build/cells.mk"
cell=$(sed -n "s/^WELL_CELL := //p" "$build/cells.mk")
[[ -n $cell ]] || fail "no WELL_CELL in $build/cells.mk"
layout=$build/gds/$cell.gds
schematic=$build/netlist/$cell.spice
run=$build/lvs/$cell

# INPUTS AND TOOLS
[[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set"
deck=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
for file in "$deck" "$layout" "$schematic"; do
    [[ -f $file ]] || fail "missing $file"
done
for tool in "$python" klayout; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done
"$python" -c "import klayout.db" || fail "$python has no klayout.db"

# KIT DECK
rm -rf "$run"
mkdir -p "$run"
start=$SECONDS
# The deck cannot name the isolbox tub (IHP-Open-PDK issue 875), so the ring port never gets its
# label and strict port mode always fails. Ports are checked below instead, with that one exception.
if ! "$python" "$deck" --layout="$layout" --netlist="$schematic" --topcell="$cell" --run_mode=deep \
        --run_dir="$run" --ignore_top_ports_mismatch >"$run/deck.out" 2>&1; then
    tail -n 20 "$run/deck.out" >&2
    fail "run_lvs.py failed, see $run/deck.out"
fi
log=$run/$cell.log
[[ -f $log ]] || fail "deck wrote no $log"
if ! grep -q "INFO : Congratulations! Netlists match." "$log" || grep -q "ERROR : Netlists don't match" "$log"; then
    fail "netlists do not match, see $log and $run/$cell.lvsdb"
fi

# PORT NAMES
"$python" - "$run/$cell.lvsdb" "$cell" <<'EOF' || fail "port check failed on $run/$cell.lvsdb"
import sys

import klayout.db as db

report, cell = sys.argv[1:]
lvs = db.LayoutVsSchematic()
lvs.read(report)
xref = lvs.xref()
pairs = [pair for pair in xref.each_circuit_pair() if pair.first() and pair.first().name == cell]
if len(pairs) != 1 or pairs[0].second() is None:
    sys.exit("no schematic circuit paired with layout cell %s" % cell)
pair = pairs[0]
partner = {net.second().name: net.first() for net in xref.each_net_pair(pair) if net.second() and net.first()}
schematic = pair.second()
failures = []
for pin in schematic.each_pin():
    net = schematic.net_for_pin(pin)
    found = partner.get(net.name)
    tub = any(terminal.terminal_def().name == "I" and "ISOLBOX" in terminal.device().device_class().name.upper()
              for terminal in net.each_terminal())
    if found is None:
        failures.append("%s has no layout net" % net.name)
    elif found.name.upper() == net.name.upper():
        print("port %s matched by name" % net.name)
    elif tub and found.name.startswith("$"):
        print("port %s matched on the isolbox tub %s, which the deck cannot name" % (net.name, found.expanded_name()))
    else:
        failures.append("%s is matched to layout net %s" % (net.name, found.expanded_name()))
if not list(schematic.each_pin()):
    failures.append("schematic %s has no ports" % schematic.name)
for failure in failures:
    print("port mismatch: %s" % failure, file=sys.stderr)
sys.exit(1 if failures else 0)
EOF

echo "well_lvs: $cell netlists match, $((SECONDS - start)) s, run folder $run"
