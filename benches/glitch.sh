#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# glitch.sh    OUT edges on EN rising at the trimmed code
# ---------------------------------------------------------------------------

set -u -o pipefail

root="$(pwd)"
dir="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
kit="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2"
deck="$dir/glitch_run.sp"
log="$dir/glitch_run.log"

fail() {
  echo "glitch: $1" >&2
  exit 1
}

for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$root/spice/riobulkcomp.spice" \
            "$root/spice/wireloads.spice" \
            "$root/benches/glitch.sp" "$kit/libs.tech/ngspice/.spiceinit"; do
  [ -f "$file" ] || fail "missing $file"
done

number='-?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?'
celsius="${SIGNOFF_TEMP:?SIGNOFF_TEMP is not set}"
printf '%s\n' "$celsius" | grep -E -q "^$number\$" || fail "SIGNOFF_TEMP is not a number: $celsius"

# ---------------------------------------------------------------------------
# Run deck
# ---------------------------------------------------------------------------
# The kit's spiceinit loads the OSDI models, which the header does not.
cp "$kit/libs.tech/ngspice/.spiceinit" "$dir/.spiceinit" || fail "cannot copy the spiceinit"
export PDK=ihp-sg13g2

{
  echo "* glitch run at ${SIGNOFF_CORNER:-unknown}, seed ${SIGNOFF_SEED:-none}"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include $kit/libs.tech/ngspice/models/diodes.lib"
  echo ".include $kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
  echo ".include $root/spice/riobulkcomp.spice"
  echo ".include $root/spice/wireloads.spice"
  echo ".param celsius = $celsius"
  cat "$root/benches/glitch.sp"
} >"$deck" || fail "cannot write $deck"

# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------
# ngspice exits with 0 after most errors in a control block, so the log is
# searched as well.
(cd "$dir" && ngspice -b "$deck") >"$log" 2>&1 || fail "ngspice failed (see $log)"

if grep -E -i -q '^error|checkvalid|aborted|no such vector|glitch: ' "$log"; then
  fail "simulation error (see $log)"
fi

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
code="$(grep -E '^code = [0-9]+$' "$log")"
trip="$(grep -E "^trip_mv = $number\$" "$log")"
peak="$(grep -E "^out_peak_v = $number\$" "$log")"
edges="$(grep -E '^edges = [0-9]+$' "$log")"

[ "$(printf '%s\n' "$code" | grep -c .)" -eq 1 ] || fail "no single code line (see $log)"
[ "$(printf '%s\n' "$trip" | grep -c .)" -eq 1 ] || fail "no single trip_mv line (see $log)"
[ "$(printf '%s\n' "$peak" | grep -c .)" -eq 1 ] || fail "no single out_peak_v line (see $log)"
[ "$(printf '%s\n' "$edges" | grep -c .)" -eq 1 ] || fail "no single edges line (see $log)"

printf '%s\n' "$code" "$trip" "$peak" "$edges"
