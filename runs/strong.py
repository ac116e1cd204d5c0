"""Writes runs/strong.txt: device voltages and gain under 2.4 GHz tones from -22 to +5 dBm, awake
and asleep, and M1's current after a SLEEP release with a 0 dBm tone present."""
import argparse
import hashlib
import os
import pathlib
import shlex
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "runs"))
from duflna import measure, post, ratings  # noqa: E402
from duflna.raw import RawError, read_plot  # noqa: E402
from single_bench import config_head, netlist_source  # noqa: E402

FREQUENCY = 2.4e9
SOURCE_OHMS = 50.0
LEVELS_DBM = list(range(-22, 5, 2)) + [5]
STEP_PERIODS = 360
RELEASE_DBM = 0.0
RELEASE_S = 100e-9
SETTLE_S = 1e-6
JUDGED_S = 200e-9
WAKE_LIMIT_PCT = 5.0
# 40 points a period, as in the base decks, keep the sampled peaks within 0.3% of the waveform's
MAX_STEP = "10p"
STATES = {"awake": "bench/strong.sp", "asleep": "bench/strong_sleep.sp"}
FIGURES = ["thin_v_max", "thick_v_max", "bias_thin_v_max"]
LIMITS_V = {"thin_v_max": ratings.RATING_V["thin"], "thick_v_max": ratings.RATING_V["thick"],
            "bias_thin_v_max": ratings.RATING_V["thin"]}


class RunError(RuntimeError):
    pass


def corners():
    limits = tomllib.loads((ROOT / "signoff" / "duflna.limits.toml").read_text())
    return [corner["name"] for corner in limits["corner"]]


def design_digest(schematic):
    """Digest of every file that the runs read from the project, and of the configuration's head."""
    paths = sorted((ROOT / "spice").glob("*.spice"))
    paths += [ROOT / "bench" / name for name in ("strong.sp", "strong_sleep.sp", "wake.sp", "board.spice",
                                                 "package.spice", "rated_nodes.spice")]
    paths.append(ROOT / "signoff" / "duflna.limits.toml")
    if not schematic:
        paths += [ROOT / "build" / "layout" / f"{cell}.gds" for cell in ("lna_core", "lna_bias")]
    digest = hashlib.sha256(config_head().encode())
    for path in paths:
        digest.update(str(path.relative_to(ROOT)).encode())
        digest.update(path.read_bytes() if path.is_file() else b"missing")
    return digest.hexdigest()


def emf_amplitude(dbm):
    return float(np.sqrt(8 * SOURCE_OHMS * measure.available_power_w(dbm)))


# decks

def staircase_deck(base, levels_dbm, step_s):
    """BASE with its one tone replaced by a staircase of LEVELS_DBM, each held STEP_S."""
    lines = (ROOT / base).read_text().splitlines()
    tones = [index for index, line in enumerate(lines) if line.lower().startswith("vtone ")]
    controls = [index for index, line in enumerate(lines) if line.lower().strip() in (".control", ".endc")]
    if len(tones) != 1 or len(controls) != 2:
        raise RunError(f"{base} needs one vtone line and one control block")
    state = lines[0].rpartition(",")[2].strip()
    first = tones[0]
    while first > 0 and lines[first - 1].startswith("*"):
        first -= 1

    # each level adds a source in series, started on a whole period so the phases line up
    nodes = ["emf"] + [f"step{index}" for index in range(1, len(levels_dbm))] + ["0"]
    sources, previous = [], 0.0
    for index, level in enumerate(levels_dbm):
        amplitude = emf_amplitude(level)
        sources.append(f"vtone{index} {nodes[index]} {nodes[index + 1]} "
                       f"sin(0 {amplitude - previous:.9g} {FREQUENCY:g} {index * step_s:.9g})")
        previous = amplitude
    stop = len(levels_dbm) * step_s

    control = [".control", f"tran 5p {stop:.9g} 0 {MAX_STEP}", "write staircase.raw", ".endc"]
    title = f"duflna 2.4 GHz tone from {levels_dbm[0]:g} to {levels_dbm[-1]:g} dBm in steps, {state}"
    heading = f"* {levels_dbm[0]:g} to {levels_dbm[-1]:g} dBm, {step_s * FREQUENCY:.0f} periods a step"
    body = (lines[1:first] + [heading] + sources + lines[tones[0] + 1:controls[0]] + control
            + lines[controls[1] + 1:])
    return "\n".join([title] + body) + "\n", stop


