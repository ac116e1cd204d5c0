"""Writes runs/extracted_tuning.txt: input and tank centre before and after the coils were retuned.

Each case is bench/sp.sp swept from 1.8 to 3 GHz, with spice/lna_coils.spice replaced by a copy
whose Lg and Ld are set, run through signoff sim at tt on the extracted core and on its schematic.
"""
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "runs"))
from duflna import measure  # noqa: E402
from scratch import WORK, simulate  # noqa: E402

CASES = [("schematic coils", 9.3, 4.5), ("retuned coils", 8.1, 4.08)]


def sweep_deck(coils_path):
    deck = (ROOT / "bench" / "sp.sp").read_text()
    deck = deck.replace("spice/lna_coils.spice", coils_path)
    return deck.replace("sp lin 201 2.3g 2.5g", "sp lin 241 1.8g 3.0g")


def run_case(name, lg, ld, core):
    coils = (ROOT / "spice" / "lna_coils.spice").read_text()
    coils = re.sub(r"(xlg rfin gin vss lna_coil_winding l=)[0-9.]+n", rf"\g<1>{lg}n", coils)
    coils = re.sub(r"(xld vddrf drain vss lna_coil_winding l=)[0-9.]+n", rf"\g<1>{ld}n", coils)
    (WORK / f"{name}_coils.spice").write_text(coils)
    folder = simulate(name, sweep_deck(f"build/runs/{name}_coils.spice"), "tt", schematic=(core == "schematic"))
    network = measure.read_touchstone(str(folder / "sp.s2p"))
    f, s = network.f, network.s
    centre = measure.point(f, 2.4e9)
    return (f[np.argmin(np.abs(s[:, 0, 0]))] / 1e9, f[np.argmax(np.abs(s[:, 1, 0]))] / 1e9,
            measure.s21_db(network, 2.4e9), measure.s11_max_db(network, 2.35e9, 2.45e9),
            float(measure.db20(s[centre, 0, 0])))


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    lines = ["Command: .venv/bin/python runs/extracted_tuning.py (signoff sim of bench/sp.sp from 1.8 to 3 GHz at tt,",
             "lna_bias and lna_coils schematic, lna_core extracted or schematic as the column says)", "",
             "| core | coils | Lg nH | Ld nH | S11 least at GHz | S21 peak at GHz | s21_db at 2.4 GHz | s11_max_db | S11 at 2.4 GHz dB |",
             "|---|---|---|---|---|---|---|---|---|"]
    for core in ("extracted", "schematic"):
        for label, lg, ld in CASES:
            name = f"tuning_{core}_{int(lg * 10)}"
            s11_least, s21_peak, s21, s11_max, s11_centre = run_case(name, lg, ld, core)
            lines.append(f"| {core} | {label} | {lg} | {ld} | {s11_least:.3f} | {s21_peak:.3f} | {s21:.2f} | "
                         f"{s11_max:.1f} | {s11_centre:.1f} |")
    text = "\n".join(lines) + "\n"
    (ROOT / "runs" / "extracted_tuning.txt").write_text(text)
    print(text)


if __name__ == "__main__":
    main()
