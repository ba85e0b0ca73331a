#!/usr/bin/env bash
# Interrupted, concurrent and failed runs, and bad input, on a copy of the built results
set -u
here=$(cd "$(dirname "$0")/../.." && pwd)
cd "$here"
zulu=$here/build/zulu
source_build=$here/build
scratch=$(mktemp -d)
chmod 755 "$scratch"
trap 'rm -rf "$scratch"' EXIT
passed=0
failed=0

# Give zulu one worker for each core that this script may use. Its own default
# counts every core of the machine, so under taskset an extra worker only adds
# another load of the device models.
jobs=${JOBS:-$(nproc)}

# Runs that are stopped or refused take inv_2 alone, so that a run that fails
# to stop ends after one small cell and not the whole library.
one_cell=(--cell sky130_fd_sc_hd__inv_2)

check() {
  if [ "$1" = 0 ]; then
    echo "case: $2 ... ok"
    passed=$((passed + 1))
  else
    echo "case: $2 ... FAILED" >&2
    failed=$((failed + 1))
  fi
}

# Copy the results of make characterise into a fresh build folder
fresh_build() {
  local target=$scratch/$1
  mkdir -p "$target"
  rsync -a --exclude 'runs*' "$source_build/work" "$source_build/lib" "$target/"
  echo "$target"
}

# Checksums of every result file, run folders left out
snapshot() {
  (cd "$1" && find work lib -type f -not -path '*/runs*' -print0 | sort -z | xargs -0 sha256sum)
}

# Wait for a line in a log, at most 1200 polls of 0.1 s
wait_for() {
  local pattern=$1 log=$2 pid=$3
  for _ in $(seq 1200); do
    grep -qE -- "$pattern" "$log" 2>/dev/null && return 0
    kill -0 "$pid" 2>/dev/null || return 1
    sleep 0.1
  done
  return 1
}


# Run zulu and keep its status and first line of error output
run() {
  local name=$1
  shift
  "$@" > "$scratch/$name.out" 2> "$scratch/$name.err" < /dev/null
  status=$?
  echo "  exit $status: $(grep -m1 "^zulu:" "$scratch/$name.err")"
}

# a SIGINT after the first batch stops the run, writes nothing and exits 130
echo "case: SIGINT once the inv_2 plan batch has run in ngspice"
build=$(fresh_build interrupt)
before=$(snapshot "$build")
"$zulu" characterise "${one_cell[@]}" --build "$build" --jobs $jobs > "$scratch/interrupt.out" 2> "$scratch/interrupt.err" < /dev/null &
pid=$!
wait_for 'inv_2_plan: ([0-9]+) of \1 runs' "$scratch/interrupt.err" $pid
seen=$?
kill -INT $pid
wait $pid
status=$?
echo "  exit $status: $(grep -m1 interrupted "$scratch/interrupt.err")"
[ $seen = 0 ] && [ $status = 130 ] && [ "$(snapshot "$build")" = "$before" ] && ! ls -d "$build"/staging-* > /dev/null 2>&1 \
  && ! grep -q 'inv_2_heldout' "$scratch/interrupt.err"
check $? "SIGINT after the first batch exits 130 and leaves every result as it was"

# a second run on the same build folder is refused while the first holds it
build=$(fresh_build concurrent)
before=$(snapshot "$build")
"$zulu" characterise "${one_cell[@]}" --build "$build" --jobs 1 > "$scratch/first.out" 2> "$scratch/first.err" < /dev/null &
pid=$!
wait_for '^corner ' "$scratch/first.err" $pid
run second "$zulu" characterise "${one_cell[@]}" --build "$build" --jobs 1
second=$status
kill -TERM $pid
wait $pid
first=$?
[ $second = 2 ] && grep -q 'in use by another zulu run' "$scratch/second.err" && [ $first = 130 ] \
  && [ "$(snapshot "$build")" = "$before" ]
check $? "a second run on one build folder is refused, SIGTERM stops the first with 130"

# a run whose arcs all miss exits non-zero and replaces nothing
build=$(fresh_build misses)
before=$(snapshot "$build")
run misses "$zulu" characterise --build "$build" --cell sky130_fd_sc_hd__buf_2
[ $status != 0 ] && grep -q 'left in place' "$scratch/misses.err" && [ "$(snapshot "$build")" = "$before" ]
check $? "a run in which every arc misses exits non-zero and replaces nothing"
run misses_query "$zulu" query --build "$build" --cell sky130_fd_sc_hd__buf_2 --arc A-X-rise --transition 50p --load 10f
[ $status = 2 ] && grep -q 'characterised cells: .*sky130_fd_sc_hd__inv_2' "$scratch/misses_query.err"
check $? "a query of a cell that was never characterised lists the characterised cells"

