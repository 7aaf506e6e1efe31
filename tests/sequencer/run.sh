#!/usr/bin/env bash
set -euo pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(cd "$here/../.." && pwd)"
build="$root/build/rtl"
mkdir -p "$build" "$root/build/model" "$root/build/model_bench"
rm -f "$build/sequencer.vvp" "$build/tb_sequencer.vvp" "$build/tb_sequencer.log" \
    "$root/build/model/amecolpitts.osdi" "$root/build/model_bench/short.log"

# module alone, for d_cosim
iverilog -g2012 -Wall -o "$build/sequencer.vvp" -s sequencer_cosim "$root/rtl/sequencer.sv" "$root/rtl/sequencer_cosim.sv"

iverilog -g2012 -Wall -o "$build/tb_sequencer.vvp" -s tb_sequencer \
    "$root/rtl/sequencer.sv" \
    "$here/clock_gate.sv" \
    "$here/analog_model.sv" \
    "$here/tb_sequencer.sv"

# oscillator model for the bench around it
if ! openvaf "$root/model/amecolpitts.va" -o "$root/build/model/amecolpitts.osdi" > "$root/build/model/openvaf.log" 2>&1; then
    cat "$root/build/model/openvaf.log"
    exit 1
fi

closing='^(failures = [0-9]+|unknown_outputs = [0-9]+|[0-9]+ passed, [0-9]+ failed)$'
broken=0
failures=0
unknown=0
passed=0
failed=0

# icarus bench, its closing lines summed below
vvp -n "$build/tb_sequencer.vvp" > "$build/tb_sequencer.log"
grep -Ev "$closing" "$build/tb_sequencer.log" || true
tail -n 3 "$build/tb_sequencer.log" > "$build/tb_sequencer.closing"
if sed -n 1p "$build/tb_sequencer.closing" | grep -Eq '^failures = [0-9]+$' &&
   sed -n 2p "$build/tb_sequencer.closing" | grep -Eq '^unknown_outputs = [0-9]+$' &&
   sed -n 3p "$build/tb_sequencer.closing" | grep -Eq '^[0-9]+ passed, [0-9]+ failed$'; then
    failures=$(sed -n 1p "$build/tb_sequencer.closing" | grep -Eo '[0-9]+')
    unknown=$(sed -n 2p "$build/tb_sequencer.closing" | grep -Eo '[0-9]+')
    passed=$(sed -n 3p "$build/tb_sequencer.closing" | awk '{print $1}')
    failed=$(sed -n 3p "$build/tb_sequencer.closing" | awk '{print $3}')
else
    echo "FAIL icarus bench: no closing lines"
    broken=1
    failures=1
    failed=1
fi

# the sequencer in ngspice with kit clock gates around the oscillator model
# its mid-rail outputs are failed checks, and unknown_outputs stays the Icarus figure
model_status=0
python3 "$here/model_bench.py" --set short > "$root/build/model_bench/short.log" 2>&1 || model_status=$?
cat "$root/build/model_bench/short.log"
summary="$(tail -n 1 "$root/build/model_bench/short.log")"
if [ "$model_status" -le 1 ] &&
   printf '%s\n' "$summary" | grep -Eq '^model bench checks: [0-9]+ passed, [0-9]+ failed, [0-9]+ unknown outputs$'; then
    read -r model_passed model_failed model_unknown < <(printf '%s\n' "$summary" | grep -Eo '[0-9]+' | paste -sd ' ')
    failures=$((failures + model_failed))
    passed=$((passed + model_passed))
    failed=$((failed + model_failed))
else
    echo "FAIL model bench: no result (exit $model_status)"
    broken=1
    failures=$((failures + 1))
    failed=$((failed + 1))
fi

echo "failures = $failures"
echo "unknown_outputs = $unknown"
echo "$passed passed, $failed failed"

# a bench that ran prints its failed checks as figures for the rows to judge, and one that could not run fails
if [ "$broken" -ne 0 ] || [ "$passed" -eq 0 ]; then
    echo "sequencer bench: a bench gave no result" >&2
    exit 1
fi
if [ "$failures" -ne 0 ] || [ "$unknown" -ne 0 ] || [ "$failed" -ne 0 ]; then
    echo "sequencer bench: $failed checks failed, $unknown unknown outputs" >&2
fi
