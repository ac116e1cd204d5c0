#!/usr/bin/env bash
# Writes runs/crossings.txt: the short benches at the crossed corners of bench/crossings.toml, the
# four corners side by side, each a single-threaded worker with run folders of its own.
set -uo pipefail
cd "$(dirname "$0")/.."
out=runs/crossings.txt
corners="ff_hot_low_supply ss_cold_high_supply ss_hot_low_rc ff_cold_high_rc"
benches="sp sp_wide supply startup wake wake_short wake_glitch function strong strong_sleep"
work=build/crossings
rm -rf "$work"
mkdir -p "$work"
for corner in $corners; do
  (
    for bench in $benches; do
      signoff sim bench/crossings.toml "$bench" --corner "$corner" --samples 0 --out "$work/$corner.$bench" 2>&1 \
        | grep -E "^$bench |^row " || echo "$bench $corner: no figures printed, the run failed"
    done > "$work/$corner.txt"
  ) &
done
wait
{
  echo "Command: signoff sim bench/crossings.toml BENCH --corner CORNER --samples 0"
  echo "$(.venv/bin/python -c 'import sys; sys.path.insert(0, "runs"); import single_bench; print(single_bench.netlist_source())'). Rows are judged as in signoff/duflna.toml."
  for corner in $corners; do
    echo
    echo "== $corner"
    cat "$work/$corner.txt"
  done
} > "$out"
cat "$out"
