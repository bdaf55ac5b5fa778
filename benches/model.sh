#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# model.sh    model parameters, delay against transistors, trim yield
# ---------------------------------------------------------------------------

set -u -o pipefail

root="$(pwd)"
dir="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
kit="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2"
corner="${SIGNOFF_CORNER:-unknown}"
corner_vdd="${SIGNOFF_VDD:?SIGNOFF_VDD is not set}"
corner_temp="${SIGNOFF_TEMP:?SIGNOFF_TEMP is not set}"
python="${PYTHON:-python3}"

fail() {
  echo "model: $1" >&2
  exit 1
}

for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$root/spice/riobulkcomp.spice" \
            "$root/spice/wireloads.spice" "$root/benches/model.py" "$root/benches/model_tb.sv" \
            "$root/model/riobulkcomp_model.sv" "$root/rtl/trim_controller.sv" \
            "$kit/libs.tech/ngspice/.spiceinit"; do
  [ -f "$file" ] || fail "missing $file"
done
for deck in fixture trips preamp stage2 drive supply buffer switch devices delay; do
  [ -f "$root/benches/model_$deck.sp" ] || fail "missing benches/model_$deck.sp"
done

# The kit's spiceinit loads the OSDI models, which the header does not.
cp "$kit/libs.tech/ngspice/.spiceinit" "$dir/.spiceinit" || fail "cannot copy the spiceinit"
export PDK=ihp-sg13g2

# ---------------------------------------------------------------------------
# Probe core
# ---------------------------------------------------------------------------
# riobulkcomp_core with its inner nets as ports and the DAC's test unit on
# a pin of its own, taken from the top level so that the wiring stays the
# same. Continuation lines are joined first, so that the new ports follow
# the whole port list, and a probed net that the core no longer has stops
# the bench rather than float.
probe="$dir/model_probe.spice"
awk 'NR > 1 && /^\+/ { line = line " " substr($0, 2); next }
     NR > 1 { print line }
     { line = $0 }
     END { if (NR > 0) print line }' "$root/spice/riobulkcomp.spice" \
  | sed -n '/^\.subckt riobulkcomp_core /,/^\.ends/p' \
  | sed -e 's/^\.subckt riobulkcomp_core \(.*\)$/.subckt riobulkcomp_probe \1 outa g78 out2 g1 g2 dac_test/' \
        -e '/^xtrimdac /s/ test_local g1 g2 trimdac *$/ dac_test g1 g2 trimdac/' >"$probe" \
  || fail "cannot write $probe"
[ "$(grep -c '^\.subckt riobulkcomp_probe ' "$probe")" -eq 1 ] || fail "no riobulkcomp_core in the top level"
[ "$(grep -c ' dac_test g1 g2 trimdac$' "$probe")" -eq 1 ] || fail "the trim DAC line of the core has changed"
for net in outa g78 out2 g1 g2; do
  grep -v -E '^(\.subckt|\*)' "$probe" | grep -q -w -- "$net" || fail "the core has no net $net"
done

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
# ngspice exits with 0 after most errors in a control block, so each log is
# searched as well. KLU solves these decks about a fifth faster than the
# default solver, with trips that agree within 0.1 uV.

cells() {
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include $kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
  echo ".options klu"
}

run_deck() {
  local name="$1" deck="$dir/model_$1.sp" log="$dir/model_$1.log"
  (cd "$dir" && ngspice -b "$deck") >"$log" 2>&1 || fail "ngspice failed on model_$name (see $log)"
  if grep -E -i -q '^error|checkvalid|aborted|no such vector|^model: |measurement .*failed' "$log"; then
    fail "simulation error in model_$name (see $log)"
  fi
}

# block decks on the probe core, after the trips that place their input
{
  echo "* model trips at $corner"
  cells
  cat "$probe" "$root/spice/wireloads.spice" "$root/benches/model_fixture.sp" \
      "$root/benches/model_trips.sp"
} >"$dir/model_trips.sp" || fail "cannot write the trips deck"
run_deck trips

number='-?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?'
trip_lines="$(grep -E "^trip_[A-Za-z0-9_.-]+ = $number\$" "$dir/model_trips.log")"
[ "$(printf '%s\n' "$trip_lines" | grep -c .)" -eq 26 ] || fail "not 26 trips (see $dir/model_trips.log)"
trip="$(printf '%s\n' "$trip_lines" | awk '$1 == "trip_bit5" {print $3}')"
[ -n "$trip" ] || fail "no trip at code 32 (see $dir/model_trips.log)"

