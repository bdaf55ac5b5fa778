#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# edges.sh    extra output edges under ripple and input noise
# ---------------------------------------------------------------------------

set -u -o pipefail

root="$(pwd)"
dir="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
kit="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2"
number='-?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?'

fail() {
  echo "edges: $1" >&2
  exit 1
}

for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$root/spice/riobulkcomp.spice" \
            "$root/spice/wireloads.spice" "$root/benches/edges.sp" "$root/benches/noise.sp" \
            "$kit/libs.tech/ngspice/.spiceinit"; do
  [ -f "$file" ] || fail "missing $file"
done

cp "$kit/libs.tech/ngspice/.spiceinit" "$dir/.spiceinit" || fail "cannot copy the spiceinit"
export PDK=ihp-sg13g2

# deck NAME writes the decks' common head, then the bench file on stdin
deck() {
  {
    echo "* $1 at ${SIGNOFF_CORNER:-unknown}"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    cat "$root/spice/riobulkcomp.spice" "$root/spice/wireloads.spice" -
  } >"$dir/$1.sp" || fail "cannot write $1.sp"
  (cd "$dir" && ngspice -b "$dir/$1.sp") >"$dir/$1.log" 2>&1 || fail "ngspice failed on $1 (see $dir/$1.log)"
  if grep -E -i -q '^error|checkvalid|aborted|no such vector' "$dir/$1.log"; then
    fail "simulation error in $1 (see $dir/$1.log)"
  fi
}

# one_figure LOG NAME prints the value of the single line NAME = number
one_figure() {
  local lines
  lines="$(grep -E "^$2 = $number\$" "$1")"
  [ "$(printf '%s\n' "$lines" | grep -c .)" -eq 1 ] || fail "no single $2 line (see $1)"
  printf '%s\n' "$lines" | awk '{print $3}'
}

# ---------------------------------------------------------------------------
# Input-referred noise at the trip
# ---------------------------------------------------------------------------
deck noise <"$root/benches/noise.sp"
noise_uv="$(one_figure "$dir/noise.log" noise_uv)" || exit 1
echo "noise_uv = $noise_uv"

# ---------------------------------------------------------------------------
# Holds inside the window at settings 01, 11 and 00
# ---------------------------------------------------------------------------
sed "s|^\.param noise_rms = 0\$|.param noise_rms = ${noise_uv}e-6|" "$root/benches/edges.sp" | deck edges
grep -q "^\.param noise_rms = ${noise_uv}e-6\$" "$dir/edges.sp" || fail "the noise line of edges.sp has changed"

for name in width_01_mv width_11_mv extra_edges missed_edges extra_edges_11 missed_edges_11 \
            extra_edges_00 missed_edges_00; do
  value="$(one_figure "$dir/edges.log" "$name")" || exit 1
  echo "$name = $value"
done
for setting in "" _11; do
  missed="$(one_figure "$dir/edges.log" "missed_edges$setting")" || exit 1
  [ "$missed" = "0" ] || fail "$missed steps 2 mV beyond a trip gave no edge at setting ${setting:-_01} (see $dir/edges.log)"
done
