#!/usr/bin/env bash
# Writes runs/cpu_tt.txt: CPU seconds of every bench at tt, the function bench's timepoints and the
# extracted device count.
set -euo pipefail
cd "$(dirname "$0")/.."
out=runs/cpu_tt.txt
benches="sp sp_wide noise supply wake wake_short power startup function sleep strong strong_sleep model"
{
  echo "Command: signoff sim signoff/duflna.toml BENCH --corner tt --samples 0 ($(.venv/bin/python -c 'import sys; sys.path.insert(0, "runs"); import single_bench; print(single_bench.netlist_source())'))"
  echo "The sign-off repeats sp and startup for 10 mismatch samples at tt on top of its five corners."
  echo "Machine: $(nproc) cores, one ngspice thread a run; CPU seconds are user plus system of the whole command."
  echo
  printf '%-10s %12s\n' bench cpu_s
  for bench in $benches; do
    cpu=$( { /usr/bin/time -f '%U %S' signoff sim signoff/duflna.toml "$bench" --corner tt --samples 0 >/dev/null; } 2>&1 | tail -n 1 | awk '{print $1 + $2}')
    printf '%-10s %12s\n' "$bench" "$cpu"
  done
  raw=build/signoff/duflna.sim.function/spec/function/tt/function.raw
  echo
  echo "function timepoints: $(grep -a -m1 '^No. Points' "$raw" | awk '{print $3}')"
  netlist=build/signoff/duflna.sim.function/netlists/lna_core.spice
  echo "extracted lna_core: $(grep -ci '^x' "$netlist") devices, $(grep -ci '^c' "$netlist") parasitic capacitors"
} > "$out"
cat "$out"
