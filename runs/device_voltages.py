"""Writes runs/device_voltages.txt: the largest voltages across M1 and M2 against input level.

The deck is bench/function.sp with its two tone segments replaced by a staircase of levels, each
held for 150 ns, run through signoff sim at every corner of signoff/duflna.toml.
"""
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "runs"))
from duflna import measure  # noqa: E402
from duflna.raw import read_plot  # noqa: E402
from scratch import netlist_source, simulate  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
LEVELS_DBM = list(range(-22, 1, 2))
FREQUENCY = 2.4e9
START = 3e-6
PERIODS = 360
LIMIT = 1.98


def staircase_deck():
    deck = (ROOT / "bench" / "function.sp").read_text()
    head = deck[:deck.index("* -30 dBm")]
    amplitudes = [np.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10)) for level in LEVELS_DBM]
    sources = []
    previous = 0.0
    nodes = ["emf"] + [f"step{index}" for index in range(1, len(LEVELS_DBM))] + ["0"]
    for index, amplitude in enumerate(amplitudes):
        delay = START + index * PERIODS / FREQUENCY
        sources.append(f"vtone{index} {nodes[index]} {nodes[index + 1]} "
                       f"sin(0 {amplitude - previous:.6g} {FREQUENCY:g} {delay:.9g})")
        previous = amplitude
    stop = START + len(LEVELS_DBM) * PERIODS / FREQUENCY
    return head + "\n".join(sources) + f"""
rsource emf in 50
rload out 0 50

.options trtol=1

.control
save v(out) v(src) v(xdut.drain) v(xdut.vcas) v(xdut.xcore.mid) v(xdut.xcore.gate)
tran 1n {stop:.9g}
write staircase.raw
.endc
.end
"""


def across(plot):
    src, gate, mid = plot["v(src)"], plot["v(xdut.xcore.gate)"], plot["v(xdut.xcore.mid)"]
    drain, vcas = plot["v(xdut.drain)"], plot["v(xdut.vcas)"]
    return {
        "m1_vds": mid - src, "m1_vgs": gate - src, "m1_vgd": gate - mid,
        "m2_vds": drain - mid, "m2_vgs": vcas - mid, "m2_vgd": vcas - drain,
    }


def run_corner(corner):
    # the top steps drive M2 into triode every cycle and take ngspice about half an hour a corner
    folder = simulate(f"staircase_{corner}", staircase_deck(), corner, minutes=60)
    plot = read_plot(str(folder / "staircase.raw"))
    time = plot["time"]
    voltages = across(plot)
    rows = []
    for index, level in enumerate(LEVELS_DBM):
        # the second half of each step, after the gate's self-bias has moved
        start = START + (index + 0.5) * PERIODS / FREQUENCY
        stop = START + (index + 1) * PERIODS / FREQUENCY
        inside = (time >= start) & (time <= stop)
        peaks = {name: float(np.max(np.abs(value[inside]))) for name, value in voltages.items()}
        amplitude = measure.tone_amplitude(time, plot["v(out)"], FREQUENCY, start, stop)
        rows.append((level, measure.power_gain_db(amplitude, level), peaks))
    return corner, rows


def main():
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        results = dict(pool.map(run_corner, CORNERS))

    names = ["m1_vds", "m1_vgs", "m1_vgd", "m2_vds", "m2_vgs", "m2_vgd"]
    lines = ["Command: .venv/bin/python runs/device_voltages.py (signoff sim of a staircase copy of "
             "bench/function.sp at each corner)",
             f"Source: {netlist_source()}.",
             f"Largest |V| in volts over the second half of each 150 ns step, limit {LIMIT} V.",
             ""]
    for corner in CORNERS:
        rows = results[corner]
        highest = None
        for level, _, peaks in rows:
            if max(peaks.values()) > LIMIT:
                break
            highest = level
        lines.append(f"== {corner}: highest level that holds {LIMIT} V: "
                     + (f"{highest} dBm" if highest is not None else "none"))
        lines.append("| dBm | gain dB | " + " | ".join(names) + " |")
        lines.append("|---|---|" + "---|" * len(names))
        for level, gain, peaks in rows:
            lines.append(f"| {level} | {gain:.2f} | " + " | ".join(f"{peaks[name]:.3f}" for name in names) + " |")
        lines.append("")
    text = "\n".join(lines)
    (ROOT / "runs" / "device_voltages.txt").write_text(text)
    print(text)


if __name__ == "__main__":
    main()
