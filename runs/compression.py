"""Writes runs/compression.txt and runs/compression.csv: tone gain against input level and P1dB.

The deck is the circuit of bench/function.sp started from its operating point, with a 2.4 GHz
staircase from -30 to 0 dBm in 2 dB steps, run through signoff sim at tt, ss_cold and ff_hot. The
model's P1dB at each corner comes from the model bench of signoff/duflna.toml.
"""
import csv
import pathlib
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "runs"))
import model_figures  # noqa: E402
from duflna import measure  # noqa: E402
from duflna.raw import read_plot  # noqa: E402
from single_bench import netlist_source, simulate  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
LEVELS_DBM = list(range(-30, 1, 2))
FREQUENCY = 2.4e9
PERIODS = 360
SOURCE_OHMS = 50.0
DISAGREEMENT_DB = 1.0
SAVED = ["v(out)", "v(in)", "v(src)", "v(xdut.drain)", "v(xdut.xdie.vcas)", "v(xdut.xdie.xcore.mid)",
         "v(xdut.xdie.xcore.gate)", "i(vmeter_rf)"]


def staircase_deck(levels_dbm, periods=PERIODS):
    function = (ROOT / "bench" / "function.sp").read_text()
    includes = [line for line in function.splitlines() if line.startswith(".include")]
    step = periods / FREQUENCY

    # each step adds a source in series, started on a whole period so the phases line up
    amplitudes = [np.sqrt(8 * SOURCE_OHMS * measure.available_power_w(level)) for level in levels_dbm]
    nodes = ["emf"] + [f"step{index}" for index in range(1, len(levels_dbm))] + ["0"]
    sources = []
    previous = 0.0
    for index, amplitude in enumerate(amplitudes):
        sources.append(f"vtone{index} {nodes[index]} {nodes[index + 1]} "
                       f"sin(0 {amplitude - previous:.6g} {FREQUENCY:g} {index * step:.9g})")
        previous = amplitude
    stop = len(levels_dbm) * step

    return "\n".join([
        "duflna whole circuit from its operating point, 2.4 GHz tone rising in steps",
        *includes,
        "",
        "vsupply supply 0 {vdd}",
        "vdrive drive 0 0",
        "",
        f"* {levels_dbm[0]} to {levels_dbm[-1]} dBm, {periods} periods a step",
        *sources,
        *transient_tail(SAVED, f"tran 1n {stop:.9g}", "compression.raw"),
    ])


def transient_tail(saved, tran, raw):
    """Source and load, then a transient that saves SAVED and writes RAW."""
    return [
        f"rsource emf in {SOURCE_OHMS:g}",
        f"rload out 0 {SOURCE_OHMS:g}",
        "",
        ".options trtol=1",
        "",
        ".control",
        "save " + " ".join(saved),
        tran,
        "rusage time tranpoints",
        f"write {raw}",
        ".endc",
        ".end",
        "",
    ]


def analysis_cpu_s(log_text):
    match = re.search(r"Total analysis time \(seconds\) = ([\d.eE+-]+)", log_text)
    if not match:
        raise measure.MeasureError("run.log has no analysis time")
    return float(match.group(1))


def step_gains(plot, levels_dbm, periods=PERIODS):
    """Gain over the second half of each step, and its change from the third to the fourth quarter."""
    step = periods / FREQUENCY
    time_s, out = plot["time"], plot["v(out)"]
    gains, drifts = [], []
    for index, level in enumerate(levels_dbm):
        begin = index * step
        quarters = [begin + fraction * step for fraction in (0.5, 0.75, 1.0)]
        gain = measure.power_gain_db(measure.tone_amplitude(time_s, out, FREQUENCY, quarters[0], quarters[2]), level)
        third = measure.power_gain_db(measure.tone_amplitude(time_s, out, FREQUENCY, quarters[0], quarters[1]), level)
        fourth = measure.power_gain_db(measure.tone_amplitude(time_s, out, FREQUENCY, quarters[1], quarters[2]), level)
        gains.append(gain)
        drifts.append(fourth - third)
    return gains, drifts


def run_corner(corner, levels_dbm=LEVELS_DBM, periods=PERIODS, name="compression"):
    started = time.time()
    folder = simulate(f"{name}_{corner}", staircase_deck(levels_dbm, periods), corner, minutes=480)
    wall = time.time() - started

    log = (folder / "run.log").read_text(errors="replace")
    fallbacks = measure.op_fallbacks(str(folder / "run.log"))
    if fallbacks:
        raise measure.MeasureError(f"{corner}: operating point did not converge directly: " + " / ".join(fallbacks))
    plot = read_plot(str(folder / "compression.raw"))
    gains, drifts = step_gains(plot, levels_dbm, periods)
    return {"corner": corner, "folder": folder, "gains": gains, "drifts": drifts, "cpu_s": analysis_cpu_s(log),
            "wall_s": wall, "points": len(plot["time"])}


