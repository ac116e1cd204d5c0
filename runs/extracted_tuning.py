"""Writes runs/extracted_tuning.txt: input and tank centre with the previous and the retuned tank.

Each case is bench/sp.sp swept from 1.8 to 3 GHz through signoff sim at tt and ss_hot, with
spice/lna_coils.spice replaced by a copy whose Lg and Ld are set and lna_core by a copy whose Ctune,
C1 and C2 are set. The extracted copy starts from the netlist that signoff extract writes from
build/layout/lna_core.gds, which is the one that sign-off simulates, and the schematic copy from
spice/lna_core.spice.
"""
import argparse
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "runs"))
from duflna import measure  # noqa: E402
from single_bench import config_head  # noqa: E402

# tank, Lg nH, Ld nH, then Ctune, C1 and C2 as MIM sides in um
CASES = [("previous", 8.1, 4.08, 8, 21, 23), ("retuned", 7.6, 4.6, 4, 16, 19)]
CORNERS = ("tt", "ss_hot")
MIMS = ("drain gndrf", "drain rfout", "rfout gndrf")
CELL = re.compile(r'^\[\[cell\]\]\nname = "lna_core"\n(?:\w+ = .*\n)*', re.M)


def core_copy(text, sides):
    for nets, side in zip(MIMS, sides):
        pattern = re.compile(rf"^(x\w* {nets} sky130_fd_pr__cap_mim_m3_1) .*$", re.M | re.I)
        if len(pattern.findall(text)) != 1:
            raise SystemExit(f"lna_core has no single MIM between {nets}")
        text = pattern.sub(rf"\g<1> w={side} l={side}", text)
    return text


def coils_copy(lg, ld):
    coils = (ROOT / "spice" / "lna_coils.spice").read_text()
    coils = re.sub(r"(xlg rfin gin vss lna_coil_winding l=)[0-9.]+n", rf"\g<1>{lg}n", coils)
    return re.sub(r"(xld vddrf drain vss lna_coil_winding l=)[0-9.]+n", rf"\g<1>{ld}n", coils)


def run_case(work, name, core, lg, ld):
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lna_core.spice").write_text(core)
    (folder / "lna_coils.spice").write_text(coils_copy(lg, ld))
    deck = (ROOT / "bench" / "sp.sp").read_text()
    deck = deck.replace("spice/lna_coils.spice", str((folder / "lna_coils.spice").relative_to(ROOT)))
    (folder / "sweep.sp").write_text(deck.replace("sp lin 201 2.3g 2.5g", "sp lin 241 1.8g 3.0g"))

    # the copy stands in for lna_core's schematic, with no layout key that would send signoff back to the GDS
    head = config_head()
    if len(CELL.findall(head)) != 1:
        raise SystemExit("signoff/duflna.toml no longer has one [[cell]] for lna_core")
    cell = f'[[cell]]\nname = "lna_core"\nschematic = "{(folder / "lna_core.spice").relative_to(ROOT)}"\n'
    head = CELL.sub(lambda match: cell, head)
    config = head + f'\n[[bench]]\nname = "{name}"\ndeck = "{(folder / "sweep.sp").relative_to(ROOT)}"\n'
    (folder / "config.toml").write_text(config)
    command = ["signoff", "sim", str((folder / "config.toml").relative_to(ROOT)), name,
               "--corner", ",".join(CORNERS), "--samples", "0", "-j", str(len(CORNERS)),
               "--out", str((folder / "sim").relative_to(ROOT))]
    subprocess.run(command, cwd=ROOT, capture_output=True, check=True)

    rows = []
    for corner in CORNERS:
        network = measure.read_touchstone(str(folder / "sim" / "spec" / name / corner / "sp.s2p"))
        f, s = network.f, network.s
        centre = measure.point(f, 2.4e9)
        rows.append((corner, f[np.argmin(np.abs(s[:, 0, 0]))] / 1e9, f[np.argmax(np.abs(s[:, 1, 0]))] / 1e9,
                     measure.s21_db(network, 2.4e9), measure.s11_max_db(network, 2.35e9, 2.45e9),
                     float(measure.db20(s[centre, 0, 0]))))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", default="build/runs/extracted_tuning", help="folder for the scratch runs")
    work = ROOT / parser.parse_args().work

    subprocess.run(["signoff", "extract", "signoff/lna_core.toml", "lna_core"], cwd=ROOT, capture_output=True, check=True)
    cores = {"extracted": (ROOT / "build" / "extracted" / "lna_core.spice").read_text(),
             "schematic": (ROOT / "spice" / "lna_core.spice").read_text()}

    lines = ["Command: .venv/bin/python runs/extracted_tuning.py (signoff sim of bench/sp.sp from 1.8 to 3 GHz at tt",
             "and ss_hot. lna_core is extracted from build/layout/lna_core.gds by signoff extract or is its schematic,",
             "as the core column says, with the tank's MIMs set as listed. lna_bias and lna_coils are schematic.)",
             "In the previous rows of the extracted core the MIMs are resized in the netlist and keep the wiring of the",
             "drawn retuned tank.", "",
             "| core | tank | Lg nH | Ld nH | Ctune, C1, C2 um | corner | S11 least at GHz | S21 peak at GHz "
             "| s21_db at 2.4 GHz | s11_max_db | S11 at 2.4 GHz dB |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for core, text in cores.items():
        for tank, lg, ld, *sides in CASES:
            rows = run_case(work, f"tuning_{core}_{tank}", core_copy(text, sides), lg, ld)
            for corner, s11_least, s21_peak, s21, s11_max, s11_centre in rows:
                lines.append(f"| {core} | {tank} | {lg} | {ld} | {', '.join(map(str, sides))} | {corner} | "
                             f"{s11_least:.3f} | {s21_peak:.3f} | {s21:.2f} | {s11_max:.1f} | {s11_centre:.1f} |")
    text = "\n".join(lines) + "\n"
    (ROOT / "runs" / "extracted_tuning.txt").write_text(text)
    print(text)


if __name__ == "__main__":
    main()
