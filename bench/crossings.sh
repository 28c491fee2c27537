#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# crossings.sh   shortest block benches at the corner crossings
# ----------------------------------------------------------------------------
# usage: bench/crossings.sh OUTDIR BENCH...
set -u

out=$1
shift
mkdir -p "$out"

# name, configuration, corner, extra signoff sim arguments
crossings=(
  "ss_1v98_m20         signoff/hensd.toml  ss_1v62_m20          --at vdd=1.98"
  "ff_1v62_85          signoff/hensd.toml  ff_1v98_85           --at vdd=1.62"
  "ss_1v62_m20_rc_high bench/crossings.toml ss_1v62_m20_rc_high"
  "ff_1v98_85_rc_low   bench/crossings.toml ff_1v98_85_rc_low"
)

# Runs of one bench share its output folder, so each bench walks the
# crossings in turn while the benches run side by side.
run_bench() {
  local bench=$1 line name config corner extra folder
  for line in "${crossings[@]}"; do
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
