#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# flow.sh    trim controller through ORFS, slack and violations
# ---------------------------------------------------------------------------

set -u -o pipefail

root="$(pwd)"
out="${SIGNOFF_DIR:-build/flow}"
work="$root/build/flow"
platform="ihp-sg13g2"
design="trim_controller"

fail() {
  echo "flow: $1" >&2
  exit 1
}

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile in $FLOW_HOME"
for file in flow/config.mk flow/constraint.sdc rtl/trim_controller.sv benches/flow_figures.py; do
  [ -f "$root/$file" ] || fail "missing $file"
done

# ORFS skips a stage whose results are newer than its inputs, so an old
# run is removed first to avoid reading its reports.
cores="$(nproc)"
[ "$cores" -gt 4 ] && cores=4
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work" "$out" || fail "cannot create $work or $out"
log="$out/flow.log"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="$cores" finish >"$log" 2>&1 \
  || fail "the flow failed (see $log)"

python3 "$root/benches/flow_figures.py" \
  --reports "$work/reports/$platform/$design/base" \
  --logs "$work/logs/$platform/$design/base" \
  || fail "the flow's reports do not give the figures (see $log)"