def sleeping_seeds():
    """The asleep deck's .nodeset, because the board's seeds are for the awake state."""
    lines = (ROOT / "bench" / "strong_sleep.sp").read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".nodeset"))
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    return lines[start:end]


def release_deck(release_s, stop_s):
    """bench/wake.sp's circuit with a 0 dBm tone, asleep from the start unless RELEASE_S is None."""
    wake = (ROOT / "bench" / "wake.sp").read_text().splitlines()
    includes = [line for line in wake if line.lower().startswith(".include")]
    seeds = []
    if release_s is None:
        title = "duflna 0 dBm tone, awake throughout"
        drive = "vdrive drive 0 0"
    else:
        # the mcu pin's edge of bench/wake.sp, behind the board's 100 ohm
        title = "duflna 0 dBm tone, SLEEP released"
        drive = f"vdrive drive 0 pwl(0 {{vdd}} {release_s:.9g} {{vdd}} {release_s + 1e-9:.9g} 0)"
        seeds = sleeping_seeds()
    return "\n".join([
        title,
        *includes,
        *seeds,
        "",
        "vsupply supply 0 {vdd}",
        drive,
        f"vtone emf 0 sin(0 {emf_amplitude(RELEASE_DBM):.9g} {FREQUENCY:g} 0)",
        f"rsource emf in {SOURCE_OHMS:g}",
        f"rload out 0 {SOURCE_OHMS:g}",
        "",
        ".control",
        "save i(vmeter_rf) v(out) v(xdut.xdie.vcas) v(xdut.xdie.ibias)",
        f"tran 5p {stop_s:.9g} 0 {MAX_STEP}",
        "write release.raw",
        ".endc",
        ".end",
        "",
    ])


# runs

def simulate(work, name, deck, corner, schematic, minutes):
    """Runs DECK as bench NAME through signoff sim at CORNER; returns its run folder, CPU and wall seconds."""
    (work / f"{name}.sp").write_text(deck)
    deck_path = (work / f"{name}.sp").relative_to(ROOT)
    config = config_head() + f'\n[[bench]]\nname = "{name}"\ndeck = "{deck_path}"\nminutes = {minutes}\n'
    config_path = work / f"{name}.toml"
    config_path.write_text(config)
    out = work / name
    command = ["signoff", "sim", str(config_path.relative_to(ROOT)), name, "--corner", corner,
               "--samples", "0", "-j", "1", "--out", str(out.relative_to(ROOT))]
    if schematic:
        command.append("--schematic")

    # wait4 gives the CPU of this run alone, with the ngspice below it, while other threads run
    started = time.time()
    with open(work / f"{name}.out", "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu_s, wall_s = usage.ru_utime + usage.ru_stime, time.time() - started
    if process.returncode != 0:
        raise RunError(f"signoff sim exited {process.returncode}, see {(work / f'{name}.out').relative_to(ROOT)}")

    folder = out / "spec" / name / corner
    fallbacks = measure.op_fallbacks(str(folder / "run.log"))
    if fallbacks:
        raise RunError("operating point did not converge directly: " + " / ".join(fallbacks))
    return folder, cpu_s, wall_s


def transient(folder, raw, stop_s):
    plot = read_plot(str(folder / raw))
    if plot.complex or plot.scale.lower() != "time":
        raise RunError(f"{raw} holds no transient")
    if plot["time"][-1] < stop_s * (1 - 1e-9):
        raise RunError(f"{raw} ends at {plot['time'][-1]:g} s, before {stop_s:g} s")
    return plot


def staircase(options, corner, state):
    name = f"strong_staircase_{state}_{corner}"
    step_s = STEP_PERIODS / FREQUENCY
    deck, stop = staircase_deck(STATES[state], options.levels, step_s)
    folder, cpu_s, wall_s = simulate(options.work, name, deck, corner, options.schematic, minutes=480)
    plot = transient(folder, "staircase.raw", stop)

    subcircuits, top = ratings.parse(ratings.netlist_text(folder))
    devices = ratings.transistors(subcircuits, top)
    names = ratings.figure_names(devices, post.RF_NETS)
    rows = []
    for index, level in enumerate(options.levels):
        # the second half of each step, once the gate's self-bias has moved
        start, end = (index + 0.5) * step_s, (index + 1) * step_s
        worst = ratings.worst(ratings.device_peaks(plot, devices, start, end), names)
        missing = [figure for figure in FIGURES if figure not in worst]
        if missing:
            raise RunError(f"no device under {missing[0]}")
        gains = [measure.power_gain_db(measure.tone_amplitude(plot["time"], plot["v(out)"], FREQUENCY, low, high),
                                       level, SOURCE_OHMS)
                 for low, high in ((start, end), (start, (start + end) / 2), ((start + end) / 2, end))]
        rows.append({"level": level, "gain_db": gains[0], "drift_db": gains[2] - gains[1], "worst": worst})
    return {"rows": rows, "cpu_s": cpu_s, "wall_s": wall_s, "points": len(plot["time"])}


def period_means(plot, vector, stop_s):
    """Mean of VECTOR over each whole period from t = 0, and each period's start."""
    period = 1 / FREQUENCY
    count = int(np.floor(stop_s / period * (1 + 1e-9)))
    time_s, value = np.asarray(plot["time"]), np.real(np.asarray(plot[vector]))
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time_s) * (value[1:] + value[:-1]) / 2)))
    edges = np.arange(count + 1) * period
    return edges[:-1], np.diff(np.interp(edges, time_s, charge)) / period


