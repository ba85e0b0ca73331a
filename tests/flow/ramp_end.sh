#!/usr/bin/env bash
# Judge a run of zulu heldout --points on a fixed line: every point ran, and
# every point inside the region is within the bound, or the miss is listed
set -u
output=$1 arc=$2 points=$3 key=$4 pending=${5:-signoff/pending}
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
listed=$(grep -vE '^\s*(#|$)' "$pending" | awk '{print $1}' | grep -cxF -- "$key" || true)
if [ "$inside" = 0 ]; then
  if [ "$listed" != 0 ]; then
    echo "ramp-end line: $arc, no point inside the region, listed as $key"
    exit 0
  fi
  echo "ramp-end line: $arc, no point inside the region and $key is not on the pending list" >&2
  exit 1
fi
if ! [[ $worst =~ ^[0-9]+(\.[0-9]+)?(e-?[0-9]+)?$ ]]; then
  echo "ramp-end line: worst ratio '$worst' is not a number" >&2
  exit 1
fi

# a miss passes only as a listed row
if awk -v worst="$worst" 'BEGIN {exit !(worst <= 1)}'; then
  echo "ramp-end line: $arc worst ratio $worst over $inside points inside the region"
  if [ "$listed" != 0 ]; then
    echo "ramp-end line: $key is on the pending list but the line passes" >&2
    exit 1
  fi
  exit 0
fi
if [ "$listed" != 0 ]; then
  echo "ramp-end line: $arc worst ratio $worst over 1, listed as $key"
  exit 0
fi
echo "ramp-end line: $arc worst ratio $worst over 1 and $key is not on the pending list" >&2
exit 1
