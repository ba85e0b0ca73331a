#!/usr/bin/env bash
# Cases of tests/flow/ramp_end.sh
set -u
here=$(cd "$(dirname "$0")/../.." && pwd)
cases=$here/tests/cases/ramp_end_judge
key=zulu:case:nand2_8/A-Y-fall/ramp_end
failures=0
expect() {
  local want=$1 output=$2 pending=$3
  bash "$here/tests/flow/ramp_end.sh" "$cases/$output" A-Y-fall "$cases/line.csv" "$key" "$cases/$pending" >/dev/null 2>&1
  local got=$?
  if { [ "$want" = pass ] && [ $got -eq 0 ]; } || { [ "$want" = fail ] && [ $got -ne 0 ]; }; then
    echo "ramp-end judge: $output with $pending $want as expected"
  else
    echo "ramp-end judge: $output with $pending expected $want, exit $got" >&2
    failures=$((failures + 1))
  fi
}
expect pass at_limit.out unlisted.pending
expect fail at_limit.out listed.pending
expect fail past_limit.out unlisted.pending
expect pass past_limit.out listed.pending
expect fail failed_run.out unlisted.pending
expect fail short.out unlisted.pending
expect fail garbled.out unlisted.pending
expect fail none_inside.out unlisted.pending
expect pass none_inside.out listed.pending
expect fail absent.out unlisted.pending
expect fail at_limit.out absent.pending
exit $failures
