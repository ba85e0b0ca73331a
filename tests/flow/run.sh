#!/usr/bin/env bash
# Checks on the library that make characterise has just written
set -u
here=$(cd "$(dirname "$0")/../.." && pwd)
cd "$here"
lib=build/lib/plain/tt_025C_1v80/zulu_tt_025C_1v80.lib
sample=build/lib/plain/tt_025C_1v80/zulu_tt_025C_1v80_sample.lib
work=build/work/plain/tt_025C_1v80
failures=0
checks=0
check() {
  checks=$((checks + 1))
  if [ "$1" = 0 ]; then echo "flow: $2 ... ok"; else echo "flow: $2 ... FAILED" >&2; failures=$((failures + 1)); fi
}

# the library and its sample are written; signoff's liberty check reads the library in OpenSTA and Yosys
[ -s "$lib" ]; check $? "Liberty written"
[ -s "$sample" ]; check $? "Liberty sample written"

# a query inside the region is answered and one past its edge refused
build/zulu query --cell sky130_fd_sc_hd__inv_2 --arc A-Y-fall --transition 50p --load 10f > build/flow_query.log 2>&1
check $? "query inside the region answers"
build/zulu query --cell sky130_fd_sc_hd__inv_2 --arc A-Y-fall --transition 1.52n --load 10f > build/flow_refuse.log 2>&1
[ $? = 3 ] && grep -q refused build/flow_refuse.log
check $? "query past the TR edge refused with status 3"
build/zulu query --cell sky130_fd_sc_hd__inv_2 --arc A-Y-fall --transition 50p --load 0.335p > build/flow_refuse.log 2>&1
[ $? = 3 ] && grep -q refused build/flow_refuse.log
check $? "query past the Cl edge refused with status 3"

# the fixed ramp-end line of nand2_8 A-Y-fall, rerun in ngspice
# The workers follow the cores given to this script, because zulu's default
# counts every core of the machine and each worker loads the device models.
line=tests/cases/ramp_end/nand2_8_A-Y-fall.csv
echo "flow: ramp-end line of nand2_8 A-Y-fall, $(($(grep -c . $line) - 1)) ngspice runs"
build/zulu heldout --cell sky130_fd_sc_hd__nand2_8 --arc A-Y-fall --points $line --jobs ${JOBS:-$(nproc)} > build/flow_ramp_end.log 2> build/flow_ramp_end.err
cat build/flow_ramp_end.log
bash tests/flow/ramp_end.sh build/flow_ramp_end.log A-Y-fall $line zulu:case:nand2_8/A-Y-fall/ramp_end
check $? "ramp-end line of nand2_8 A-Y-fall within the bound inside the region, or listed"
bash tests/flow/ramp_end_test.sh
check $? "ramp-end judge cases"

# the fixed table centres, each arc's Liberty tables rerun in ngspice
shopt -s nullglob
centres=(tests/cases/table_centres/*/*.csv)
shopt -u nullglob
[ ${#centres[@]} != 0 ]
check $? "table centre cases in tests/cases/table_centres"
for points in "${centres[@]}"; do
  short=$(basename "$(dirname "$points")") arc=$(basename "$points" .csv)
  stem=build/flow_table_${short}_$arc
  echo "flow: table centres of $short $arc, $(($(grep -c . "$points") - 1)) ngspice runs"
  build/zulu heldout --cell sky130_fd_sc_hd__$short --arc $arc --table --points "$points" --jobs ${JOBS:-$(nproc)} > $stem.log 2> $stem.err
  cat $stem.log
  bash tests/flow/table_case.sh $stem.log $arc "$points" zulu:case:$short/$arc/ecsm_table
  check $? "table centres of $short $arc within the bound, or listed"
done
bash tests/flow/table_case_test.sh
check $? "table case judge cases"

# pending list rules
bash tests/flow/pending_test.sh
check $? "pending list checker cases"

# stage table of two runs
bash tests/flow/stage_table_test.sh
check $? "stage table cases"

echo "flow: report of the characterisation"
cat "$work/report.txt"
echo "flow: $((checks - failures)) passed, $failures failed"
[ $failures = 0 ]
