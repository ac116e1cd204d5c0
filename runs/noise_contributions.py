"""Writes runs/noise_contributions.txt: each device's share of the output noise at 2.4 GHz, tt.

The noise bench is copied with a per-device summary (.noise ... 1) and run through signoff sim.
"""
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "runs"))
from duflna import measure, ratings  # noqa: E402
from duflna.raw import read_plot  # noqa: E402
from single_bench import netlist_source, simulate  # noqa: E402

CORE = "xdut.xdie.xcore"

deck = (ROOT / "bench" / "noise.sp").read_text()
deck = deck.replace("noise v(out) vsource lin 3 2.39g 2.41g",
                    "noise v(out) vsource lin 3 2.39g 2.41g 1")
deck = deck.replace("wrdata noise.txt inoise_spectrum",
                    "wrdata noise.txt inoise_spectrum\nwrite contributions.raw all")
folder = simulate("noise_contributions", deck, "tt", post=".venv/bin/python -m duflna.post noise")
frequency, inoise = measure.read_wrdata(str(folder / "noise.txt"))
point = measure.point(frequency, 2.4e9)
nf = measure.noise_figure_db(inoise[point])

# the extraction renumbers the core's instances, so R_iso is found as the poly resistor from ibias to gate
subcircuits, top = ratings.parse(ratings.netlist_text(folder))
_, instances = ratings.subcircuit_at(subcircuits, top, CORE)
isolation = [instance for instance, nets, master in instances
             if master.startswith("sky130_fd_pr__res_") and set(nets[:2]) == {"ibias", "gate"}]
if not isolation:
    raise SystemExit(f"no resistor from ibias to gate in {CORE}")

plot = read_plot(str(folder / "contributions.raw"))
if measure.point(np.real(plot["frequency"]), 2.4e9) != point:
    raise SystemExit("noise.txt and contributions.raw disagree on frequency points")
total = np.real(plot["onoise_spectrum"][point]) ** 2
shares = {}
for name in plot.vectors:
    # mos totals are onoise.DEVICE, their parts onoise.DEVICE.PART; other devices onoise_DEVICE
    if not name.startswith(("onoise.", "onoise_")) or name in ("onoise_spectrum", "onoise_total"):
        continue
    device = name[len("onoise."):]
    if name.startswith("onoise.") and not re.search(r"msky130_fd_pr__\w+$", device):
        continue
    if device.endswith(("_thermal", "_1overf")):
        continue
    shares[device] = np.real(plot[name][point]) ** 2 / total * 100

lines = [
    "Noise contributions at tt",
    "",
    "Run with `.venv/bin/python runs/noise_contributions.py`: bench/noise.sp with a per-device",
    "summary (.noise ... 1), through signoff sim on a copy under build/runs, at tt.",
    f"Netlists: {netlist_source()}. The 50 ohm source is held at 290 K and the load is",
    "noiseless. The kit's M1 model has no gate resistance, so none appears here.",
    f"NF at 2.4 GHz: {nf:.2f} dB. Shares are of the output noise power at 2.4 GHz.",
    "",
    "| share % | device |",
    "|---|---|",
]
for device, share in sorted(shares.items(), key=lambda item: -item[1]):
    if share >= 0.01:
        lines.append(f"| {share:.2f} | {device} |")
riso = sum(share for device, share in shares.items()
           if any(device.startswith(f"r.{CORE}.{instance}.") for instance in isolation))
if not riso > 0:
    raise SystemExit(f"R_iso ({', '.join(isolation)}) has no share of the output noise")
lines += ["", f"R_iso's share is {riso:.2f}%, which adds "
          f"{10 * np.log10(1 / (1 - riso / 100)):.3f} dB to the noise figure."]
(ROOT / "runs" / "noise_contributions.txt").write_text("\n".join(lines) + "\n")
print("\n".join(lines))
