#!/usr/bin/env bash
# Print signoff/pending and fail when a row names an accuracy check
set -u
file=${1:-signoff/pending}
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
exit 0
