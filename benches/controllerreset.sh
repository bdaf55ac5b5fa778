#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# controllerreset.sh    reset test of the trim controller RTL
# ---------------------------------------------------------------------------

set -u -o pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
out="${SIGNOFF_DIR:-build/controllerreset}"
mkdir -p "$out" || { echo "controllerreset: cannot create $out" >&2; exit 2; }

fail() {
  echo "controllerreset: $1 (see $2)" >&2
  exit 1
}

vvp_file="$out/controllerreset.vvp"
rm -f "$vvp_file"
iverilog -g2012 -Wall -o "$vvp_file" \
  "$root/rtl/trim_controller.sv" "$root/benches/controllerreset.sv" \
  >"$out/compile.log" 2>&1 || fail "compilation failed" "$out/compile.log"

vvp -n "$vvp_file" >"$out/simulation.log" 2>&1 \
  || fail "simulation failed" "$out/simulation.log"

lines="$(grep -E '^unknown_outputs = [0-9]+$' "$out/simulation.log")"
[ "$(printf '%s\n' "$lines" | grep -c .)" -eq 1 ] \
  || fail "no single unknown_outputs line" "$out/simulation.log"
printf '%s\n' "$lines"
