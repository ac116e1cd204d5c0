"""Writes runs/ripple.txt: 1 MHz sidebands of a 2.4 GHz tone under 50 mV of supply ripple.

The deck is the circuit of bench/function.sp started from its operating point, with the board's
two supply wires fed from sources of their own and a -30 dBm tone at the input, run through
signoff sim at tt and ss_cold. The ripple is put on both wires, on vdd alone and on vddrf alone.
A run at tt without ripple gives the floor of the fit. The model's sideband_dbc at each corner
comes from the model bench of signoff/duflna.toml.
"""
import argparse
import pathlib
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "runs"))
import model_figures  # noqa: E402
from compression import analysis_cpu_s, transient_tail  # noqa: E402
from duflna import measure  # noqa: E402
from duflna.model_bench import split_board  # noqa: E402
from duflna.raw import read_plot  # noqa: E402
from single_bench import netlist_source, simulate  # noqa: E402

CORNERS = ["tt", "ss_cold"]
# case: (ripple on vdd, ripple on vddrf)
WIRES = {"both": (True, True), "vdd": (True, False), "vddrf": (False, True), "floor": (False, False)}
FREQUENCY = 2.4e9
RIPPLE_HZ = 1e6
RIPPLE_V = 0.05
LEVEL_DBM = -30
SETTLE = 1e-6
WINDOW = 2e-6
MAX_STEP = 20e-12
SOURCE_OHMS = 50.0
DISAGREEMENT_DB = 0.5
JOBS = 3
SAVED = ["v(out)", "v(in)", "v(supply_dd)", "v(supply_rf)", "v(vdd)", "v(vddrf)", "v(xdut.xdie.xcore.gate)",
         "v(xdut.xdie.vcas)", "v(xdut.xdie.ibias)", "i(vmeter_rf)", "i(vmeter_dd)"]


def ripple_deck(wires, ripple_v=RIPPLE_V, settle=SETTLE, window=WINDOW, max_step=MAX_STEP):
    function = (ROOT / "bench" / "function.sp").read_text()
    includes = [line for line in function.splitlines()
                if line.startswith(".include") and "board.spice" not in line]
    amplitude = np.sqrt(8 * SOURCE_OHMS * measure.available_power_w(LEVEL_DBM))
    on_vdd, on_vddrf = (ripple_v if wire else 0.0 for wire in WIRES[wires])
    return "\n".join([
        "duflna whole circuit from its operating point, 1 MHz supply ripple under a 2.4 GHz tone",
        *includes,
        split_board(),
        "* ripple and tone both start at zero phase from the operating point",
        f"vsupply_dd supply_dd 0 sin({{vdd}} {on_vdd:g} {RIPPLE_HZ:g} 0)",
        f"vsupply_rf supply_rf 0 sin({{vdd}} {on_vddrf:g} {RIPPLE_HZ:g} 0)",
        "vdrive drive 0 0",
        f"vtone emf 0 sin(0 {amplitude:.6g} {FREQUENCY:g} 0)",
        *transient_tail(SAVED, f"tran 1n {settle + window:.9g} 0 {max_step:g}", "ripple.raw"),
    ])


def run_case(case, settle=SETTLE, window=WINDOW, name="ripple"):
    corner, wires = case
    label = f"{corner}_{wires}"
    started = time.time()
    folder = simulate(f"{name}_{label}", ripple_deck(wires, settle=settle, window=window), corner, minutes=480)
    wall = time.time() - started

    fallbacks = measure.op_fallbacks(str(folder / "run.log"))
    if fallbacks:
        raise measure.MeasureError(f"{label}: operating point did not converge directly: " + " / ".join(fallbacks))
    plot = read_plot(str(folder / "ripple.raw"))
    time_s, out = plot["time"], plot["v(out)"]
    start, stop = settle, settle + window
    lower, upper = measure.sidebands_dbc(time_s, out, FREQUENCY, RIPPLE_HZ, start, stop)
    am, pm = measure.modulation_indices(time_s, out, FREQUENCY, RIPPLE_HZ, start, stop)
    gain = measure.power_gain_db(measure.tone_amplitude(time_s, out, FREQUENCY, start, stop), LEVEL_DBM)
    middle = start + np.floor(window * RIPPLE_HZ / 2) / RIPPLE_HZ
    halves = [measure.sidebands_dbc(time_s, out, FREQUENCY, RIPPLE_HZ, start, middle),
              measure.sidebands_dbc(time_s, out, FREQUENCY, RIPPLE_HZ, middle, stop)]
    log = (folder / "run.log").read_text(errors="replace")
    return {"label": label, "corner": corner, "wires": wires, "folder": folder, "lower": lower, "upper": upper,
            "am": am, "pm": pm, "gain": gain, "halves": halves, "cpu_s": analysis_cpu_s(log), "wall_s": wall,
            "points": len(time_s)}


