"""Writes runs/bias_rail.txt: the thin bias devices on the local rail under a 0 dBm tone, awake and
asleep, at tt and at the fast corners, where the supply is 1.98 V.

Each case runs bench/strong.sp (awake) or bench/strong_sleep.sp (asleep) through signoff sim. The
earlier tries on the pad's supply are kept in runs/bias_rail_pad_supply.txt.
"""
import pathlib
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "runs"))
from duflna import post, ratings  # noqa: E402
from duflna.raw import read_plot  # noqa: E402
from single_bench import netlist_source, simulate  # noqa: E402

CORNERS = ["tt", "ff_cold", "ff_hot"]
BENCHES = {"awake": "strong", "asleep": "strong_sleep"}
WINDOW = (0.0, 150e-9)


def run(job):
    corner, state = job
    bench = BENCHES[state]
    start = time.time()
    folder = simulate(f"rail_{state}_{corner}", (ROOT / "bench" / f"{bench}.sp").read_text(), corner)
    plot = read_plot(str(folder / f"{bench}.raw"))
    subcircuits, top = ratings.parse(ratings.netlist_text(folder))
    devices = ratings.transistors(subcircuits, top)
    worst = ratings.worst(ratings.device_peaks(plot, devices, *WINDOW), ratings.figure_names(devices, post.RF_NETS))
    volts, device = worst["bias_thin_v_max"]

    time_s = np.real(plot[plot.scale])
    inside = (time_s >= WINDOW[0]) & (time_s <= WINDOW[1])
    vss, vdd, rail = (np.real(plot[f"v({net})"])[inside] for net in ("vss", "vdd", "xdut.rail"))
    return {"corner": corner, "state": state, "volts": volts, "device": device,
            "rail_peak": float(np.max(rail - vss)), "vdd_peak": float(np.max(vdd - vss)),
            "drop": float(np.mean(vdd - rail)), "seconds": time.time() - start}


def main():
    jobs = [(corner, state) for corner in CORNERS for state in BENCHES]
    with ThreadPoolExecutor(3) as pool:
        results = list(pool.map(run, jobs))
    lines = [
        "Command: .venv/bin/python runs/bias_rail.py (signoff sim of bench/strong.sp and bench/strong_sleep.sp, "
        "one corner a run)",
        f"Source: {netlist_source()}.",
        "Over the 150 ns of a 0 dBm tone: the largest |Vds|, |Vgs| or |Vgd| of the thin bias and SLEEP logic",
        "transistors (limit 1.98 V), the highest rail and pad vdd against the die's vss, and the header's mean drop.",
        "",
        "| corner | state | bias_thin_v_max V | device | rail - vss peak V | vdd - vss peak V | header drop mV | s |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        lines.append(f"| {result['corner']} | {result['state']} | {result['volts']:.3f} | {result['device']} | "
                     f"{result['rail_peak']:.3f} | {result['vdd_peak']:.3f} | {1e3 * result['drop']:.1f} | "
                     f"{result['seconds']:.0f} |")
    (ROOT / "runs" / "bias_rail.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
