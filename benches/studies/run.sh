#!/usr/bin/env bash
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=${1:-$root/build/studies}
spiceinit=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/ngspice/.spiceinit

command -v ngspice >/dev/null || { echo "ngspice not found" >&2; exit 1; }
[ -f "$spiceinit" ] || { echo "missing $spiceinit" >&2; exit 1; }

# FIGURES EACH DECK MUST PRINT
declare -A figures
figures[case1_rc_line]="
case1_rppd_kit_rdc_kohm case1_rhigh_kit_rdc_kohm
case1_rppd_kit_cbody_ff case1_rppd_sections_cbody_ff
case1_rhigh_kit_cbody_ff case1_rhigh_sections_cbody_ff
case1_rppd_kit_rp_kohm case1_rppd_sec20_rp_kohm case1_rppd_sec40_rp_kohm
case1_rppd_kit_cin_ff case1_rppd_sec40_cin_ff
case1_rhigh_kit_rp_kohm case1_rhigh_sec20_rp_kohm case1_rhigh_sec40_rp_kohm
case1_rhigh_kit_cin_ff case1_rhigh_sec40_cin_ff
case1_cell_single_rdc_kohm case1_cell_chain_rdc_kohm case1_cell_single_rp_kohm case1_cell_chain_rp_kohm"
figures[case2_sd_reference]="
case2_sd_off_m40c_v case2_sd_off_27c_v case2_sd_off_85c_v
case2_supply_m40c_ua case2_supply_27c_ua case2_supply_85c_ua
case2_shift_m40c_v case2_shift_85c_v"
figures[case3_sd_charging]="
case3_feed_v_1us case3_feed_t_2v376_ns
case3_divider_v_1us case3_divider_t_2v376_ns"

number='[-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?'

for deck in case1_rc_line case2_sd_reference case3_sd_charging; do
    folder=$out/$deck
    rm -rf "$folder"
    mkdir -p "$folder"
    cp "$here/$deck.sp" "$folder/"

    # The kit init names the kit through $PDK, which points at another kit here.
    sed 's/\$PDK\b/ihp-sg13g2/g' "$spiceinit" > "$folder/.spiceinit"

    if ! (cd "$folder" && ngspice -b "$deck.sp" > ngspice.log 2>&1); then
        echo "$deck: ngspice failed, see $folder/ngspice.log" >&2
        exit 1
    fi
    if grep -qi '^error' "$folder/ngspice.log"; then
        echo "$deck: ngspice reported an error, see $folder/ngspice.log" >&2
        exit 1
    fi

    for name in ${figures[$deck]}; do
        line=$(grep -E "^$name = " "$folder/ngspice.log" || true)
        if [ "$(printf '%s' "$line" | grep -c .)" != 1 ]; then
            echo "$deck: figure $name missing or repeated" >&2
            exit 1
        fi
        value=${line#"$name = "}
        if ! [[ $value =~ ^$number$ ]]; then
            echo "$deck: figure $name is not a number: $value" >&2
            exit 1
        fi
        echo "$name = $value"
    done
done
