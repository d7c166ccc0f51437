#!/usr/bin/env bash
# Self-test counter place and route
set -uo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
out=${SIGNOFF_DIR:-build/flow}
mkdir -p "$out" && out=$(cd "$out" && pwd)

fail() { echo "flow: $*" >&2; exit 1; }

# check the tools and the kit
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "no ORFS Makefile under FLOW_HOME '${FLOW_HOME:-}'"
[ -d "${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || fail "no sky130_fd_sc_hd Liberty under PDK_ROOT"
command -v python3 >/dev/null || fail "missing tool: python3"

# run the stock flow, echoing each stage
echo "== flow: ORFS sky130hd, corners slow and fast, into $out"
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" NUM_CORES=2 finish 2>&1 |
  tee "$out/flow.log" | grep --line-buffered -E '^Running .*, stage |/scripts/synth\.sh '
status=${PIPESTATUS[0]}
[ "$status" -eq 0 ] || { tail -n 30 "$out/flow.log"; fail "ORFS failed (exit $status), log $out/flow.log"; }

# read the figures from the flow's reports
logs="$out/logs/sky130hd/vt_selftest/base"
reports="$out/reports/sky130hd/vt_selftest/base"
python3 - "$logs" "$reports" <<'PY' || fail "a report or figure is missing or unreadable"
import json
import math
import re
import sys

logs, reports = sys.argv[1:3]

def metric(stage, key):
    with open(f"{logs}/{stage}.json") as handle:
        value = json.load(handle)[key]
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ValueError(f"{stage}.json: {key} is {value!r}")
    return value

# require both corners in the final timing session
with open(f"{logs}/6_report.log") as handle:
    corners = set(re.findall(r"^read_liberty -corner (\w+) ", handle.read(), re.M))
if corners != {"slow", "fast"}:
    raise ValueError(f"6_report.log read corners {sorted(corners)}")

# count routing DRC markers and antenna violations
with open(f"{reports}/5_route_drc.rpt") as handle:
    markers = len(re.findall(r"^\s*violation type:", handle.read(), re.M))
drc = metric("5_2_route", "detailedroute__route__drc_errors")
if markers != drc:
    raise ValueError(f"5_route_drc.rpt holds {markers} markers, the route metrics {drc}")
antenna = metric("5_2_route", "detailedroute__antenna__violating__nets")
print(f"flow: {drc} routing DRC violations, {antenna} antenna violations")

setup = metric("6_report", "finish__timing__setup__ws")
hold = metric("6_report", "finish__timing__hold__ws")
print(f"violations = {drc + antenna}")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
PY
