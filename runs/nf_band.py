"""Writes runs/nf_band.txt and runs/nf_band.csv: noise figure from 2.3 to 2.5 GHz.

The deck is bench/noise.sp with its sweep widened to 41 points over the band, run through signoff
sim at tt, ss_hot and ff_cold one corner at a time.
"""
import csv
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "runs"))
from duflna import measure  # noqa: E402
from single_bench import netlist_source, simulate  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold"]
SWEEP = "noise v(out) vsource lin 3 2.39g 2.41g"
WIDE = "noise v(out) vsource lin 41 2.3g 2.5g"
MARKS_GHZ = [2.3, 2.35, 2.4, 2.45, 2.5]


def band_deck():
    deck = (ROOT / "bench" / "noise.sp").read_text()
    if deck.count(SWEEP) != 1:
        raise SystemExit(f"bench/noise.sp no longer holds '{SWEEP}'")
    return deck.replace(SWEEP, WIDE)


def main():
    deck = band_deck()
    curves = {}
    for corner in CORNERS:
        folder = simulate(f"nf_band_{corner}", deck, corner)
        frequency, inoise = measure.read_wrdata(str(folder / "noise.txt"))
        if len(frequency) != 41:
            raise SystemExit(f"{corner}: noise.txt has {len(frequency)} points, expected 41")
        curves[corner] = (frequency, measure.noise_figure_db(inoise))

    with open(ROOT / "runs" / "nf_band.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "frequency_ghz", "nf_db"])
        for corner in CORNERS:
            for frequency, nf in zip(*curves[corner]):
                writer.writerow([corner, f"{frequency / 1e9:.3f}", f"{nf:.4f}"])

    lines = [
        "Command: .venv/bin/python runs/nf_band.py (make nf-band), signoff sim of a copy of "
        "bench/noise.sp with the sweep set to 'lin 41 2.3g 2.5g' at each corner.",
        f"Source: {netlist_source()}, with the package, board, coils and a 50 ohm source at 290 K.",
        f"Corners: {', '.join(CORNERS)}. The whole curve is in runs/nf_band.csv.",
        "",
        "| corner | " + " | ".join(f"NF at {mark:g} GHz dB" for mark in MARKS_GHZ)
        + " | worst NF 2.35 to 2.45 GHz dB |",
        "|---|" + "---|" * (len(MARKS_GHZ) + 1),
    ]
    for corner in CORNERS:
        frequency, nf = curves[corner]
        marks = [nf[measure.point(frequency, mark * 1e9)] for mark in MARKS_GHZ]
        worst = np.max(nf[measure.band(frequency, 2.35e9, 2.45e9)])
        lines.append(f"| {corner} | " + " | ".join(f"{value:.2f}" for value in marks) + f" | {worst:.2f} |")
    text = "\n".join(lines) + "\n"
    (ROOT / "runs" / "nf_band.txt").write_text(text)
    print(text)


if __name__ == "__main__":
    main()
