#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# controllerbench.sh    trim controller bench around the comparator model
# ---------------------------------------------------------------------------

set -u -o pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
out="${SIGNOFF_DIR:-build/controllerbench}"
mkdir -p "$out" || { echo "controllerbench: cannot create $out" >&2; exit 2; }

fail() {
  echo "controllerbench: $1 (see $2)" >&2
  exit 1
}

sources=("$root/rtl/trim_controller.sv" "$root/model/riobulkcomp_model.sv"
         "$root/benches/controllerbench.sv")
for file in "${sources[@]}"; do
  [ -f "$file" ] || { echo "controllerbench: missing $file" >&2; exit 1; }
done

vvp_file="$out/controllerbench.vvp"
rm -f "$vvp_file"
iverilog -g2012 -Wall -s controllerbench -o "$vvp_file" "${sources[@]}" \
  >"$out/compile.log" 2>&1 || fail "compilation failed" "$out/compile.log"

vvp -n "$vvp_file" >"$out/simulation.log" 2>&1 \
  || fail "simulation failed" "$out/simulation.log"

lines="$(grep -E '^failures = [0-9]+$' "$out/simulation.log")"
[ "$(printf '%s\n' "$lines" | grep -c .)" -eq 1 ] \
  || fail "no single failures line" "$out/simulation.log"
grep -E '^FAIL ' "$out/simulation.log" >&2
printf '%s\n' "$lines"
