#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# rules.sh    layout rule script under the kit's Python
# ---------------------------------------------------------------------------

set -u

# The system python3 need not have klayout.db, so only $PYTHON_EXE is used.
if [ -z "${PYTHON_EXE:-}" ]; then
  echo "rules: PYTHON_EXE is not set" >&2
  exit 2
fi

exec "$PYTHON_EXE" "$(dirname "${BASH_SOURCE[0]}")/rules.py" "$@"
