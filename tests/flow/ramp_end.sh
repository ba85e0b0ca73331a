#!/usr/bin/env bash
# Judge a run of zulu heldout --points on a fixed line: every point ran, and
# every point inside the region is within the bound, or the miss is listed
set -u
output=$1 arc=$2 points=$3 key=$4 pending=${5:-signoff/pending}
source "$(dirname "${BASH_SOURCE[0]}")/listed.sh" || exit 1
for file in "$output" "$points" "$pending"; do
  [ -f "$file" ] || { echo "ramp-end line: $file is missing" >&2; exit 1; }
done
figure=${arc//-/_}

# count the point rows and read the summary
expected=$(($(grep -c . "$points") - 1))
rows=$(awk -F, 'NR > 1 && NF == 5' "$output" | grep -c . || true)
failed=$(awk -F, 'NR > 1 && NF == 5 && $4 == "failed"' "$output" | grep -c . || true)
inside=$(awk -F' = ' -v key="${figure}_points_inside" '$1 == key {print $2}' "$output")
worst=$(awk -F' = ' -v key="${figure}_points_worst_ratio" '$1 == key {print $2}' "$output")
if [ "$rows" != "$expected" ] || [ -z "$inside" ]; then
  echo "ramp-end line: $output holds $rows of $expected points or lacks its summary" >&2
  exit 1
fi
if [ "$failed" != 0 ]; then
  echo "ramp-end line: $failed runs failed" >&2
  exit 1
fi

# A line with no point inside the region checks nothing, so it counts as a
# miss: the region must not shed the line in place of a repaired model.
if [ "$inside" = 0 ]; then
  verdict "ramp-end line" line "$key" "$pending" 1 "$arc, no point inside the region"
  exit $?
fi
if ! [[ $worst =~ ^[0-9]+(\.[0-9]+)?(e-?[0-9]+)?$ ]]; then
  echo "ramp-end line: worst ratio '$worst' is not a number" >&2
  exit 1
fi

# judge the worst ratio against the bound
if awk -v worst="$worst" 'BEGIN {exit !(worst <= 1)}'; then
  echo "ramp-end line: $arc worst ratio $worst over $inside points inside the region"
  verdict "ramp-end line" line "$key" "$pending" 0 ""
  exit $?
fi
verdict "ramp-end line" line "$key" "$pending" 1 "$arc worst ratio $worst over 1"
exit $?
