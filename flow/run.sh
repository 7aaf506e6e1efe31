#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/sequencer/base
reports=$work/reports/sky130hd/sequencer/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
    echo "flow: $*" >&2
    exit 1
}

rm -rf "$work"
mkdir -p "$work"

# flow
if ! /usr/bin/time -f '%e %U %S' -o "$work/time.txt" \
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    > "$work/make.log" 2>&1; then
    tail -n 40 "$work/make.log" >&2
    fail "the flow failed, see $work/make.log"
fi
read -r wall user sys < "$work/time.txt"
echo "flow: wall ${wall} s, cpu $(echo "$user + $sys" | bc) s" >&2

for file in 6_final.odb 6_final.spef 6_final.gds; do
    [[ -s $results/$file ]] || fail "$file is missing"
done

# drc count from the detailed router's final report, which is empty when clean, so its log must agree
drc_report=$reports/5_route_drc.rpt
route_log=$work/logs/sky130hd/sequencer/base/5_2_route.log
[[ -f $drc_report ]] || fail "5_route_drc.rpt is missing"
grep -q 'DRT-0198' "$route_log" || fail "detailed routing did not complete, see $route_log"
drc=$(grep -c 'violation type' "$drc_report" || true)
logged=$(grep 'Number of violations' "$route_log" | tail -n 1 | sed -E 's/.*= *([0-9]+)\.?$/\1/')
[[ $drc =~ ^[0-9]+$ && $logged =~ ^[0-9]+$ ]] || fail "cannot count violations in $drc_report or $route_log"
[[ $drc == "$logged" ]] || fail "$drc violations in $drc_report, $logged in $route_log"

# slack, one corner loaded at a time
declare -A slack
for corner in slow fast; do
    case $corner in
        slow) corner_lib=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) corner_lib=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    log=$work/slack_$corner.log
    if ! CORNER_LIB=$corner_lib RESULTS=$results SEQUENCER_SDC=$root/flow/sequencer.sdc \
        openroad -no_init -no_splash -exit "$root/flow/slack.tcl" > "$log" 2>&1; then
        fail "timing at $corner failed, see $log"
    fi
    grep -q -E '^\[(ERROR|WARNING)' "$log" && fail "timing at $corner reported errors or warnings, see $log"
    for side in max min; do
        value=$(awk -v side="$side" '$1 == "worst" && $2 == "slack" && $3 == side { print $4 }' "$log")
        [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no $side slack at $corner in $log"
        slack[$corner,$side]=$value
    done
done

echo "drc_violations = $drc"
echo "setup_slack_slow_ns = ${slack[slow,max]}"
echo "hold_slack_slow_ns = ${slack[slow,min]}"
echo "setup_slack_fast_ns = ${slack[fast,max]}"
echo "hold_slack_fast_ns = ${slack[fast,min]}"
