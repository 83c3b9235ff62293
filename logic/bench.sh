#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
netlist=${1:-$root/build/seq/gain_sequencer.v}
work=${SIGNOFF_DIR:-$root/build/seq}/bench
cells=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog

fail() { echo "sequencer bench: $*" >&2; exit 1; }

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || fail "missing tool $tool"
done
for file in "$root/rtl/gain_sequencer.sv" "$netlist" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
    test -s "$file" || fail "missing $file"
done
mkdir -p "$work"

# The kit's functional models, with a unit delay in each flip-flop.
gate_level="-DFUNCTIONAL -DUNIT_DELAY=#1 $netlist $cells/primitives.v $cells/sky130_fd_sc_hd.v"

# Runs one testbench on one view and prints the figure that it reports.
run() {
    view=$1 bench=$2 figure=$3
    shift 3
    log=$work/${view}_$bench.log
    iverilog -g2012 -o "$work/${view}_$bench.vvp" "$root/logic/$bench.sv" "$@" >"$log" 2>&1 \
        || { cat "$log" >&2; fail "$bench does not compile on the $view"; }
    vvp -n "$work/${view}_$bench.vvp" >>"$log" 2>&1 \
        || { cat "$log" >&2; fail "$bench stopped on the $view"; }
    value=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$log")
    [ "$(echo "$value" | wc -w)" -eq 1 ] || { cat "$log" >&2; fail "no single $figure from $bench on the $view"; }
    grep '^mismatch\|^unknown output' "$log" | head -n 20 >&2 || true
    echo "$value"
}

# SELF-CHECKING BENCH
rtl_failures=$(run rtl gain_sequencer_tb failures "$root/rtl/gain_sequencer.sv")
gate_failures=$(run netlist gain_sequencer_tb failures $gate_level)

# RESET TEST
rtl_unknown=$(run rtl gain_sequencer_reset_tb unknown_outputs "$root/rtl/gain_sequencer.sv")
gate_unknown=$(run netlist gain_sequencer_reset_tb unknown_outputs $gate_level)

echo "self-checking bench: $rtl_failures failures on the RTL, $gate_failures on the netlist"
echo "reset test: $rtl_unknown unknown outputs on the RTL, $gate_unknown on the netlist"
echo "failures = $((rtl_failures + gate_failures))"
echo "unknown_outputs = $((rtl_unknown + gate_unknown))"