# an arc that the last run left out is refused with its reason
build=$(fresh_build left_out)
echo "zulu:arc:inv_2/A-Y-rise  held-out worst ratio 1.2 over 1" >> "$build/work/plain/tt_025C_1v80/inv_2/misses.txt"
run left_out "$zulu" query --build "$build" --cell sky130_fd_sc_hd__inv_2 --arc A-Y-rise --transition 50p --load 10f
[ $status = 2 ] && grep -q 'left out by the last run.*worst ratio 1.2' "$scratch/left_out.err"
check $? "a query of an arc that the last run missed is refused with its reason"

# ngspice off PATH is named before any run
build=$(fresh_build no_ngspice)
before=$(snapshot "$build")
mkdir -p "$scratch/empty_path"
run no_ngspice env PATH="$scratch/empty_path" "$zulu" characterise "${one_cell[@]}" --build "$build"
[ $status = 2 ] && grep -q 'ngspice' "$scratch/no_ngspice.err" && ! grep -q ' runs, ' "$scratch/no_ngspice.err" \
  && [ "$(snapshot "$build")" = "$before" ]
check $? "ngspice off PATH stops the run before any simulation"

# folders that cannot be written are named before any run; root ignores
# mode bits, so these cases run as nobody
as_nobody=()
[ "$(id -u)" = 0 ] && as_nobody=(setpriv --reuid=65534 --regid=65534 --clear-groups)
build=$(fresh_build read_only)
chmod -R a-w "$build"
run read_only "${as_nobody[@]}" "$zulu" characterise "${one_cell[@]}" --build "$build"
[ $status = 2 ] && grep -q 'cannot write' "$scratch/read_only.err" && ! grep -q ' runs, ' "$scratch/read_only.err"
check $? "a read-only build folder is named before any run"
run read_only_bench "${as_nobody[@]}" "$zulu" heldout "${one_cell[@]}" --build "$build"
[ $status = 2 ] && grep -q '^zulu: cannot write' "$scratch/read_only_bench.err"
check $? "the held-out bench names a read-only build folder"
chmod -R u+w "$build"
[ "$(id -u)" = 0 ] && chown -R 65534:65534 "$build"
chmod a-w "$build/lib/plain/tt_025C_1v80"
run lib_read_only "${as_nobody[@]}" "$zulu" characterise "${one_cell[@]}" --build "$build"
[ $status = 2 ] && grep -q "cannot write.*lib/plain/tt_025C_1v80" "$scratch/lib_read_only.err" \
  && ! grep -q ' runs, ' "$scratch/lib_read_only.err"
check $? "a read-only library folder is named before any run"

# model files cut short or naming another arc are refused
build=$(fresh_build model_files)
model=$build/work/plain/tt_025C_1v80/inv_2/models/A-Y-fall.model
query=("$zulu" query --build "$build" --cell sky130_fd_sc_hd__inv_2 --arc A-Y-fall --transition 50p --load 10f)
cp "$model" "$scratch/model.good"
truncate -s -2 "$model"
run cut "${query[@]}"
[ $status = 2 ] && grep -q 'incomplete' "$scratch/cut.err"
check $? "a model file cut by two bytes is refused"
for change in 's/^vdd .*/vdd 3.3/' 's/^output_edge .*/output_edge rise/' 's/^cell .*/cell sky130_fd_sc_hd__nand2_1/' \
  's/^corner .*/corner ss_100C_1v60/' 's/^\(coefficient [^ ]*\) \(.*\)/\1 \2x/'; do
  sed "$change" "$scratch/model.good" > "$model"
  run identity "${query[@]}"
  [ $status = 2 ] && grep -q 'A-Y-fall.model' "$scratch/identity.err"
  check $? "a model file changed by '$change' is refused"
done
cp "$scratch/model.good" "$model"
region=$build/work/plain/tt_025C_1v80/inv_2/regions/A-Y-fall.region
truncate -s -2 "$region"
run region_cut "${query[@]}"
[ $status = 2 ] && grep -q 'incomplete' "$scratch/region_cut.err"
check $? "a region file cut by two bytes is refused"

