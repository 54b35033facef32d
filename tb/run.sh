#!/usr/bin/env bash
# Sequencer bench and reset test
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/tb}"
params="$(realpath -m "${NBIAS_PARAMS:-$root/model/params/tt.params}")"
mkdir -p "$work"
cd "$work"

fail() {
    echo "error: $1" >&2
    exit 1
}

# Compile the reset test and the bench
echo "compiling the reset test into $work/reset.vvp"
iverilog -g2012 -Wall -o reset.vvp -s nbias_sequencer_reset \
    "$root/rtl/nbias_sequencer.sv" "$root/tb/nbias_sequencer_checks.sv" "$root/tb/nbias_sequencer_reset.sv"
echo "compiling the bench into $work/bench.vvp"
iverilog -g2012 -Wall -o bench.vvp -s nbias_sequencer_tb \
    "$root/rtl/nbias_sequencer.sv" "$root/model/nbias_model.sv" \
    "$root/tb/nbias_sequencer_checks.sv" "$root/tb/nbias_sequencer_tb.sv"

# Run the reset test
# The figure lines of both simulations are held back and printed once at the end.
echo "running the reset test"
vvp -n reset.vvp | tee reset.log | grep --line-buffered -v '^unknown_outputs = \|^failures = ' \
    || fail "the reset test stopped"
reset_failures="$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' reset.log)"
unknown_outputs="$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' reset.log)"
[ -n "$reset_failures" ] || fail "the reset test printed no failures line"
[ -n "$unknown_outputs" ] || fail "the reset test printed no unknown_outputs line"

# Run the bench around the model
echo "running the bench with $params"
[ -s "$params" ] || fail "no parameter file $params"
vvp -n bench.vvp "+nbias_params=$params" | tee bench.log | grep --line-buffered -v '^failures = ' \
    || fail "the bench stopped"
bench_failures="$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' bench.log)"
[ -n "$bench_failures" ] || fail "the bench printed no failures line"

# Run the load range cases at fast and slow
# The smallest and largest stated wells and the missing reference, on the model bench's
# parameters at fast, where a wake takes the fewest cycles before its first skip, and at slow.
corner_failures=0
for corner in fast slow; do
    corner_params="$root/model/params/$corner.params"
    [ -s "$corner_params" ] || fail "no parameter file $corner_params"
    echo "running the load range cases with $corner_params"
    vvp -n bench.vvp "+nbias_params=$corner_params" +only_loads | tee "bench_$corner.log" \
        | grep --line-buffered -v '^failures = ' || fail "the bench stopped at $corner"
    count="$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "bench_$corner.log")"
    [ -n "$count" ] || fail "the bench at $corner printed no failures line"
    corner_failures=$((corner_failures + count))
done

# Print the figures
# failures counts the failed checks of every simulation.
echo "bench: $bench_failures failed checks, $corner_failures more at fast and slow;" \
    "reset test: $reset_failures failed checks, $unknown_outputs unknown outputs"
echo "failures = $((bench_failures + corner_failures + reset_failures))"
echo "unknown_outputs = $unknown_outputs"
