#!/usr/bin/env bash
# tockchar bench: a benchmark, not a test. Runs the release run (every cell of the cell list at every corner of the
# corner file) twice and prints, for each, its jobs, cache hits, wall time, ngspice's own analysis time summed over the
# runs made, the analysis limit (that sum shared among the workers) and wall / limit:
#   cold        one deck a (cell, arc, input slew), an empty cache
#   warm        the same again, every deck from the cache
# and for each, the flops' constraint searches apart (their probes and wall time, part of the run's).
# With ONE_POINT=1 it also runs the same job with one ngspice process a load point (--points-per-deck 1, an empty
# cache), side by side; that run takes about three times the cold one.
# usage: tools/bench.sh TOCKCHAR CELLS CORNERS OUT_DIR JOBS
set -euo pipefail
tockchar=$1 cells=$2 corners=$3 out=$4 jobs=$5
rm -rf "$out"
mkdir -p "$out"
summary() {  # label, then tockchar run's extra flags
  local label=$1; shift
  local dir="$out/$label"
  "$tockchar" run --cells "$cells" --corners "$corners" --out "$dir/lib" --runs "$dir/runs" --jobs "$jobs" "$@" \
    > "$out/$label.txt"
  # "tockchar: N ngspice jobs, H from the cache, W s wall, A s of ngspice analysis on K workers"
  local line
  line=$(grep -E '^tockchar: [0-9]+ ngspice jobs' "$out/$label.txt" | tail -n 1)
  [ -n "$line" ] || { echo "bench: no summary line from the $label run" >&2; exit 1; }
  awk -v label="$label" '{
      jobs = $2; hits = $5; wall = $9; ana = $12; workers = $18;
      if (ana > 0) { limit = ana / workers; ratio = sprintf("%.2f", wall / limit) } else { limit = 0; ratio = "-" }
      printf "%-10s %6d %7d %9.1f %12.1f %9.1f %10s\n", label, jobs, hits, wall, ana, limit, ratio
    }' <<<"$line"
  # The flops' constraint searches apart: "tockchar: constraints: P probes, W s wall"
  local cons
  cons=$(grep -E '^tockchar: constraints: ' "$out/$label.txt" | tail -n 1)
  [ -n "$cons" ] || { echo "bench: no constraints line from the $label run" >&2; exit 1; }
  awk -v label="$label" '{ printf "%-10s constraints: %d probes, %.1f s wall (of the run'"'"'s wall above)\n", label, $3, $5 }' <<<"$cons"
}
echo "tockchar bench: $(grep -cvE '^[[:space:]]*(#|$)' "$cells") cells x $(grep -cvE '^[[:space:]]*(#|$)' "$corners") corners, $jobs workers, $(date -u +%Y-%m-%d)"
printf "%-10s %6s %7s %9s %12s %9s %10s\n" run jobs cached wall_s analysis_s limit_s wall/limit
summary cold --cache "$out/cache"
summary warm --cache "$out/cache"
if [ "${ONE_POINT:-0}" = 1 ]; then
  summary one_point --cache "$out/cache_one_point" --points-per-deck 1
fi
