#!/usr/bin/env bash
# The OTA benches at ss and -40 C, at 3.0 V and 3.6 V, a study outside signoff.
# It reruns the ss decks that `signoff run signoff/ota.toml` last wrote, with
# only the temperature and the supply changed, and prints each run's figures.
set -euo pipefail
cd "$(dirname "$0")/.."
source_dir=build/signoff/ota/spec
out=${1:-build/study/ota_cold_ss}
cells="ota_v1 ota_i2 ota_v3 ota_i4 ota_v5"
export PDK=ihp-sg13g2

for cell in $cells; do
    [ -f "$source_dir/$cell/ss/run.sp" ] || { echo "no $source_dir/$cell/ss/run.sp; run signoff run signoff/ota.toml first"; exit 1; }
done

for vdd in 3.0 3.6; do
    for cell in $cells; do
        run="$out/$cell-$vdd"
        rm -rf "$run"
        mkdir -p "$run"
        cp "$source_dir/$cell/ss/run.sp" "$source_dir/$cell/ss/cells.spice" "$run/"
        cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
        sed -i -e 's/^\.temp 85$/.temp -40/' -e "s/^\.param vdd=3\.0$/.param vdd=$vdd/" "$run/run.sp"
        grep -qx '.temp -40' "$run/run.sp" && grep -qx ".param vdd=$vdd" "$run/run.sp" \
            || { echo "$run/run.sp: temperature or supply line not found"; exit 1; }
        (cd "$run" && ngspice -b run.sp > run.log 2>&1) &
    done
    wait
    for cell in $cells; do
        run="$out/$cell-$vdd"
        SIGNOFF_DIR="$run" SIGNOFF_VDD=$vdd SIGNOFF_TEMP=-40 python3 -m misolt.measure.ota "$cell" > "$run/figures.txt"
        echo "$cell ss -40 C $vdd V: $(grep -E '^(dc_gain_db|swing_drop_db|pm_light_deg|pm_heavy_deg|x_white|sat_margin_v) ' "$run/figures.txt" | tr '\n' ' ')"
    done
done
