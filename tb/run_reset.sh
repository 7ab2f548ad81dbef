#!/usr/bin/env bash
# Sequencer reset test, RTL and gates
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$work"

# The RTL instantiates kit buffers, so both views need the kit's models.
for view in rtl gates; do
    case $view in
        rtl) source_file=$root/rtl/lubsr6_sequencer.sv ;;
        gates) source_file=$root/build/synth/lubsr6_sequencer.v ;;
    esac
    test -s "$source_file" || { echo "run_reset: missing $source_file" >&2; exit 1; }
    echo "run_reset: $view" >&2
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s tb_sequencer_reset \
        -o "$work/reset_$view.vvp" "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" \
        "$root/tb/tb_sequencer_reset.sv" "$source_file"
    vvp -n "$work/reset_$view.vvp" > "$work/reset_$view.log" 2>&1 || true
    line=$(grep -E '^unknown_outputs = [0-9]+$' "$work/reset_$view.log" | tail -1) || true
    if [ -z "$line" ]; then
        echo "run_reset: no result line from the $view run" >&2
        exit 1
    fi
    echo "$line"
done
