#!/usr/bin/env bash
# Cases of scripts/stage_table.sh
set -u
here=$(cd "$(dirname "$0")/../.." && pwd)
cases=$here/tests/cases/stage_table
results=work/plain/tt_025C_1v80
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
failures=0
report() {
  if [ "$1" = 0 ]; then
    echo "stage table: $2 ... ok"
  else
    echo "stage table: $2 ... FAILED" >&2
    failures=$((failures + 1))
  fi
}

# the committed case gives the committed page
bash "$here/scripts/stage_table.sh" "$cases/before" "$cases/after" 2babcd4 0000000 "$scratch/page.rst" > /dev/null 2> "$scratch/page.err"
[ $? = 0 ] && cmp -s "$scratch/page.rst" "$cases/expected.rst"
report $? "the committed case gives expected.rst"

# Copy both folders, damage one file with the given command, and expect a
# failure naming the pattern with the old page left in place
expect_failure() {
  local name=$1 pattern=$2 damage=$3
  rm -rf "$scratch/case"
  mkdir -p "$scratch/case"
  cp -r "$cases/before" "$cases/after" "$scratch/case/"
  (cd "$scratch/case" && eval "$damage")
  echo "old page" > "$scratch/old.rst"
  bash "$here/scripts/stage_table.sh" "$scratch/case/before" "$scratch/case/after" 2babcd4 0000000 "$scratch/old.rst" \
    > /dev/null 2> "$scratch/failure.err"
  local status=$?
  [ $status != 0 ] && grep -q -- "$pattern" "$scratch/failure.err" && [ "$(cat "$scratch/old.rst")" = "old page" ]
  report $? "$name fails (exit $status: $(head -n 1 "$scratch/failure.err"))"
}

inv=after/$results/inv_2/models/A-Y-fall.model
nand=after/$results/nand2_1/models/A-Y-fall.model
expect_failure "a missing folder before" "before is missing" "rm -rf before"
expect_failure "a missing folder after" "after is missing" "rm -rf after"
expect_failure "a folder without results" "no results folder" "rm -rf after/work"
expect_failure "a missing report" "report.txt is missing" "rm after/$results/report.txt"
expect_failure "a model file without its end line" "no end line" "sed -i '\$d' $inv"
expect_failure "a model file cut by two bytes" "no end line" "truncate -s -2 $nand"
expect_failure "a model file of the run before without its end line" "no end line" \
  "sed -i '\$d' before/$results/nand2_1/models/B-Y-rise.model"
expect_failure "a garbled measured figure" "'6.4e-16x' is not a number" \
  "sed -i 's/^miller_cap_netlist .*/miller_cap_netlist 6.4e-16x/' $nand"
expect_failure "a measured figure that is not finite" "'nan' is not a finite number" \
  "sed -i 's/^pull_alpha_netlist .*/pull_alpha_netlist nan/' $inv"
expect_failure "a garbled coefficient" "not a number" "sed -i 's/^coefficient miller_cap .*/coefficient miller_cap x/' $inv"
expect_failure "a line that is not known" "unparsed line 'stack_area 1e-12'" "sed -i 's/^stack_type n/&\nstack_area 1e-12/' $nand"
expect_failure "a measured line with two values" "unparsed line" \
  "sed -i 's/^output_cap_netlist .*/& 1e-15/' $inv"
expect_failure "a model of the run after without channel_cap_mid_netlist" "no channel_cap_mid_netlist" \
  "sed -i '/^channel_cap_mid_netlist/d' $nand"
expect_failure "a model of the run after without oppose_dibl_netlist" "no oppose_dibl_netlist" \
  "sed -i '/^oppose_dibl_netlist/d' $inv"
expect_failure "a model of the run after without a fitted figure" "no coefficient channel_cap" \
  "sed -i '/^coefficient channel_cap /d' $nand"
expect_failure "a measured figure given twice" "given twice" "sed -i 's/^miller_cap_netlist .*/&\n&/' $inv"
expect_failure "a model file that names another arc" "arc is A-Y-rise" "sed -i 's/^arc .*/arc A-Y-rise/' $inv"
expect_failure "a model file without a report row" "no row in the report" \
  "sed -i '/^  A-Y-rise  /d' after/$results/report.txt"
expect_failure "a garbled coverage in the report" "'0.7x8' is not a number" \
  "sed -i 's/0\.778     0\.454/0.7x8     0.454/' before/$results/report.txt"
expect_failure "a garbled place of the held-out worst" "unparsed arc row" \
  "sed -i 's/TR 148 ps, Cl 147.6 fF/at 148 ps/' after/$results/report.txt"

# a commit that is not a hash, and too few arguments
bash "$here/scripts/stage_table.sh" "$cases/before" "$cases/after" 2babcd4 HEAD "$scratch/commit.rst" > /dev/null 2> "$scratch/commit.err"
[ $? != 0 ] && grep -q "'HEAD' is not a commit hash" "$scratch/commit.err" && [ ! -e "$scratch/commit.rst" ]
report $? "a commit that is not a hash fails"
bash "$here/scripts/stage_table.sh" "$cases/before" "$cases/after" 2babcd4 > /dev/null 2> "$scratch/usage.err"
[ $? = 2 ] && grep -q usage "$scratch/usage.err"
report $? "three arguments give the usage and exit 2"
exit $failures