def release_run(options, corner, label):
    stop = options.release + options.settle + options.judged
    name = f"strong_wake_{label}_{corner}"
    release = options.release if label == "release" else None
    folder, cpu_s, wall_s = simulate(options.work, name, release_deck(release, stop), corner,
                                     options.schematic, minutes=480)
    plot = transient(folder, "release.raw", stop)
    starts, means = period_means(plot, "i(vmeter_rf)", stop)
    return {"starts": starts, "means": means, "cpu_s": cpu_s, "wall_s": wall_s, "points": len(plot["time"])}


def release_figures(options, released, awake):
    """Error and peak of the released run's period means against the never-sleeping run's."""
    starts = awake["starts"]
    judged = starts >= options.release + options.settle - 1e-15
    before = starts + 1 / FREQUENCY <= options.release
    after = starts >= options.release
    if not np.any(judged) or not np.any(before):
        raise RunError("no whole period before the release or in the judged window")
    settled = float(np.mean(awake["means"][judged]))
    if not settled > 0:
        raise RunError("M1 carries no current in the never-sleeping run")
    error = 100 * np.abs(released["means"][judged] - awake["means"][judged]) / awake["means"][judged]
    return {
        "error_pct": float(np.max(error)),
        "peak_ratio": float(np.max(released["means"][after]) / settled),
        "awake_ma": 1e3 * settled,
        "released_ma": 1e3 * float(np.mean(released["means"][judged])),
        "asleep_ma": 1e3 * float(np.mean(released["means"][before])),
    }


# record

def highest_holding(rows, figures):
    """Highest level up to which every lower level holds the limits of FIGURES, or None."""
    highest = None
    for row in rows:
        if any(row["worst"][figure][0] > LIMITS_V[figure] for figure in figures):
            break
        highest = row["level"]
    return highest


def level_text(level):
    return "none" if level is None else f"{level:+g} dBm"