# a refit rewrites the model files alone
refit=("$zulu" refit --cell sky130_fd_sc_hd__inv_2 --jobs 2)
build=$(fresh_build refit)
cell=$build/work/plain/tt_025C_1v80/inv_2
before=$(snapshot "$build" | grep -v '/models/')
models_before=$(snapshot "$build" | grep '/models/')
run refit "${refit[@]}" --build "$build"
[ $status = 0 ] && [ "$(snapshot "$build" | grep -v '/models/')" = "$before" ] \
  && [ "$(grep -l 'written by zulu refit' "$cell"/models/*.model | wc -l)" = 2 ] \
  && [ "$(grep -c 'fit residual' "$scratch/refit.out")" = 2 ] && [ "$(snapshot "$build" | grep '/models/')" != "$models_before" ] \
  && ! ls -d "$build"/staging-* > /dev/null 2>&1
check $? "a refit rewrites every model file and leaves regions, held-out runs, misses and the Liberty byte for byte"
run refit_query "$zulu" query --build "$build" --cell sky130_fd_sc_hd__inv_2 --arc A-Y-fall --transition 50p --load 10f
[ $status = 0 ]
check $? "a refitted model answers a query"

# an unpatched refit of the stack cell that the faults refit gives back every coefficient
echo "case: refit of nand2_1, every stack fit of the signoff faults"
build=$(fresh_build refit_same)
run refit_same "$zulu" refit --cell sky130_fd_sc_hd__nand2_1 --jobs 2 --build "$build"
same=0
for model in "$build"/work/plain/tt_025C_1v80/nand2_1/models/*.model; do
  original=$source_build/work/plain/tt_025C_1v80/nand2_1/models/$(basename "$model")
  cmp -s <(grep -E '^(coefficient|fit_residual) ' "$model") <(grep -E '^(coefficient|fit_residual) ' "$original")     || same=1
done
[ $status = 0 ] && [ $same = 0 ] && [ "$(ls "$build"/work/plain/tt_025C_1v80/nand2_1/models/*.model | wc -l)" = 4 ]
check $? "a refit of nand2_1 without a patch gives every coefficient of the characterise run"

# an arc without a model file is named and left without one
build=$(fresh_build refit_no_model)
cell=$build/work/plain/tt_025C_1v80/inv_2
rm "$cell/models/A-Y-rise.model"
run refit_no_model "${refit[@]}" --build "$build"
[ $status = 0 ] && grep -q 'not refitted: inv_2 A-Y-rise' "$scratch/refit_no_model.err" \
  && [ ! -e "$cell/models/A-Y-rise.model" ] && grep -q 'written by zulu refit' "$cell/models/A-Y-fall.model"
check $? "a refit names an arc without a model file and refits the others"

# a refit of a cell never characterised, or with damaged measurements, changes nothing
build=$(fresh_build refit_refused)
cell=$build/work/plain/tt_025C_1v80/inv_2
before=$(snapshot "$build")
run refit_new_cell "$zulu" refit --build "$build" --cell sky130_fd_sc_hd__inv_2 --cell sky130_fd_sc_hd__buf_2
[ $status = 2 ] && grep -q 'buf_2 was not characterised' "$scratch/refit_new_cell.err" \
  && [ "$(snapshot "$build")" = "$before" ] && [ ! -d "$build/work/plain/tt_025C_1v80/buf_2" ]
check $? "a refit of a cell never characterised exits 2 and changes nothing"
sed -i '3s/,[^,]*$/,x/' "$cell/measurements/A-Y-rise.csv"
before=$(snapshot "$build")
run refit_damaged "${refit[@]}" --build "$build"
[ $status = 2 ] && grep -q 'A-Y-rise.csv:3' "$scratch/refit_damaged.err" && [ "$(snapshot "$build")" = "$before" ] \
  && ! ls -d "$build"/staging-* > /dev/null 2>&1
check $? "a refit with a damaged measurements file exits 2 and changes nothing"
rm "$cell/measurements/A-Y-rise.csv"
before=$(snapshot "$build")
run refit_missing "${refit[@]}" --build "$build"
[ $status = 2 ] && grep -q 'A-Y-rise.csv' "$scratch/refit_missing.err" && [ "$(snapshot "$build")" = "$before" ]
check $? "a refit with a missing measurements file exits 2 and changes nothing"

# a characterisation that holds the build folder refuses a refit
build=$(fresh_build refit_locked)
before=$(snapshot "$build")
"$zulu" characterise "${one_cell[@]}" --build "$build" --jobs 1 > "$scratch/locked.out" 2> "$scratch/locked.err" < /dev/null &
pid=$!
wait_for '^corner ' "$scratch/locked.err" $pid
run refit_locked "${refit[@]}" --build "$build"
refused=$status
kill -TERM $pid
wait $pid
[ $refused = 2 ] && grep -q 'in use by another zulu run' "$scratch/refit_locked.err" && [ "$(snapshot "$build")" = "$before" ]
check $? "a refit is refused while a characterisation holds the build folder"

# names that are not full kit names, arcs that are paths, bad job counts
build=$(fresh_build names)
for cell in sky130_fd_sc_hs__inv_2 inv_2; do
  run cell "$zulu" query --build "$build" --cell $cell --arc A-Y-fall --transition 50p --load 10f
  [ $status = 2 ] && grep -q -- "$cell" "$scratch/cell.err"
  check $? "cell name $cell is refused"
done
run arc_path "$zulu" query --build "$build" --cell sky130_fd_sc_hd__inv_2 --arc ../inv_2/A-Y-rise --transition 50p --load 10f
[ $status = 2 ] && grep -q -- '../inv_2/A-Y-rise' "$scratch/arc_path.err"
check $? "an arc given as a path is refused"
run arc_unknown "$zulu" query --build "$build" --cell sky130_fd_sc_hd__inv_2 --arc B-Y-fall --transition 50p --load 10f
[ $status = 2 ] && grep -q 'characterised arcs: A-Y-fall, A-Y-rise' "$scratch/arc_unknown.err"
check $? "an unknown arc is answered with the characterised arcs"
run corner_unknown "$zulu" query --build "$build" --corner ff_n40C_1v95 --cell sky130_fd_sc_hd__inv_2 --arc A-Y-fall \
  --transition 50p --load 10f
[ $status = 2 ] && grep -q 'characterised corners: tt_025C_1v80' "$scratch/corner_unknown.err"
check $? "an uncharacterised corner is answered with the characterised corners"
for count in 0 -1; do
  run jobs "$zulu" characterise "${one_cell[@]}" --build "$build" --jobs=$count
  [ $status != 0 ] && grep -q -- '--jobs' "$scratch/jobs.err" && ! grep -q ' runs, ' "$scratch/jobs.err"
  check $? "--jobs $count is refused"
done

# transitions and loads that are not positive finite numbers
for transition in -5p 0 nan inf; do
  run transition "$zulu" query --build "$build" --cell sky130_fd_sc_hd__inv_2 --arc A-Y-fall --transition=$transition --load 10f
  [ $status = 2 ] && grep -q "invalid transition '$transition'" "$scratch/transition.err"
  check $? "transition $transition is refused"
done
for load in -10f 0; do
  run load "$zulu" query --build "$build" --cell sky130_fd_sc_hd__inv_2 --arc A-Y-fall --transition 50p --load=$load
  [ $status = 2 ] && grep -q "invalid load '$load'" "$scratch/load.err"
  check $? "load $load is refused"
done

# the bench reports an arc with an empty region as coverage 0 and runs its other arcs
build=$(fresh_build empty_region)
sed -i 's/^cells .*/cells 0 0 0/' "$build/work/plain/tt_025C_1v80/inv_2/regions/A-Y-rise.region"
echo "case: held-out bench of inv_2 with the region of A-Y-rise emptied"
run empty_region "$zulu" heldout --build "$build" --cell sky130_fd_sc_hd__inv_2 --jobs $jobs
[ $status = 0 ] && grep -qx 'A_Y_rise_coverage = 0' "$scratch/empty_region.out" \
  && ! grep -q 'A_Y_rise_worst_ratio' "$scratch/empty_region.out" && grep -q 'A_Y_fall_worst_ratio' "$scratch/empty_region.out" \
  && grep -q 'A-Y-rise: empty validity region, no held-out point to run' "$scratch/empty_region.err"
check $? "the bench gives an arc with an empty region coverage 0 and no held-out run"

echo "cases: $passed passed, $failed failed"
[ $failed = 0 ]
