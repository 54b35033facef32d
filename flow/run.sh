#!/usr/bin/env bash
# Sequencer flow

set -euo pipefail
shopt -s inherit_errexit

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
results=$run/results/sky130hd/nbias_sequencer/base
reports=$run/reports/sky130hd/nbias_sequencer/base
logs=$run/logs/sky130hd/nbias_sequencer/base
typical_library=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

fail() {
    echo "error: $*" >&2
    exit 1
}

# Read one number from a report
# Print the last match of an extended regular expression's first group, or fail.
read_number() {
    local file=$1 pattern=$2 value
    [[ -s $file ]] || fail "missing report $file"
    value=$(sed -nE "s/$pattern/\1/p" "$file" | tail -n 1)
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no '$pattern' in $file"
    echo "$value"
}

# Start from an empty run folder
rm -rf "$run/results" "$run/reports" "$run/logs" "$run/objects" "$run/tmp"
mkdir -p "$run/tmp"
stamp=$run/tmp/start
touch "$stamp"

# Keep every tool's files in the run folder
# make runs from here, because the final report deletes a file in the working folder.
cd "$run"
export PYTHONDONTWRITEBYTECODE=1
export TMPDIR=$run/tmp
export XDG_RUNTIME_DIR=$run/tmp

# Run the stock flow on 2 cores
echo "flow: sequencer into $run"
make --file="$FLOW_HOME/Makefile" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" NUM_CORES=2 \
    OPENROAD_EXE="$(command -v openroad)" OPENSTA_EXE="$(command -v sta)" \
    YOSYS_EXE="$(command -v yosys)" finish 2>&1 \
    | tee "$run/flow.log" | awk '/^Running .*, stage /{print "flow: " $NF; fflush()}' \
    || fail "the flow stopped, see $run/flow.log"
[[ -s $results/6_final.odb && -s $results/6_final.gds ]] || fail "the flow wrote no final layout"

# Report power at typical
echo "flow: power at typical"
RESULTS_DIR=$results REPORTS_DIR=$reports TYPICAL_LIBRARY=$typical_library \
    openroad -no_init -exit "$root/flow/power.tcl" > "$logs/7_power.log" 2>&1 \
    || fail "the power report stopped, see $logs/7_power.log"
grep -E '^(clock path|hold|powerdown):' "$logs/7_power.log" | sed 's/^/flow: /'

# Simulate the final netlist with the kit's cell models
# RST_N pulses from settled hold at every point of the cycle, with the shared timing checks.
echo "flow: netlist reset test"
bash "$root/tb/netlist.sh" "$results/6_final.v" "$run/netlist" > "$logs/8_netlist.log" 2>&1 \
    || fail "the netlist reset test stopped, see $logs/8_netlist.log"
netlist_failures=$(read_number "$logs/8_netlist.log" '^netlist_failures = ([0-9]+)$')
echo "flow: netlist reset test, $netlist_failures failed checks"

# Check that nothing was written beside the kit or the flow
changed=$(find "$FLOW_HOME" "$PDK_ROOT" -xdev -newer "$stamp" -print -quit)
[[ -z $changed ]] || fail "the flow wrote $changed"

# Count routing and electrical violations
drc_report=$reports/5_route_drc.rpt
[[ -f $drc_report ]] || fail "missing report $drc_report"
[[ -f $reports/drt_antennas.log ]] || fail "missing report $reports/drt_antennas.log"
drc=$(grep -c 'violation type' "$drc_report" || true)
drc_log=$(read_number "$logs/5_2_route.log" '.*DRT-0199\][^=]*= *([0-9]+)\..*')
[[ $drc -eq $drc_log ]] || fail "the DRC report lists $drc violations and the router's log $drc_log"
antenna_nets=$(read_number "$logs/5_2_route.log" '.*ANT-0002\] Found ([0-9]+) net violations.*')
antenna_pins=$(read_number "$logs/5_2_route.log" '.*ANT-0001\] Found ([0-9]+) pin violations.*')
slew=$(read_number "$reports/6_finish.rpt" '^max slew violation count ([0-9]+)')
capacitance=$(read_number "$reports/6_finish.rpt" '^max cap violation count ([0-9]+)')
fanout=$(read_number "$reports/6_finish.rpt" '^max fanout violation count ([0-9]+)')
echo "flow: $drc DRC, $antenna_nets antenna nets, $antenna_pins antenna pins," \
    "$slew slew, $capacitance capacitance, $fanout fanout"

# Read the worst slack of each corner
slack() {
    local value
    value=$(read_number "$reports/6_corner_slack.rpt" "^$1 $2 (\S+)$")
    awk -v slack="$value" 'BEGIN { exit !(slack > -1e6 && slack < 1e6) }' \
        || fail "$1 $2 slack $value is unbounded"
    echo "$value"
}
for corner in slow fast; do
    setup=$(slack $corner setup)
    hold=$(slack $corner hold)
    echo "flow: $corner setup $setup ns, hold $hold ns"
    declare "slack_$corner=$(awk -v a="$setup" -v b="$hold" 'BEGIN { print (a < b) ? a : b }')"
done

# Read the die and its cells
units=$(read_number "$results/6_final.def" '^UNITS DISTANCE MICRONS ([0-9]+) ;$')
die=$(sed -nE 's/^DIEAREA \( 0 0 \) \( ([0-9]+) ([0-9]+) \) ;$/\1 \2/p' "$results/6_final.def")
[[ -n $die ]] || fail "no die area in $results/6_final.def"
cells=$(read_number "$logs/6_report.log" '^ *Total +([0-9]+) .*')
physical=$(awk '/^ *(Fill|Tap) cell /{count += $3} END {print count + 0}' "$logs/6_report.log")

# Read the typical supply current of each settled mode
# Divide the power by the typical library's 1.80 V.
hold_power=$(read_number "$reports/6_power_typical.rpt" '^hold total (\S+) W$')
powerdown_power=$(read_number "$reports/6_power_typical.rpt" '^powerdown total (\S+) W$')

# Print the figures
awk -v die="$die" -v units="$units" 'BEGIN { split(die, size, " ");
    printf "die_width_um = %.2f\ndie_height_um = %.2f\n", size[1] / units, size[2] / units }'
echo "cells = $((cells - physical))"
echo "violations = $((drc + antenna_nets + antenna_pins + slew + capacitance + fanout))"
echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
awk -v power="$hold_power" 'BEGIN { printf "idd_hold_na = %.3f\n", power / 1.8 * 1e9 }'
awk -v power="$powerdown_power" 'BEGIN { printf "idd_powerdown_na = %.3f\n", power / 1.8 * 1e9 }'
echo "netlist_failures = $netlist_failures"
