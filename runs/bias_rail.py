"""Writes runs/bias_rail.txt: the bias and SLEEP logic devices under a 0 dBm tone, as designed
and with three further changes to the die supply, at tt and at the fast corners, where the
supply is 1.98 V.

Each case runs bench/strong.sp (awake) and bench/strong_sleep.sp (asleep) through signoff sim. The
decoupling case adds 18 pF of kit MIMs between the die's vdd and vss nodes at the top of the deck,
beside the 18 pF inside lna_bias. The wire case gives vss five down-bonds in place of three in a
copy of the package model.
"""
import pathlib
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "runs"))
from duflna import post, ratings  # noqa: E402
from duflna.raw import read_plot  # noqa: E402
from single_bench import WORK, netlist_source, simulate  # noqa: E402

CORNERS = ["tt", "ff_cold", "ff_hot"]
BENCHES = {"awake": "strong", "asleep": "strong_sleep"}
WINDOW = (0.0, 150e-9)


def decoupling(units):
    return "".join(f"xrail{index} vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30\n" for index in range(units))


def five_vss_wires():
    text = (ROOT / "bench" / "package.spice").read_text()
    extra = ""
    for index in (4, 5):
        extra += (f"lvss{index}b 0 w{index}b {{0.6*lmm*(1-0.730/qw)}}\n"
                  f"xvss{index}b w{index}b vss bondwire_loss r24={{w24*0.6*lmm/qw}}\n"
                  f"k{index}b lvss3 lvss{index}b {{kpair}}\n")
    text = text.replace("* neighbour coupling", extra + "\n* neighbour coupling")
    path = WORK / "package_five_vss.spice"
    WORK.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path.relative_to(ROOT)


CASES = {
    "as designed": lambda deck: deck,
    "36 pF vdd to vss": lambda deck: deck.replace(".control", decoupling(10) + "\n.control"),
    "five vss wires": lambda deck: deck.replace("bench/package.spice", str(five_vss_wires())),
    "36 pF and five vss wires": lambda deck: deck.replace(".control", decoupling(10) + "\n.control")
    .replace("bench/package.spice", str(five_vss_wires())),
}


def run(job):
    case, corner, state = job
    bench = BENCHES[state]
    deck = CASES[case]((ROOT / "bench" / f"{bench}.sp").read_text())
    name = f"rail_{list(CASES).index(case)}_{state}_{corner}"
    start = time.time()
    folder = simulate(name, deck, corner)
    plot = read_plot(str(folder / f"{bench}.raw"))
    subcircuits, top = ratings.parse(ratings.netlist_text(folder))
    devices = ratings.transistors(subcircuits, top)
    worst = ratings.worst(ratings.device_peaks(plot, devices, *WINDOW), ratings.figure_names(devices, post.RF_NETS))
    volts, device = worst["bias_thin_v_max"]
    return case, corner, state, volts, device, time.time() - start


def main():
    jobs = [(case, corner, state) for case in CASES for corner in CORNERS for state in BENCHES]
    with ThreadPoolExecutor(3) as pool:
        results = list(pool.map(run, jobs))
    lines = [
        "Command: .venv/bin/python runs/bias_rail.py (signoff sim of bench/strong.sp and bench/strong_sleep.sp, "
        "one corner a run)",
        f"Source: {netlist_source()}.",
        "Largest |Vds|, |Vgs| or |Vgd| of the bias and SLEEP logic transistors over the 150 ns of a 0 dBm tone,",
        "limit 1.98 V, the top of the supply range. Wall seconds of each run in the last column.",
        "",
        "| case | corner | state | bias_thin_v_max V | device | s |",
        "|---|---|---|---|---|---|",
    ]
    for case, corner, state, volts, device, seconds in results:
        lines.append(f"| {case} | {corner} | {state} | {volts:.3f} | {device} | {seconds:.0f} |")
    (ROOT / "runs" / "bias_rail.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