def record(options, results, errors):
    step_ns = STEP_PERIODS / FREQUENCY * 1e9
    arguments = " ".join(shlex.quote(argument) for argument in sys.argv[1:])
    source = "lna_core and lna_bias schematic (--schematic)" if options.schematic else netlist_source()
    lines = [
        "Command: .venv/bin/python runs/strong.py" + (f" {arguments}" if arguments else " (make strong)"),
        f"Source: {source}, with the package, board, coils, {SOURCE_OHMS:g} ohm source and load.",
        f"Corners: {', '.join(options.corners)}.",
    ]
    if ("design",) in errors:
        lines.append(f"Not a record: {errors[('design',)]}, so the runs may have simulated different designs.")
    lines += [
        "",
        "## Device voltages",
        "",
        f"The awake and asleep decks are bench/strong.sp and bench/strong_sleep.sp with their tone "
        f"replaced by a 2.4 GHz staircase from the operating point, each level held {STEP_PERIODS} "
        f"periods ({step_ns:.0f} ns). Voltages and gain are taken over the second half of each step, and "
        "the drift is the gain over its last quarter less the gain over its third quarter. "
        "thin_v_max covers thin-oxide transistors with a terminal on an RF net, thick_v_max every "
        "thick-oxide transistor and bias_thin_v_max every other thin one, each the largest |Vds|, "
        f"|Vgs| or |Vgd|, against {LIMITS_V['thin_v_max']} V thin and {LIMITS_V['thick_v_max']} V thick.",
        "The highest level counts only when every lower level holds as well.",
        "",
        "Highest level held:",
        "",
        "| corner | state | thin_v_max and thick_v_max | bias_thin_v_max |",
        "|---|---|---|---|",
    ]
    for corner in options.corners:
        for state in STATES:
            key = ("staircase", corner, state)
            if key in errors:
                lines.append(f"| {corner} | {state} | run failed | run failed |")
                continue
            rows = results[key]["rows"]
            lines.append(f"| {corner} | {state} | {level_text(highest_holding(rows, ['thin_v_max', 'thick_v_max']))} | "
                         f"{level_text(highest_holding(rows, ['bias_thin_v_max']))} |")
    lines.append("")

    for corner in options.corners:
        for state in STATES:
            key = ("staircase", corner, state)
            lines.append(f"### {corner}, {state}")
            lines.append("")
            if key in errors:
                lines += [f"Run failed: {errors[key]}", ""]
                continue
            rows = results[key]["rows"]
            lines += ["| dBm | gain dB | drift dB | " + " | ".join(f"{figure} V | device" for figure in FIGURES) + " |",
                      "|---|---|---|" + "---|---|" * len(FIGURES)]
            for row in rows:
                cells = [f"{row['worst'][figure][0]:.3f} | {row['worst'][figure][1]}" for figure in FIGURES]
                lines.append(f"| {row['level']:+g} | {row['gain_db']:.2f} | {row['drift_db']:+.3f} | "
                             + " | ".join(cells) + " |")
            lines.append("")

    lines += [
        "## SLEEP release under a 0 dBm tone",
        "",
        f"bench/wake.sp's circuit with a {RELEASE_DBM:g} dBm tone from t = 0. The release run starts "
        f"asleep and SLEEP falls at {options.release * 1e9:.0f} ns through the board's 100 ohm with a 1 ns "
        f"edge. The other run never sleeps. M1's current is i(vmeter_rf) averaged over each whole period, "
        f"and its error is the largest difference between the runs from {options.settle * 1e9:.0f} ns "
        f"after the release for {options.judged * 1e9:.0f} ns, over the never-sleeping current "
        f"(the wake row allows {WAKE_LIMIT_PCT:g}%). The peak is the largest period mean after the "
        "release over the never-sleeping mean in that window.",
        "",
        "| corner | error % | peak ratio | never sleeping mA | released mA | asleep before release mA |",
        "|---|---|---|---|---|---|",
    ]
    for corner in options.corners:
        key = ("release", corner)
        if key in errors:
            lines.append(f"| {corner} | failed: {errors[key]} | | | | |")
            continue
        result = results[key]
        lines.append(f"| {corner} | {result['error_pct']:.2f} | {result['peak_ratio']:.3f} | "
                     f"{result['awake_ma']:.3f} | {result['released_ma']:.3f} | {result['asleep_ma']:.3f} |")

    lines += ["", "## CPU time", "",
              "User plus system seconds of each signoff sim, one ngspice thread a run.", "",
              "| run | corner | CPU s | wall s | time points |", "|---|---|---|---|---|"]
    for corner in options.corners:
        for state in STATES:
            key = ("staircase", corner, state)
            if key in results:
                run = results[key]
                lines.append(f"| staircase {state} | {corner} | {run['cpu_s']:.0f} | {run['wall_s']:.0f} | "
                             f"{run['points']} |")
        for label, title in (("release", "0 dBm release"), ("awake", "0 dBm never sleeping")):
            run = results.get(("release", corner, label))
            if run:
                lines.append(f"| {title} | {corner} | {run['cpu_s']:.0f} | {run['wall_s']:.0f} | {run['points']} |")
    return "\n".join(lines) + "\n"


