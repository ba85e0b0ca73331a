#!/usr/bin/env bash
# Cases of tests/flow/table_case.sh
set -u
here=$(cd "$(dirname "$0")/../.." && pwd)
cases=$here/tests/cases/table_case_judge
key=zulu:case:nand2_8/B-Y-fall/ecsm_table
failures=0
expect() {
  local want=$1 output=$2 pending=$3
  bash "$here/tests/flow/table_case.sh" "$cases/$output" B-Y-fall "$cases/points.csv" "$key" "$cases/$pending" >/dev/null 2>&1
  local got=$?
  if { [ "$want" = pass ] && [ $got -eq 0 ]; } || { [ "$want" = fail ] && [ $got -ne 0 ]; }; then
    echo "table case judge: $output with $pending $want as expected"
  else
    echo "table case judge: $output with $pending expected $want, exit $got" >&2
    failures=$((failures + 1))
  fi
}
expect pass within.out unlisted.pending
expect fail within.out listed.pending
expect pass at_limit.out unlisted.pending
expect fail past_limit.out unlisted.pending
expect pass past_limit.out listed.pending
expect fail failed_run.out unlisted.pending
expect fail failed_run.out listed.pending
expect fail short.out unlisted.pending
expect fail miscounted.out unlisted.pending
expect fail garbled.out unlisted.pending
expect fail garbled_row.out unlisted.pending
expect fail no_over_bound.out unlisted.pending
expect fail no_over_bound.out listed.pending
expect fail undercounted.out unlisted.pending
expect fail absent.out unlisted.pending
expect fail within.out absent.pending
exit $failures
