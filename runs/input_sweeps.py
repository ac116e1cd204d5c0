"""Writes runs/src_sweep.txt and runs/lg_tuning.txt from sp runs on copies of the package and coils.

Each case is bench/sp.sp with bench/package.spice or spice/lna_coils.spice replaced by an edited
copy under build/runs, run through signoff sim at tt and ss_hot.
"""
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "runs"))
from duflna import measure  # noqa: E402
from single_bench import WORK, netlist_source, simulate  # noqa: E402

CORNERS = ["tt", "ss_hot"]


def run_case(name, package=None, coils=None):
    deck = (ROOT / "bench" / "sp.sp").read_text()
    if package:
        (WORK / f"{name}_package.spice").write_text(package)
        deck = deck.replace("bench/package.spice", f"build/runs/{name}_package.spice")
    if coils:
        (WORK / f"{name}_coils.spice").write_text(coils)
        deck = deck.replace("spice/lna_coils.spice", f"build/runs/{name}_coils.spice")
    rows = {}
    for corner in CORNERS:
        folder = simulate(name, deck, corner, post=".venv/bin/python -m duflna.post sp")
        network = measure.read_touchstone(str(folder / "sp.s2p"))
        s11 = network.s[measure.point(network.f, 2.4e9), 0, 0]
        z11 = 50 * (1 + s11) / (1 - s11)
        least = network.f[np.argmin(np.abs(network.s[:, 0, 0]))]
        rows[corner] = (measure.s11_max_db(network, 2.35e9, 2.45e9), z11.real, z11.imag,
                        least / 1e9, measure.s21_db(network, 2.4e9))
    return rows


def table(cases):
    lines = ["| corner | case | s11_max_db | Re(Z11) ohm | Im(Z11) ohm | S11 least at GHz | s21_db |",
             "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for label, rows in cases:
            s11, real, imag, fmin, s21 = rows[corner]
            lines.append(f"| {corner} | {label} | {s11:.2f} | {real:.1f} | {imag:.1f} | {fmin:.3f} | {s21:.2f} |")
    return lines


WORK.mkdir(parents=True, exist_ok=True)
package = (ROOT / "bench" / "package.spice").read_text()
coils = (ROOT / "spice" / "lna_coils.spice").read_text()

src_cases = []
for scale in (0.8, 1.0, 1.2):
    edited = re.sub(r"\{1\.15\*lmm", f"{{{1.15 * scale:.3f}*lmm", package)
    edited = re.sub(r"r24=\{w24\*1\.15\*lmm", f"r24={{w24*{1.15 * scale:.3f}*lmm", edited)
    assert edited.count(f"{1.15 * scale:.3f}*lmm") == 4
    src_cases.append((f"src wires x{scale:.1f}", run_case(f"src_{int(scale * 100)}", package=edited)))

header = [
    "Command: .venv/bin/python runs/input_sweeps.py, which runs bench/sp.sp through",
    "signoff sim CONFIG CASE --corner CORNER --samples 0 on edited copies under build/runs.",
    f"{netlist_source()}. Z11 is the input impedance at 2.4 GHz seen from the",
    "board side of the rfin wire, with port 2 in 50 ohm.",
    "",
]
text = ["src wire sweep", ""] + header + [
    "The two src down-bonds (1.15 mm each, coupled by 0.3) are scaled by 0.8, 1.0 and 1.2, with",
    "their loss scaled alike.", ""] + table(src_cases)
(ROOT / "runs" / "src_sweep.txt").write_text("\n".join(text) + "\n")
print("\n".join(text))

cox = 3.9 * 8.854e-12 / 4.148e-9
cgs = 2 / 3 * 350e-6 * 0.15e-6 * cox
cb = 1.82e-12
series = cgs * cb / (cgs + cb)
total = 1 / ((2 * np.pi * 2.4e9) ** 2 * series)
onchip = total - 0.67e-9 - 0.99e-9
edited = re.sub(r"xlg rfin gin vss lna_coil_winding l=[0-9.]+n", f"xlg rfin gin vss lna_coil_winding l={onchip * 1e9:.1f}n", coils)
assert edited != coils
lg = float(re.search(r"xlg rfin gin vss lna_coil_winding l=([0-9.]+)n", coils).group(1))
tuned = 1 / ((2 * np.pi * 2.4e9) ** 2 * (lg * 1e-9 + 0.67e-9 + 0.99e-9))
c_in = tuned * cb / (cb - tuned)
lg_cases = [(f"Lg to Im(Z11), {lg:g} nH on chip", run_case("lg_z11")),
            (f"Lg to 2/3 W L Cox, {onchip * 1e9:.1f} nH on chip", run_case("lg_cox", coils=edited))]
text = ["Lg tuning", ""] + header + [
    f"2/3 W L Cox = {cgs * 1e12:.3f} pF, in series with Cb of 1.82 pF, asks for {total * 1e9:.1f} nH",
    "in all. Less the src wires (0.67 nH) and the rfin wire (0.99 nH), the on-chip part is",
    f"{onchip * 1e9:.1f} nH. Tuned to Im(Z11) of the stage it is {lg:g} nH, because the overlaps,",
    f"the Miller part of Cgd and the wiring bring C_in to about {c_in * 1e12:.2f} pF.", ""] + table(lg_cases) + [
    "", "A least S11 at 2.300 GHz is the lower end of the sweep, so that input resonates below the band."]
(ROOT / "runs" / "lg_tuning.txt").write_text("\n".join(text) + "\n")
print("\n".join(text))