# options

def levels(text):
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of dBm") from None
    if len(values) < 1 or any(b <= a for a, b in zip(values, values[1:])):
        raise argparse.ArgumentTypeError(f"'{text}' does not rise")
    return values


def nanoseconds(text):
    try:
        value = float(text) * 1e-9
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a time in ns") from None
    if not value > 0:
        raise argparse.ArgumentTypeError(f"'{text}' is not positive")
    return value


def parser():
    parser = argparse.ArgumentParser(prog="runs/strong.py")
    parser.add_argument("--corners", type=lambda text: text.split(","), default=corners())
    parser.add_argument("--levels", type=levels, default=LEVELS_DBM, metavar="DBM,DBM,...")
    parser.add_argument("--release", type=nanoseconds, default=RELEASE_S, metavar="NS",
                        help="time of the SLEEP release")
    parser.add_argument("--settle", type=nanoseconds, default=SETTLE_S, metavar="NS",
                        help="time from the release to the judged window")
    parser.add_argument("--judged", type=nanoseconds, default=JUDGED_S, metavar="NS",
                        help="length of the judged window")
    parser.add_argument("--jobs", type=int, default=3, help="signoff sim runs at once")
    parser.add_argument("--schematic", action="store_true", help="simulate lna_core from its schematic")
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "runs" / "strong",
                        help="folder for the decks and runs, inside the project")
    parser.add_argument("--record", type=pathlib.Path, default=ROOT / "runs" / "strong.txt")
    return parser


def main():
    options = parser().parse_args()
    unknown = sorted(set(options.corners) - set(corners()))
    if unknown:
        sys.exit(f"strong: no corner {unknown[0]} in signoff/duflna.limits.toml")
    if options.jobs < 1:
        sys.exit("strong: --jobs must be at least 1")
    options.work = options.work.resolve()
    options.work.mkdir(parents=True, exist_ok=True)

    # the runs take long enough for an edit to land between them
    digest = design_digest(options.schematic)

    jobs = {("staircase", corner, state): (staircase, corner, state)
            for corner in options.corners for state in STATES}
    jobs.update({("release", corner, label): (release_run, corner, label)
                 for corner in options.corners for label in ("release", "awake")})

    def run(key):
        function, *arguments = jobs[key]
        try:
            return key, function(options, *arguments), None
        except (RunError, measure.MeasureError, RawError, OSError, KeyError, ValueError) as error:
            return key, None, f"{type(error).__name__}: {error}"

    results, errors = {}, {}
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        for key, result, error in pool.map(run, jobs):
            if error:
                errors[key] = error
            else:
                results[key] = result

    if design_digest(options.schematic) != digest:
        errors[("design",)] = "the netlists, benches or layout changed while the runs went on"

    for corner in options.corners:
        pair = [("release", corner, label) for label in ("release", "awake")]
        failed = [errors[key] for key in pair if key in errors]
        try:
            if failed:
                raise RunError(failed[0])
            results[("release", corner)] = release_figures(options, *(results[key] for key in pair))
        except (RunError, ValueError) as error:
            errors[("release", corner)] = str(error)

    text = record(options, results, errors)
    options.record.write_text(text)
    print(text)
    if errors:
        sys.exit(f"strong: {len(errors)} parts failed, see {options.record}")


if __name__ == "__main__":
    main()
