#!/usr/bin/env bash
# Print signoff/pending and fail when a row names an accuracy check, or when
# a miss of the characterisation run is not on the list
set -u
file=${1:-signoff/pending}
shift || true
if [ ! -f "$file" ]; then
  echo "pending: $file is missing" >&2
  exit 1
fi

rows=$(grep -vE '^\s*(#|$)' "$file")
count=$(printf '%s\n' "$rows" | grep -c . || true)
echo "pending: $count rows in $file"
printf '%s\n' "$rows" | sed 's/^/  /'

# an accuracy gate is a signoff arcs, reference or spec item, or a row
# under zulu:accuracy
bad=$(printf '%s\n' "$rows" | awk '{print $1}' | grep -E '^[^:]+:(arcs|reference|spec)(:|$)|^zulu:accuracy' || true)
if [ -n "$bad" ]; then
  echo "pending: accuracy gates may not stand on the list:" >&2
  printf '  %s\n' $bad >&2
  exit 1
fi

# every miss that a run wrote must stand on the list by its key
status=0
for misses in "$@"; do
  if [ ! -f "$misses" ]; then
    echo "pending: misses file $misses is missing" >&2
    exit 1
  fi
  while read -r key _; do
    [ -n "$key" ] || continue
    if ! printf '%s\n' "$rows" | awk '{print $1}' | grep -qxF -- "$key"; then
      echo "pending: $key missed in $misses but is not on the list" >&2
      status=1
    fi
  done < "$misses"
done
exit $status
