#!/usr/bin/env bash
# Sequencer netlist reset test
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
netlist="$(realpath -m "${1:-$root/build/flow/results/sky130hd/nbias_sequencer/base/6_final.v}")"
work="$(realpath -m "${2:-$root/build/tb/netlist}")"
cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
mkdir -p "$work"
cd "$work"

fail() {
    echo "error: $1" >&2
    exit 1
}

[ -s "$netlist" ] || fail "no netlist $netlist; run the flow first"

# Run with zero-delay cells and with unit-delay flops
# The two orders of the clock and reset paths bracket the race between RST_N reopening the
# parked clock and RST_N clearing the flop that pump_requested samples.
total=0
for delay in zero unit; do
    defines=(-DFUNCTIONAL)
    if [ "$delay" = unit ]; then
        defines+=(-DUNIT_DELAY=#1)
    else
        defines+=(-DUNIT_DELAY=)
    fi
    echo "netlist: compiling $netlist with $delay-delay kit cells"
    iverilog -g2012 -o "netlist_$delay.vvp" -s nbias_sequencer_netlist "${defines[@]}" \
        "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$netlist" \
        "$root/tb/nbias_sequencer_checks.sv" "$root/tb/nbias_sequencer_netlist.sv" \
        2> "compile_$delay.log" || fail "iverilog failed, see $work/compile_$delay.log"
    echo "netlist: running with $delay-delay kit cells"
    vvp -n "netlist_$delay.vvp" | tee "netlist_$delay.log" | grep --line-buffered -v '^netlist_' \
        || fail "the netlist test stopped"
    count="$(sed -n 's/^netlist_failures = \([0-9][0-9]*\)$/\1/p' "netlist_$delay.log")"
    [ -n "$count" ] || fail "the netlist test printed no failures line"
    echo "netlist: $count failed checks with $delay-delay kit cells"
    total=$((total + count))
done

echo "netlist_failures = $total"
