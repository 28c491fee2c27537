#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# sweep.sh   benches at the corners or at their crossings
# ----------------------------------------------------------------------------
set -u

if [ $# -lt 3 ]; then
  echo "usage: bench/sweep.sh corners|crossings OUTDIR BENCH..." >&2
  exit 2
fi
set_name=$1
out=$2
shift 2
mkdir -p "$out"

# name, configuration, corner, extra signoff sim arguments
case $set_name in
  corners)
    runs=(
      "tt_1v80_27          signoff/hensd.toml   tt_1v80_27"
      "ss_1v62_m20         signoff/hensd.toml   ss_1v62_m20"
      "ff_1v98_85          signoff/hensd.toml   ff_1v98_85"
    ) ;;
  crossings)
    runs=(
      "ss_1v98_m20         signoff/hensd.toml   ss_1v62_m20          --at vdd=1.98"
      "ff_1v62_85          signoff/hensd.toml   ff_1v98_85           --at vdd=1.62"
      "ss_1v62_m20_rc_high bench/crossings.toml ss_1v62_m20_rc_high"
      "ff_1v98_85_rc_low   bench/crossings.toml ff_1v98_85_rc_low"
    ) ;;
  *)
    echo "sweep.sh: unknown set $set_name" >&2
    exit 2 ;;
esac
# ONLY narrows the set to the names it lists
if [ -n "${ONLY:-}" ]; then
  kept=()
  for line in "${runs[@]}"; do
    for name in $ONLY; do
      [[ $line == "$name "* ]] && kept+=("$line")
    done
  done
  runs=("${kept[@]}")
fi

# Runs of one bench share its output folder, so each bench walks the corners
# in turn while up to four benches run side by side.
run_bench() {
  local bench=$1 line name config corner extra folder
  for line in "${runs[@]}"; do
    read -r name config corner extra <<<"$line"
    folder=build/signoff/$(basename "$config" .toml).sim.$bench/spec
    if signoff sim "$config" "$bench" --corner "$corner" --samples 0 $extra \
         > "$out/$name.$bench.log" 2>&1 && [ -s "$folder/table.md" ]; then
      cp "$folder/table.md" "$out/$name.$bench.md"
    else
      touch "$out/$name.$bench.failed"
    fi
  done
}

for bench in "$@"; do
  run_bench "$bench" &
  while [ "$(jobs -rp | wc -l)" -ge 4 ]; do wait -n; done
done
wait
