#!/usr/bin/env bash
# Judge of a table-centre case
set -u
output=$1 arc=$2 points=$3 key=$4 pending=${5:-signoff/pending}
source "$(dirname "${BASH_SOURCE[0]}")/listed.sh" || exit 1
for file in "$output" "$points" "$pending"; do
  [ -f "$file" ] || { echo "table case: $file is missing" >&2; exit 1; }
done
figure=${arc//-/_}
header=transition_s,load_f,source,delay_ratio,slew_ratio,crossing_ratio,crossing_threshold,model_interpolation,stand_in_difference

# Write the number pattern with [.] and not an escaped dot, because awk reads
# the escapes of a -v value and would turn it into a dot that matches anything.
number='^[0-9]+([.][0-9]+)?([eE][-+]?[0-9]+)?$'

# count the points
expected=$(($(grep -c . "$points") - 1))
if [ "$expected" -lt 1 ]; then
  echo "table case: $points holds no point" >&2
  exit 1
fi
if [ "$(head -n 1 "$output")" != "$header" ]; then
  echo "table case: $output does not begin with the table header" >&2
  exit 1
fi

# read the point rows
read -r rows failed garbled over sources < <(awk -F, -v number="$number" '
  NR > 1 && NF == 9 {
    rows++
    if ($4 == "failed" || $5 == "failed" || $6 == "failed") { failed++; next }
    if ($3 !~ /^(model|mixed|direct)$/ || $4 !~ number || $5 !~ number || $6 !~ number) { garbled++; next }
    if ($4 + 0 > 1 || $5 + 0 > 1 || $6 + 0 > 1) over++
    seen[$3] = 1
  }
  END {
    split("model mixed direct", order, " ")
    for (i = 1; i <= 3; i++) if (order[i] in seen) list = list " " order[i]
    printf "%d %d %d %d%s\n", rows, failed, garbled, over, list
  }' "$output")
if [ "$rows" != "$expected" ]; then
  echo "table case: $output holds $rows of $expected points" >&2
  exit 1
fi
if [ "$failed" != 0 ]; then
  echo "table case: runs failed at $failed of $expected points" >&2
  exit 1
fi
if [ "$garbled" != 0 ]; then
  echo "table case: rows of $garbled of $expected points hold a source or ratio that does not read" >&2
  exit 1
fi

# read the summary
summary() {
  awk -F' = ' -v key="${figure}_table_$1" '$1 == key {print $2}' "$output"
}
declare -A found
for name in points failed_runs over_bound; do
  found[$name]=$(summary $name)
  if ! [[ ${found[$name]} =~ ^[0-9]+$ ]]; then
    echo "table case: ${figure}_table_$name is '${found[$name]}', missing or not a count" >&2
    exit 1
  fi
done
if [ "${found[points]}" != "$expected" ] || [ "${found[failed_runs]}" != 0 ] || [ "${found[over_bound]}" -gt "$expected" ]; then
  echo "table case: summary of $output gives ${found[points]} points, ${found[failed_runs]} failed runs and ${found[over_bound]} over the bound for $expected points" >&2
  exit 1
fi

# read the worst ratio of each source in the rows
findings=
for source in $sources; do
  worst=$(summary ${source}_worst_ratio)
  if ! [[ $worst =~ $number ]]; then
    echo "table case: ${figure}_table_${source}_worst_ratio is '$worst', missing or not a number" >&2
    exit 1
  fi
  findings+="$source worst ratio $worst, "
  if [ "$over" = 0 ] && awk -v worst="$worst" 'BEGIN {exit !(worst > 1)}'; then
    over=1
  fi
done

# A printed ratio may round a figure just over 1 down to 1, so the count may
# exceed the rows printed over 1 but must not fall short of them.
if [ "${found[over_bound]}" -lt "$over" ]; then
  echo "table case: $output prints a ratio over 1 at $over of $expected points but counts ${found[over_bound]} over the bound" >&2
  exit 1
fi
echo "table case: $arc, ${findings}${found[over_bound]} of $expected points over the bound"

# judge the over-bound count
missed=$([ "${found[over_bound]}" = 0 ] && echo 0 || echo 1)
verdict "table case" table "$key" "$pending" $missed "$arc, ${found[over_bound]} of $expected points over the bound"
exit $?