for deck in preamp stage2 drive supply buffer switch; do
  {
    echo "* model $deck at $corner"
    cells
    cat "$probe" "$root/spice/wireloads.spice"
    sed "s|^\.param trip  = 0\$|.param trip  = $trip|" "$root/benches/model_fixture.sp"
    cat "$root/benches/model_$deck.sp"
  } >"$dir/model_$deck.sp" || fail "cannot write the $deck deck"
  grep -q "^\.param trip  = $trip\$" "$dir/model_$deck.sp" || fail "the fixture has no trip line"
  run_deck "$deck"
done

{
  echo "* model devices at $corner"
  echo ".include $SIGNOFF_HEADER"
  cat "$root/benches/model_devices.sp"
} >"$dir/model_devices.sp" || fail "cannot write the devices deck"
run_deck devices

# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------
params="$dir/model.params"
(cd "$dir" && "$python" "$root/benches/model.py" params "$dir" "$params" "$corner_vdd" "$corner_temp") \
  >"$dir/model_params.log" 2>"$dir/model_params.err" \
  || fail "no parameters, $(tail -n 1 "$dir/model_params.err")"

# ---------------------------------------------------------------------------
# Delay, transistors and model
# ---------------------------------------------------------------------------
{
  echo "* model delay at $corner"
  cells
  cat "$root/spice/riobulkcomp.spice" "$root/spice/wireloads.spice" "$root/benches/model_delay.sp"
} >"$dir/model_delay.sp" || fail "cannot write the delay deck"
run_deck delay
tran_trip="$(grep -E "^tran_trip_v = $number\$" "$dir/model_delay.log" | awk '{print $3}')"
[ "$(printf '%s\n' "$tran_trip" | grep -c .)" -eq 1 ] || fail "no single tran_trip_v (see $dir/model_delay.log)"

vvp_file="$dir/model_tb.vvp"
iverilog -g2012 -o "$vvp_file" "$root/model/riobulkcomp_model.sv" "$root/rtl/trim_controller.sv" \
  "$root/benches/model_tb.sv" >"$dir/model_compile.log" 2>&1 \
  || fail "model compilation failed (see $dir/model_compile.log)"

# The delay deck prints the source's trip as a voltage, in tran_trip_v.
vvp -n "$vvp_file" +mode=delay +model_params="$params" +trip="$tran_trip" \
  +vdd="$corner_vdd" +temp="$corner_temp" >"$dir/model_run.log" 2>&1 \
  || fail "model run failed (see $dir/model_run.log)"
if grep -E -q '^model: |FATAL|ERROR' "$dir/model_run.log"; then
  fail "model run error (see $dir/model_run.log)"
fi

comparison="$("$python" "$root/benches/model.py" compare "$dir/model_delay.log" "$dir/model_run.log")" \
  || fail "no delay comparison"

# ---------------------------------------------------------------------------
# Trim yield, at typ only
# ---------------------------------------------------------------------------
yield_lines=""
if [ "$corner" = "typ" ]; then
  vvp -n "$vvp_file" +mode=yield +model_params="$params" +parts=200 +seed=20261 \
    >"$dir/model_yield.log" 2>&1 || fail "yield run failed (see $dir/model_yield.log)"
  if grep -E -q '^model: |FATAL|ERROR' "$dir/model_yield.log"; then
    fail "yield run error (see $dir/model_yield.log)"
  fi
  yield_lines="$(grep -E "^(pair_sigma_mv|load_sigma_mv|offset_sigma_mv|untrimmed_sigma_mv|trim_worst_mv|trim_yield_pct) = $number\$" \
                   "$dir/model_yield.log")"
  [ "$(printf '%s\n' "$yield_lines" | grep -c .)" -eq 6 ] || fail "no yield figures (see $dir/model_yield.log)"
  [ "$(grep -c '^part ' "$dir/model_yield.log")" -eq 200 ] || fail "not 200 parts (see $dir/model_yield.log)"
fi

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
cat "$dir/model_params.log"
echo "tran_trip_v = $tran_trip"
printf '%s\n' "$comparison"
[ -z "$yield_lines" ] || printf '%s\n' "$yield_lines"
