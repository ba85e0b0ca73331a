#!/usr/bin/env bash
# Ramp-end lines: for each stack arc, a line of 36 ngspice runs in TR at the
# least load of its region where the model's last crossing (TCP 0.1 of a
# fall, TCP 0.9 of a rise) meets the end of the input ramp, through that TR
# usage: scripts/ramp_end_lines.sh BUILD CELL:ARC ...   e.g. nand2_8:A-Y-fall
set -u
build=${1:?usage: ramp_end_lines.sh BUILD CELL:ARC ...}
shift
here=$(cd "$(dirname "$0")/.." && pwd)
zulu=$here/build/zulu
work=$build/work/plain/tt_025C_1v80
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
status=0
printf '%-22s %-10s %-11s %-8s %-8s %s\n' arc "Cl (fF)" "TR* (ps)" inside worst "worst at"
for spec in "$@"; do
  short=${spec%%:*} arc=${spec#*:}
  cell=sky130_fd_sc_hd__$short
  model=$work/$short/models/$arc.model
  region=$work/$short/regions/$arc.region
  for file in "$model" "$region"; do
    [ -f "$file" ] || { echo "ramp-end lines: $file is missing" >&2; exit 1; }
  done

  # read the ramp and the edge from the model file
  factor=$(awk '$1 == "ramp_factor" {print $2}' "$model")
  threshold=$(awk '$1 == "input_threshold" {print $2}' "$model")
  edge=$(awk '$1 == "output_edge" {print $2}' "$model")
  [ -n "$factor" ] && [ -n "$threshold" ] && [ -n "$edge" ] || { echo "ramp-end lines: $model lacks its ramp" >&2; exit 1; }
  last=$([ "$edge" = fall ] && echo 0.1 || echo 0.9)

  # take the least load of the region where the model's last crossing
  # meets the ramp's end, scanning the region's TR span at each load of its
  # outline from the least up
  crossing="" load=""
  for candidate in $(awk '$1 == "outline" {for (i = 2; i <= NF; i++) {split($i, v, ","); print v[2]}}' "$region" | sort -gu); do
    read -r low high < <(awk -v c="$candidate" '$1 == "outline" {
        for (i = 2; i <= NF; i++) { split($i, v, ","); if (v[2] == c) { if (!(lo) || v[1] < lo) lo = v[1]; if (v[1] > hi) hi = v[1] } }
        print lo, hi; exit }' "$region")
    previous=""
    for k in $(seq 0 47); do
      tr=$(awk -v a="$low" -v b="$high" -v k="$k" 'BEGIN {printf "%.6e", a * exp(log(b / a) * k / 47)}')
      tcp=$("$zulu" query --build "$build" --cell "$cell" --arc "$arc" --transition "$tr" --load "$candidate" 2>/dev/null \
            | awk -F, -v v="$last" '$1 == v {print $2}')
      [ -n "$tcp" ] || continue
      gap=$(awk -v t="$tcp" -v r="$tr" -v f="$factor" -v h="$threshold" 'BEGIN {printf "%.6e", t - (1 - h) * f * r}')
      if [ -n "$previous" ] && awk -v p="$previous" -v g="$gap" 'BEGIN {exit !(p > 0 && g <= 0)}'; then
        crossing=$(awk -v a="$previous_tr" -v b="$tr" -v p="$previous" -v g="$gap" 'BEGIN {printf "%.6e", a + (b - a) * p / (p - g)}')
        break
      fi
      previous=$gap previous_tr=$tr
    done
    load=$candidate
    [ -n "$crossing" ] && break
  done
  if [ -z "$load" ]; then
    printf '%-22s empty region, no line\n' "$short $arc"
    continue
  fi
  if [ -z "$crossing" ]; then
    printf '%-22s %-10s the last crossing never meets the ramp end inside the region\n' "$short $arc" "-"
    continue
  fi

  # run 36 points from 0.83 to 1.8 times that TR
  points=$scratch/${short}_$arc.csv
  { echo "transition_s,load_f"
    for k in $(seq 0 35); do awk -v c="$crossing" -v k="$k" -v l="$load" 'BEGIN {printf "%.6e,%s\n", c * (0.83 + 0.97 * k / 35), l}'; done
  } > "$points"
  "$zulu" heldout --build "$build" --cell "$cell" --arc "$arc" --points "$points" > "$scratch/out" 2> "$scratch/err" || status=1
  figure=${arc//-/_}
  inside=$(awk -F' = ' -v key="${figure}_points_inside" '$1 == key {print $2}' "$scratch/out")
  worst=$(awk -F' = ' -v key="${figure}_points_worst_ratio" '$1 == key {print $2}' "$scratch/out")
  where=$(awk -F, -v w="$worst" 'NR > 1 && NF == 5 && $3 == 1 && $4 == w {printf "TR %.4g ps, %s", $1 * 1e12, $5; exit}' "$scratch/out")
  [ -n "$inside" ] || { echo "ramp-end lines: no summary for $short $arc" >&2; cat "$scratch/err" >&2; status=1; continue; }
  printf '%-22s %-10s %-11s %-8s %-8s %s\n' "$short $arc" "$(awk -v c="$load" 'BEGIN {printf "%.4g", c * 1e15}')" \
    "$(awk -v c="$crossing" 'BEGIN {printf "%.4g", c * 1e12}')" "$inside" "${worst:-none}" "$where"
  if [ -n "$worst" ] && awk -v w="$worst" 'BEGIN {exit !(w > 1)}'; then status=1; fi
done
exit $status
