#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# search.sh    trim search against source impedance and noise
# ---------------------------------------------------------------------------
# Each search is its own ngspice run because the Icarus shim cannot follow
# the time steps that ngspice takes back after a second search starts.

set -u -o pipefail

root="$(pwd)"
dir="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
kit="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2"
number='-?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?'

fail() {
  echo "search: $1" >&2
  exit 1
}

for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$root/spice/riobulkcomp.spice" \
            "$root/spice/wireloads.spice" "$root/spice/trim_controller.spice" \
            "$root/benches/search.sp" "$root/benches/noise.sp" \
            "$root/build/trim_controller.vvp" "$kit/libs.tech/ngspice/.spiceinit"; do
  [ -f "$file" ] || fail "missing $file"
done

cp "$kit/libs.tech/ngspice/.spiceinit" "$dir/.spiceinit" || fail "cannot copy the spiceinit"
export PDK=ihp-sg13g2

cells() {
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include $kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
}

run_deck() {
  local name="$1"
  (cd "$dir" && ngspice -b "$dir/$name.sp") >"$dir/$name.log" 2>&1 || fail "ngspice failed on $name (see $dir/$name.log)"
  if grep -E -i -q '^error|checkvalid|aborted|no such vector' "$dir/$name.log"; then
    fail "simulation error in $name (see $dir/$name.log)"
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
# Input-referred noise
# ---------------------------------------------------------------------------
{
  echo "* noise at ${SIGNOFF_CORNER:-unknown}"
  cells
  cat "$root/spice/riobulkcomp.spice" "$root/spice/wireloads.spice" "$root/benches/noise.sp"
} >"$dir/noise.sp" || fail "cannot write the noise deck"
run_deck noise
noise_uv="$(one_figure "$dir/noise.log" noise_uv)" || exit 1
echo "noise_gain = $(one_figure "$dir/noise.log" outa_gain)" || exit 1
echo "noise_1meg_nv = $(one_figure "$dir/noise.log" noise_1meg_nv)" || exit 1
echo "noise_uv = $noise_uv"

# ---------------------------------------------------------------------------
# One search
# ---------------------------------------------------------------------------
# run_search NAME VP VN RP RN NOISE HYST prints the code found with INP
# driven from VP through RP and INN from VN through RN, and both HYST bits
# at HYST. NOISE is the rms of a
# seeded random voltage in series with the INP well, in volts. For a noisy
# search the core is copied with that source between the test switch and
# the well, because the switch isolates the pin in test mode. The source is
# left out of the other searches, where it stalled the divider case with
# 'timestep too small'.
run_search() {
  local name="$1" well="wp"
  [ "$6" = "0" ] || well="wpn"
  {
    echo "* search $name at ${SIGNOFF_CORNER:-unknown}"
    cells
    sed "s|\$ROOT|$root|g" "$root/spice/trim_controller.spice"
    if [ "$well" = "wpn" ]; then
      sed -e '/^\.subckt riobulkcomp_core /,/^\.ends/{
                s/^xpreamp     VDD VSS wp wn /xpreamp     VDD VSS wpn wn /
                /^\.ends/i\
vnoise      wpn wp dc 0 trrandom(2 31n 0 {noise} 0)
              }' "$root/spice/riobulkcomp.spice"
    else
      cat "$root/spice/riobulkcomp.spice"
    fi
    cat "$root/spice/wireloads.spice"
    sed -e "s|^\.param vp    = .*|.param vp    = $2|" -e "s|^\.param vn    = .*|.param vn    = $3|" \
        -e "s|^\.param rp    = .*|.param rp    = $4|" -e "s|^\.param rn    = .*|.param rn    = $5|" \
        -e "s|^\.param noise = .*|.param noise = $6|" -e "s|^\.param hyst  = .*|.param hyst  = $7|" \
        "$root/benches/search.sp"
  } >"$dir/$name.sp" || fail "cannot write $name.sp"
  [ "$(grep -c "^xpreamp     VDD VSS $well wn " "$dir/$name.sp")" -eq 1 ] || fail "the preamp line of the core has changed"
  run_deck "$name"

  local code done
  code="$(grep -E '^search_code = [0-9]+$' "$dir/$name.log" | awk '{print $3}')"
  done="$(grep -E '^search_done = [01]$' "$dir/$name.log" | awk '{print $3}')"
  [ "$(printf '%s\n' "$code" | grep -c .)" -eq 1 ] || fail "no single search_code line (see $dir/$name.log)"
  [ "$done" = "1" ] || fail "search $name did not finish (see $dir/$name.log)"
  grep -E '^search_pins_mv = ' "$dir/$name.log" | sed "s/^search_pins_mv/${name}_pins_mv/"
  echo "${name}_code = $code"
}

# ---------------------------------------------------------------------------
# Searches
# ---------------------------------------------------------------------------
# Against the inputs at REF: INP and INN 100 mV either side of REF through
# 10 kOhm, 100 kOhm and 1 MOhm, INP on a 50 kOhm divider pulled to 0 V, and
# HYST at 11, which test mode must override, from OUT high and from OUT low
# before TEST rises. The seeded noise has the rms found above.
results=""
search() {
  local lines
  lines="$(run_search "$@")" || exit 1
  printf '%s\n' "$lines"
  results="$results$lines"$'\n'
}
search at_ref      0.55 0.55 10k  10k  0                  0
search apart_10k   0.65 0.45 10k  10k  0                  0
search apart_100k  0.65 0.45 100k 100k 0                  0
search apart_1meg  0.65 0.45 1meg 1meg 0                  0
search divider     0    0.55 50k  50k  0                  0
search hyst_high   0.65 0.45 10k  10k  0                  1
search hyst_low    0.45 0.65 10k  10k  0                  1
search noisy       0.55 0.55 10k  10k  "${noise_uv}e-6"   0

code_of() {
  printf '%s' "$results" | awk -v name="$1_code" '$1 == name {print $3}'
}
reference="$(code_of at_ref)"

# largest_shift NAME... prints the largest move of those codes from the reference
largest_shift() {
  local name shift largest=0
  for name in "$@"; do
    shift=$(( $(code_of "$name") - reference ))
    shift=${shift#-}
    [ "$shift" -gt "$largest" ] && largest="$shift"
  done
  echo "$largest"
}
worst="$(largest_shift apart_10k apart_100k apart_1meg divider hyst_high hyst_low)"
hyst_worst="$(largest_shift hyst_high hyst_low)"
noise_shift=$(( $(code_of noisy) - reference ))
echo "code_shift_lsb = $worst"
echo "hyst_shift_lsb = $hyst_worst"
echo "noise_shift_lsb = ${noise_shift#-}"
