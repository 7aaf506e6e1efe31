#!/usr/bin/env bash
set -euo pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(cd "$here/../.." && pwd)"
build="$root/build/rtl"
mkdir -p "$build"
rm -f "$build/sequencer.vvp" "$build/tb_sequencer.vvp" "$build/tb_sequencer.log"

# module alone, for d_cosim
iverilog -g2012 -Wall -o "$build/sequencer.vvp" -s sequencer_cosim "$root/rtl/sequencer.sv" "$root/rtl/sequencer_cosim.sv"

iverilog -g2012 -Wall -o "$build/tb_sequencer.vvp" -s tb_sequencer \
    "$root/rtl/sequencer.sv" \
    "$here/clock_gate.sv" \
    "$here/analog_model.sv" \
    "$here/tb_sequencer.sv"

vvp -n "$build/tb_sequencer.vvp" | tee "$build/tb_sequencer.log"

# closing lines
closing="$(tail -n 3 "$build/tb_sequencer.log")"
if ! printf '%s\n' "$closing" | sed -n 1p | grep -Eq '^failures = 0$' ||
   ! printf '%s\n' "$closing" | sed -n 2p | grep -Eq '^unknown_outputs = 0$' ||
   ! printf '%s\n' "$closing" | sed -n 3p | grep -Eq '^[1-9][0-9]* passed, 0 failed$'; then
    echo "sequencer bench: failed or no closing line" >&2
    exit 1
fi