def record(results, models, settle=SETTLE, window=WINDOW, max_step=MAX_STEP):
    lines = [
        "Command: .venv/bin/python runs/ripple.py (make ripple), a signoff sim transient for each "
        "case, then signoff sim signoff/duflna.toml model --corner CORNER --samples 0 for the "
        "model's figure.",
        f"Source: {netlist_source()}, with the package, board, coils, {SOURCE_OHMS:g} ohm source and load.",
        f"Corners: {', '.join(CORNERS)}, and tt without ripple for the floor of the fit.",
        "The board's two supply wires have sources of their own. The ripple is a "
        f"{RIPPLE_HZ / 1e6:g} MHz sine of {RIPPLE_V * 1e3:.0f} mV peak on both wires, on vdd alone "
        f"or on vddrf alone, and a {LEVEL_DBM} dBm tone at {FREQUENCY / 1e9:g} GHz drives the input. "
        "Both start from the operating point at time zero.",
        f"The carrier and the sidebands at {FREQUENCY / 1e9:g} GHz +/- {RIPPLE_HZ / 1e6:g} MHz are "
        f"fitted to v(out) from {settle * 1e6:g} to {(settle + window) * 1e6:g} us "
        f"({window * RIPPLE_HZ:.0f} ripple periods). The time step is limited to {max_step * 1e12:g} ps.",
        "The AM index and the PM index come from the two fitted sidebands, and the angle is that of "
        "the PM phasor behind the AM phasor at the ripple frequency.",
        "",
        "| case | gain dB | lower dBc | upper dBc | AM index | PM index rad | PM behind AM deg |",
        "|---|---|---|---|---|---|---|",
    ]
    for result in results:
        am, pm = result["am"], result["pm"]
        lag = np.degrees(np.angle(am / pm)) if abs(am) and abs(pm) else float("nan")
        lines.append(f"| {result['label']} | {result['gain']:.2f} | {result['lower']:.2f} | {result['upper']:.2f} | "
                     f"{abs(am):.2e} | {abs(pm):.2e} | {lag:+.1f} |")

    lines += ["", "The model's sideband_dbc beside the larger transistor sideband with ripple on both "
              "wires:", "",
              "| corner | transistors dBc | model dBc | model - transistors dB | agreement |", "|---|---|---|---|---|"]
    complete = True
    for result in results:
        if result["wires"] != "both":
            continue
        larger = max(result["lower"], result["upper"])
        model, reason = models[result["corner"]]
        if model is None:
            complete = False
            lines.append(f"| {result['corner']} | {larger:.2f} | not run | | model not run: {reason} |")
            continue
        difference = model["sideband_dbc"] - larger
        verdict = f"DISAGREEMENT, above {DISAGREEMENT_DB:g} dB" if abs(difference) > DISAGREEMENT_DB \
            else f"within {DISAGREEMENT_DB:g} dB"
        lines.append(f"| {result['corner']} | {larger:.2f} | {model['sideband_dbc']:.2f} | {difference:+.2f} | "
                     f"{verdict} |")

    lines += ["", "Settling check, the same fit over each half of the window:", "",
              "| case | lower dBc, first half | lower dBc, second half | upper dBc, first half | "
              "upper dBc, second half |", "|---|---|---|---|---|"]
    for result in results:
        if result["wires"] != "floor":
            (lower_first, upper_first), (lower_second, upper_second) = result["halves"]
            lines.append(f"| {result['label']} | {lower_first:.2f} | {lower_second:.2f} | {upper_first:.2f} | "
                         f"{upper_second:.2f} |")

    lines += ["", "| case | ngspice analysis CPU s | wall s | time points |", "|---|---|---|---|"]
    for result in results:
        lines.append(f"| {result['label']} | {result['cpu_s']:.0f} | {result['wall_s']:.0f} | {result['points']} |")
    return "\n".join(lines) + "\n", complete


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=JOBS, help="transients at once")
    jobs = parser.parse_args().jobs
    cases = [(corner, wires) for corner in CORNERS for wires in ("both", "vdd", "vddrf")] + [("tt", "floor")]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(run_case, cases))

    models = {corner: model_figures.run(corner, "sideband_dbc") for corner in CORNERS}

    text, complete = record(results, models)
    (ROOT / "runs" / "ripple.txt").write_text(text)
    print(text)
    if not complete:
        sys.exit("ripple: the model column is missing, see runs/ripple.txt")


if __name__ == "__main__":
    main()
