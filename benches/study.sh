#!/usr/bin/env bash
# Runs the unit-cell stress, cv and settle benches on one study description at every corner, in a build of its own.
set -euo pipefail
cd "$(dirname "$0")/.."

[ $# -ge 1 ] || { echo "usage: benches/study.sh designs/study/NAME.toml [CORES]" >&2; exit 2; }
design=$1
cores=${2:-4}
name=$(basename "$design" .toml)
out=build/study/$name
rm -rf "$out"
mkdir -p "$out"

# BUILD, EXTRACTION AND WELLS
make build DESIGN="$design" OUT="$out" > "$out/build.txt"

# BENCHES ON THE EXTRACTED CELL
# The decks hold the description's SD_OFF as a .param, and a study's own level goes in with --at.
sd_off=$(.venv/bin/python -c "import sys, tomllib; print(tomllib.load(open(sys.argv[1], 'rb'))['bias']['sd_off'])" "$design")
# signoff exits non-zero when a row is missed, which is a result here, so its figures are checked instead.
signoff sim -D build="$out" --out "$out/runs" -j "$cores" --at sd_off="$sd_off" signoff/dtc8.toml \
    stress_cell cell_cv cell_settle > "$out/signoff.txt" 2>&1 || true
grep -h "^stress_cell \|^cell_cv \|^cell_settle \|^row " "$out/signoff.txt" > "$out/figures.txt" || true
cat "$out/figures.txt"
[ "$(grep -c "^stress_cell " "$out/figures.txt")" -eq 5 ] || { echo "stress_cell did not give five corners" >&2; exit 1; }
[ "$(grep -c "^cell_cv " "$out/figures.txt")" -eq 5 ] || { echo "cell_cv did not give five corners" >&2; exit 1; }
[ "$(grep -c "^cell_settle " "$out/figures.txt")" -eq 5 ] || { echo "cell_settle did not give five corners" >&2; exit 1; }
