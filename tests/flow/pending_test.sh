#!/usr/bin/env bash
# Cases of scripts/check_pending.sh
set -u
here=$(cd "$(dirname "$0")/../.." && pwd)
cases=$here/tests/cases/pending
failures=0
expect() {
  local want=$1 file=$2
  shift 2
  bash "$here/scripts/check_pending.sh" "$file" "$@" >/dev/null 2>&1
  local got=$?
  if { [ "$want" = pass ] && [ $got -eq 0 ]; } || { [ "$want" = fail ] && [ $got -ne 0 ]; }; then
    echo "pending check: $(basename "$file") $want as expected"
  else
    echo "pending check: $(basename "$file") expected $want, exit $got" >&2
    failures=$((failures + 1))
  fi
}
expect pass "$cases/clean.pending"
expect fail "$cases/arcs_row.pending"
expect fail "$cases/spec_row.pending"
expect fail "$cases/reference_row.pending"
expect fail "$cases/accuracy_row.pending"
expect fail "$cases/missing.pending"
expect pass "$cases/clean.pending" "$cases/listed.misses"
expect fail "$cases/clean.pending" "$cases/unlisted.misses"
expect fail "$cases/clean.pending" "$cases/absent.misses"
exit $failures
