#!/usr/bin/env bash
# Writes runs/crossings.txt: the short benches at the crossed corners of bench/crossings.toml.
set -uo pipefail
cd "$(dirname "$0")/.."
out=runs/crossings.txt
corners="ff_hot_low_supply ss_cold_high_supply ss_hot_low_rc ff_cold_high_rc"
benches="sp sp_wide supply startup wake wake_short function strong strong_sleep"
{
  echo "Command: signoff sim bench/crossings.toml BENCH --corner CORNER --samples 0"
  echo "$(.venv/bin/python -c 'import sys; sys.path.insert(0, "runs"); import single_bench; print(single_bench.netlist_source())'). Rows are judged as in signoff/duflna.toml."
  for corner in $corners; do
    echo
    echo "== $corner"
    for bench in $benches; do
      signoff sim bench/crossings.toml "$bench" --corner "$corner" --samples 0 2>&1 | grep -E "^$bench |^row "
    done
  done
} > "$out"
cat "$out"
