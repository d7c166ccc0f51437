#!/bin/bash
# Build vt_ca's GDS
set -euo pipefail
cd "$(dirname "$0")/.."

gds=build/gds/vt_ca.gds
log=build/gds/vt_ca.log
rc=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/magic/sky130A.magicrc

# Draw the cell in Magic from the kit's generators.
echo "build.sh: magic layout/vt_ca.tcl -> $gds"
mkdir -p build/gds
rm -f "$gds"
magic -dnull -noconsole -rcfile "$rc" layout/vt_ca.tcl </dev/null >"$log" 2>&1 || true

# Fail on a Tcl error or a missing GDS.
if ! grep -q "vt_ca: wrote" "$log" || [ ! -s "$gds" ]; then
    echo "build.sh: FAILED, see $log" >&2
    grep -v "^Diagnostic" "$log" | tail -20 >&2
    exit 1
fi
grep "^vt_ca:" "$log"
echo "build.sh: done"
