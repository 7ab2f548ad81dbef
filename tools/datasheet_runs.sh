#!/usr/bin/env bash
# Datasheet sweeps
set -euo pipefail
cd "$(dirname "$0")/.."

config=signoff/lubsr6.toml
out=build/datasheet
corners="tt_27C_1v80 ss_0C_1v62 ff_70C_1v98 sf_0C_1v62 fs_70C_1v62"
rm -rf "$out"
mkdir -p "$out"

# run one bench at one corner, nominal devices; extra arguments go to signoff
run() {
    local bench=$1 corner=$2
    shift 2
    echo "datasheet: $bench at $corner $*" >&2
    if ! signoff sim "$config" "$bench" --corner "$corner" --samples 0 \
            --out "$out/$bench.$corner" "$@" > "$out/$bench.$corner.log" 2>&1; then
        echo "datasheet: $bench at $corner failed, see $out/$bench.$corner.log" >&2
        exit 1
    fi
}

# butterflies at the corner where each margin is least
butterflies() {
    run rsnm sf_0C_1v62 --at vdd=1.62
    run wsnm sf_0C_1v62 --at vdd=1.62
    run hsnm sf_0C_1v62 --at vdd=1.62
}

# 'butterflies' as argument reruns only those
if [ "${1:-}" = butterflies ]; then
    butterflies
    python3 tools/datasheet_plots.py --collect-butterflies "$out"
    exit 0
fi

# Access time against supply: each call runs its three supplies side by side,
# about 8 GB, so the corners go one after another.
for corner in $corners; do
    run read "$corner" --at vdd=1.62,1.8,1.98
done

# retention current against temperature at the fast and typical corners
run sleep ff_70C_1v98 --at temp=0,27,70
run sleep tt_27C_1v80 --at temp=0,27,70

# word-line levels of the four trim codes
for corner in $corners; do
    run rail "$corner"
done

butterflies
python3 tools/datasheet_plots.py --collect "$out"
