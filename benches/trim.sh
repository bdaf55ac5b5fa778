#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# trim.sh    trim search and trimmed offset per sample
# ---------------------------------------------------------------------------
# The search is done by the deck's control loop, following the controller's
# algorithm (rtl/trim_controller.sv), because a 22 us transient of the RTL per
# sample is too slow for 30 samples per corner.

set -u -o pipefail

root="$(pwd)"
dir="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
kit="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2"
deck="$dir/trim_run.sp"
log="$dir/trim_run.log"

fail() {
  echo "trim: $1" >&2
  exit 1
}

for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$root/spice/riobulkcomp.spice" \
            "$root/spice/wireloads.spice" \
            "$root/benches/trim.sp" "$kit/libs.tech/ngspice/.spiceinit"; do
  [ -f "$file" ] || fail "missing $file"
done

# ---------------------------------------------------------------------------
# Run deck
# ---------------------------------------------------------------------------
# The kit's spiceinit loads the OSDI models, which the header does not.
cp "$kit/libs.tech/ngspice/.spiceinit" "$dir/.spiceinit" || fail "cannot copy the spiceinit"
export PDK=ihp-sg13g2

{
  echo "* trim run at ${SIGNOFF_CORNER:-unknown}, seed ${SIGNOFF_SEED:-none}"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include $kit/libs.tech/ngspice/models/diodes.lib"
  echo ".include $kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
  echo ".include $root/spice/riobulkcomp.spice"
  echo ".include $root/spice/wireloads.spice"
  cat "$root/benches/trim.sp"
} >"$deck" || fail "cannot write $deck"

# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------
# ngspice exits with 0 after most errors in a control block, so the log is
# searched as well.
(cd "$dir" && ngspice -b "$deck") >"$log" 2>&1 || fail "ngspice failed (see $log)"

if grep -E -i -q '^error|checkvalid|aborted|no such vector|trim: ' "$log"; then
  fail "simulation error (see $log)"
fi

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
number='-?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?'
offset="$(grep -E "^offset_mv = $number\$" "$log")"
code="$(grep -E '^code = [0-9]+$' "$log")"
untrimmed="$(grep -E "^untrimmed_mv = $number\$" "$log")"
trips="$(grep -E "^trip_[0-9a-z]+_m?[0-9]+c_mv = $number\$" "$log")"

[ "$(printf '%s\n' "$offset" | grep -c .)" -eq 1 ] || fail "no single offset_mv line (see $log)"
[ "$(printf '%s\n' "$code" | grep -c .)" -eq 1 ] || fail "no single code line (see $log)"
[ "$(printf '%s\n' "$untrimmed" | grep -c .)" -eq 1 ] || fail "no single untrimmed_mv line (see $log)"
[ "$(printf '%s\n' "$trips" | grep -c .)" -eq 9 ] || fail "not nine trip points (see $log)"

printf '%s\n' "$code" "$untrimmed" "$trips" "$offset"
