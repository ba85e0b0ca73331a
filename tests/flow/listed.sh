# Listed misses of the pending list

# Give status 0 when a row of PENDING begins with KEY
listed() {
  local key=$1 pending=$2
  grep -vE '^\s*(#|$)' "$pending" | awk '{print $1}' | grep -qxF -- "$key"
}

# Judge a case against the pending list. MISSED is 0 for a pass, and
# FINDING names the miss.
verdict() {
  local label=$1 subject=$2 key=$3 pending=$4 missed=$5 finding=$6
  if ! [ -f "$pending" ]; then
    echo "$label: $pending is missing" >&2
    return 1
  fi

  # a pass with its key listed leaves a stale row
  if [ "$missed" = 0 ]; then
    if listed "$key" "$pending"; then
      echo "$label: $key is on the pending list but the $subject passes" >&2
      return 1
    fi
    return 0
  fi

  # a miss passes only as a listed row
  if listed "$key" "$pending"; then
    echo "$label: $finding, listed as $key"
    return 0
  fi
  echo "$label: $finding and $key is not on the pending list" >&2
  return 1
}
