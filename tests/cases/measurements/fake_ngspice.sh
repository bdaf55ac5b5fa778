#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# fake_ngspice.sh    ngspice stand-in that prints a canned log
# ---------------------------------------------------------------------------
# The log is taken from the folder in FAKE_NGSPICE_LOGS. A deck gets the log
# of its own name (trim_run.log for trim_run.sp).
# The exit status is FAKE_NGSPICE_STATUS, 0 when it is not set.

set -u

fail() {
  echo "fake ngspice: $1" >&2
  exit 2
}

[ "$#" -eq 2 ] && [ "$1" = "-b" ] || fail "expected -b DECK, got: $*"
deck="$2"
[ -f "$deck" ] || fail "no deck $deck"

# canned log
name="$(basename "$deck" .sp)"
log="${FAKE_NGSPICE_LOGS:?FAKE_NGSPICE_LOGS is not set}/$name.log"
[ -f "$log" ] || fail "no canned log $log"

cat "$log"
exit "${FAKE_NGSPICE_STATUS:-0}"
