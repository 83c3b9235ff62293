#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
libs=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib
: "${FLOW_HOME:?FLOW_HOME is not set}"
start=$(date +%s)

fail() { echo "sequencer flow: $*" >&2; exit 1; }

for tool in make openroad yosys klayout python3; do
    command -v "$tool" >/dev/null || fail "missing tool $tool"
done

# FRESH WORK AREA
# The stock flow runs from its own folder, so the work area must be an absolute path.
mkdir -p "$work"
work=$(cd "$work" && pwd)
orfs=$work/orfs
rm -rf "$orfs"
mkdir -p "$orfs"
results=$orfs/results/sky130hd/gain_sequencer/base
logs=$orfs/logs/sky130hd/gain_sequencer/base
reports=$orfs/reports/sky130hd/gain_sequencer/base

# The platform's KLayout deck asks for four threads; a run-time copy runs it on one.
drc_deck=$orfs/sky130hd_one_thread.lydrc
sed 's/^threads([0-9]*)/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$drc_deck"
grep -q '^threads(1)$' "$drc_deck" || fail "could not set the DRC deck to one thread"

# STOCK FLOW, RTL TO GDS, THEN KLAYOUT DRC
# The stock flow's make runs serially: under a parallel outer make (make -j4 all) it inherited -j and the
# jobserver and stopped with no rule for 2_1_floorplan.sdc, so it gets none of the outer make's flags.
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/gain_sequencer/config.mk" WORK_HOME="$orfs" \
        PROJECT_ROOT="$root" KLAYOUT_DRC_FILE="$drc_deck" finish drc >"$orfs/flow.log" 2>&1; then
    tail -n 30 "$orfs/flow.log" >&2
    fail "the OpenROAD flow failed, see $orfs/flow.log"
fi
test -s "$results/6_final.gds" || fail "the flow wrote no final GDS"

# SIGN-OFF TIMING, ONE CORNER A SESSION
setup=""
hold=""
electrical=0
unconstrained=0
for corner in slow:sky130_fd_sc_hd__ss_100C_1v60 fast:sky130_fd_sc_hd__ff_n40C_1v95; do
    name=${corner%%:*}
    log=$orfs/timing_$name.log
    RESULTS=$results LIBERTY=$libs/${corner#*:}.lib \
        openroad -no_init -threads 1 -exit "$root/flow/gain_sequencer/timing.tcl" >"$log" 2>&1 \
        || fail "timing at the $name corner failed, see $log"
    read -r corner_setup corner_hold corner_electrical corner_unconstrained < <(python3 - "$log" <<'PY'
import re, sys
text = open(sys.argv[1]).read()
values = []
for key in ("setup_ns", "hold_ns", "electrical", "unconstrained"):
    found = re.findall(rf"^{key} (-?[0-9.]+)$", text, re.M)
    if len(found) != 1:
        sys.exit(f"no single {key} in {sys.argv[1]}")
    values.append(found[0])
print(*values)
PY
    ) || fail "could not read the $name timing"
    [ -n "$corner_unconstrained" ] || fail "could not read the $name timing"
    echo "$name corner: setup slack $corner_setup ns, hold slack $corner_hold ns"
    setup=$(python3 -c "import sys; print(min(float(v) for v in sys.argv[1:]))" $corner_setup $setup)
    hold=$(python3 -c "import sys; print(min(float(v) for v in sys.argv[1:]))" $corner_hold $hold)
    electrical=$((electrical + corner_electrical))
    unconstrained=$((unconstrained + corner_unconstrained))
done

# VIOLATIONS THE FLOW REPORTS
flow_violations=$(python3 - "$logs" "$reports/6_drc_count.rpt" <<'PY'
import json, sys
logs, drc_count = sys.argv[1], sys.argv[2]
wanted = {
    "5_2_route.json": ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets",
                       "detailedroute__flow__errors__count"],
    "5_3_fillcell.json": ["design__violations"],
    "6_report.json": ["finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                      "finish__timing__drv__max_fanout", "finish__timing__drv__setup_violation_count",
                      "finish__timing__drv__hold_violation_count", "finish__flow__errors__count"],
}
total = 0
for name, keys in wanted.items():
    metrics = json.load(open(f"{logs}/{name}"))
    for key in keys:
        if key not in metrics:
            sys.exit(f"{name} has no {key}")
        value = int(metrics[key])
        if value:
            print(f"{key}: {value}", file=sys.stderr)
        total += value
drc = int(open(drc_count).read().split()[0])
if drc:
    print(f"KLayout DRC: {drc}", file=sys.stderr)
print(total + drc)
PY
) || fail "could not read the flow's violation counts"

echo "flow and timing took $(( $(date +%s) - start )) s"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((flow_violations + electrical + unconstrained))"