def transistor_p1db(result, levels_dbm):
    try:
        return measure.input_p1db_dbm(levels_dbm, result["gains"]), None
    except measure.MeasureError as error:
        return None, str(error)


def record(results, models, levels_dbm=LEVELS_DBM, periods=PERIODS):
    step_ns = periods / FREQUENCY * 1e9
    lines = [
        "Command: .venv/bin/python runs/compression.py (make compression), a signoff sim transient of "
        "a staircase copy of bench/function.sp at each corner, then signoff sim signoff/duflna.toml "
        "model --corner CORNER --samples 0 for the model's figures.",
        f"Source: {netlist_source()}, with the package, board, coils, {SOURCE_OHMS:g} ohm source and load.",
        f"Corners: {', '.join(CORNERS)}.",
        "The tone starts from the operating point at the corner's VDD with SLEEP low, without the "
        "supply ramp of bench/function.sp.",
        f"Each level is held for {periods} periods ({step_ns:.0f} ns) and its gain is fitted over the "
        "second half of the step. The drift column is the gain over the last quarter less the "
        "gain over the third quarter.",
        "P1dB is the input level at which the gain has fallen 1 dB below its -30 dBm value, "
        "interpolated linearly between the 2 dB steps.",
        "",
        "Gain in dB (drift in dB):",
        "",
        "| dBm | " + " | ".join(CORNERS) + " |",
        "|---|" + "---|" * len(CORNERS),
    ]
    for index, level in enumerate(levels_dbm):
        cells = [f"{results[corner]['gains'][index]:.2f} ({results[corner]['drifts'][index]:+.3f})"
                 for corner in CORNERS]
        lines.append(f"| {level} | " + " | ".join(cells) + " |")

    lines += ["", "| corner | transistor P1dB dBm | model P1dB dBm | model - transistor dB | agreement |",
              "|---|---|---|---|---|"]
    complete = True
    for corner in CORNERS:
        p1db, why = transistor_p1db(results[corner], levels_dbm)
        figures, reason = models[corner]
        transistor = f"{p1db:.2f}" if p1db is not None else f"not reached ({why})"
        if figures is None:
            complete = False
            lines.append(f"| {corner} | {transistor} | not run | | model not run: {reason} |")
            continue
        model = figures["p1db_dbm"]
        if p1db is None:
            complete = False
            lines.append(f"| {corner} | {transistor} | {model:.2f} | | no transistor figure |")
            continue
        difference = model - p1db
        verdict = "DISAGREEMENT, above 1 dB" if abs(difference) > DISAGREEMENT_DB else "within 1 dB"
        lines.append(f"| {corner} | {transistor} | {model:.2f} | {difference:+.2f} | {verdict} |")

    lines += ["", "| corner | ngspice analysis CPU s | wall s | time points |", "|---|---|---|---|"]
    for corner in CORNERS:
        result = results[corner]
        lines.append(f"| {corner} | {result['cpu_s']:.0f} | {result['wall_s']:.0f} | {result['points']} |")
    return "\n".join(lines) + "\n", complete


def write_csv(path, results, levels_dbm=LEVELS_DBM):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "level_dbm", "gain_db"])
        for corner in CORNERS:
            for level, gain in zip(levels_dbm, results[corner]["gains"]):
                writer.writerow([corner, level, f"{gain:.4f}"])


def write_model_csv(path, models):
    # every figure that the model bench printed, for the model curve in doc/plots.py
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "name", "value"])
        for corner in CORNERS:
            figures, _ = models[corner]
            for name, value in (figures or {}).items():
                writer.writerow([corner, name, repr(value)])


def main():
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        results = {result["corner"]: result for result in pool.map(run_corner, CORNERS)}

    models = {corner: model_figures.run(corner, "p1db_dbm") for corner in CORNERS}

    text, complete = record(results, models)
    (ROOT / "runs" / "compression.txt").write_text(text)
    write_csv(ROOT / "runs" / "compression.csv", results)
    write_model_csv(ROOT / "runs" / "compression_model.csv", models)
    print(text)
    if not complete:
        sys.exit("compression: the model column or a transistor P1dB is missing, see runs/compression.txt")


if __name__ == "__main__":
    main()
