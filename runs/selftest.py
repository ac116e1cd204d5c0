"""Writes runs/selftest.txt and runs/selftest.csv: the self-test fault campaign, and doc/selftest.png.

Each fault of runs/selftest_faults.toml is applied to a copy of the project under
build/selftest/FAULT/tree, whose schematic netlists are then simulated through signoff sim: the
locked rows' benches at the corners where the good design has each row's worst value, and the
self-test readings of bench/selftest_band.sp at the test condition. The good band comes from the
process corners of bench/selftest.toml and mismatch samples at tt.
"""
import argparse
import csv
import hashlib
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "runs"))
import netlist_faults  # noqa: E402

WORK = ROOT / "build" / "selftest"
FAULT_LIST = ROOT / "runs" / "selftest_faults.toml"
CONFIG = "signoff/duflna.toml"
LIMITS = "signoff/duflna.limits.toml"
BAND_CONFIG = "bench/selftest.toml"
BAND_BENCH = "selftest_band"
OWN_ROWS = ["compression"]
LOCKED_CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
TEST_CORNER = "tt"
PROCESS_CORNERS = ["tt", "ss_27c", "ff_27c", "sf_27c", "fs_27c"]
SAMPLES = 30
SIMULATED = ("spice/", "bench/", "signoff/", "duflna/", "runs/")
BAND_SEED = 1
CHECK_SEED = 2

# the readings, the supply current among them, printed by bench/selftest_band.sp in uA
READINGS = ["reading_none_ua", "reading_2g35_ua", "reading_2g40_ua", "reading_2g45_ua"]
SUPPLY = "idd_none_ua"
LABELS = {"reading_none_ua": "none", "reading_2g35_ua": "2.35 GHz", "reading_2g40_ua": "2.40 GHz",
          "reading_2g45_ua": "2.45 GHz", SUPPLY: "vddrf"}

# tester's DC meter: 1% of reading plus 0.1 uA
TESTER_ACCURACY = (0.01, 0.1)

# ngspice CPU seconds of one run, for the estimate
BENCH_CPU_S = {"function": 40, "model": 40, "selftest_band": 35, "wake": 5, "startup": 4, "sleep": 4,
               "power": 3, "sp": 2, "sp_wide": 3, "noise": 2, "supply": 2}
FIGURE_LINE = re.compile(r"^(\S+) (\S+?)(?: mismatch)?: (.*)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf"
VALUE = re.compile(rf"^({NUMBER})(?:\.\.({NUMBER}))?(?:\(sigma [^)]*\))?$")
PRINTED = re.compile(rf"^(\w+)\s*=\s*({NUMBER})(?:\s|$)")


class CampaignError(Exception):
    pass


# rows

def rows():
    """The locked rows without samples, then the project's own rows named in OWN_ROWS."""
    with open(ROOT / LIMITS, "rb") as handle:
        locked = [dict(row, locked=True) for row in tomllib.load(handle).get("spec", []) if "samples" not in row]
    with open(ROOT / CONFIG, "rb") as handle:
        own = [dict(row, locked=False) for row in tomllib.load(handle).get("spec", []) if row["name"] in OWN_ROWS]
    if len(own) != len(OWN_ROWS):
        raise CampaignError(f"{CONFIG} lacks one of the rows {', '.join(OWN_ROWS)}")
    for row in locked + own:
        if "min" not in row and "max" not in row:
            raise CampaignError(f"row {row['name']} has no bound")
    return locked + own


def margin(row, low, high):
    """Least distance inside the row's bounds, negative when broken."""
    margins = []
    if "min" in row:
        margins.append(low - row["min"])
    if "max" in row:
        margins.append(row["max"] - high)
    return min(margins)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


# copies

def project_files():
    listed = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard", "-z"],
                            cwd=ROOT, capture_output=True, check=True).stdout.decode()
    return sorted(path for path in listed.split("\0") if path and (ROOT / path).is_file())


def make_tree(name, fault, files):
    """Copies the project into build/selftest/NAME/tree, applies FAULT, and returns its digest."""
    tree = WORK / name / "tree"
    if tree.exists():
        shutil.rmtree(tree)
    for path in files:
        target = tree / path
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / path, target)
    (tree / ".venv").symlink_to(ROOT / ".venv")
    (tree / "build").mkdir(exist_ok=True)
    (tree / "build" / "layout").symlink_to(ROOT / "build" / "layout")

    def read(path):
        return (tree / path).read_text() if (tree / path).is_file() else None

    if fault is not None:
        netlist_faults.apply(fault, read, lambda path, text: (tree / path).write_text(text))
    # what the simulations read, so that a change of this script or the docs keeps finished runs
    digest = hashlib.sha256()
    for path in files:
        if not path.startswith(SIMULATED) or path.startswith("runs/") and not path.endswith(".txt"):
            continue
        digest.update(path.encode() + b"\0" + (tree / path).read_bytes())
    return digest.hexdigest()[:16]


# runs

class Unit:
    def __init__(self, name, config, bench, corner, samples=0, seed=None):
        self.name, self.config, self.bench, self.corner = name, config, bench, corner
        self.samples, self.seed = samples, seed
        self.key = f"{bench}.{corner}" + (f".samples{samples}.seed{seed}" if samples else "")
        self.folder = WORK / name / "runs" / self.key
        self.result_path = WORK / name / "runs" / f"{self.key}.json"
        self.log_path = WORK / name / "runs" / f"{self.key}.log"

    def cpu_estimate(self):
        return BENCH_CPU_S.get(self.bench, 60) * max(1, self.samples)


def parse_summary(text):
    """Figures of signoff's summary line, and how many it left out."""
    left_out = 0
    tail = re.search(r" and (\d+) more$", text)
    if tail:
        left_out, text = int(tail.group(1)), text[:tail.start()]
    figures = {}
    for item in text.split(", "):
        name, equals, value = item.partition("=")
        match = VALUE.match(value)
        if not equals or not match:
            raise CampaignError(f"unparsed figure '{item}'")
        low = float(match.group(1))
        figures[name] = [low, float(match.group(2)) if match.group(2) else low]
    return figures, left_out


def log_figures(folder):
    """Every 'name = value' line that the deck, its post step or a command bench printed."""
    values = {}
    for log in ("run.log", "post.log", "command.log"):
        if (folder / log).is_file():
            for line in (folder / log).read_text(errors="replace").splitlines():
                match = PRINTED.match(line)
                if match:
                    values.setdefault(match.group(1), []).append(float(match.group(2)))
    return {name: [min(seen), max(seen)] for name, seen in values.items()}


def post_reasons(folder):
    reasons = []
    for log in sorted(folder.rglob("post.log")):
        reasons += [line.strip() for line in log.read_text(errors="replace").splitlines()
                    if line.startswith("duflna.post")]
    return reasons


def agrees(first, second):
    return all(abs(a - b) <= 1e-4 * max(abs(a), abs(b)) + 1e-15 for a, b in zip(first, second))


def simulate(unit, tree, digest):
    command = ["signoff", "sim", unit.config, unit.bench, "--corner", unit.corner, "--schematic",
               "--samples", str(unit.samples), "--out", str(unit.folder), "-j", "1"]
    if unit.seed is not None:
        command += ["--seed", str(unit.seed)]
    # a run cut short must not leave an older result beside its emptied folder
    unit.result_path.unlink(missing_ok=True)
    unit.log_path.unlink(missing_ok=True)
    started = time.time()
    process = subprocess.run(command, cwd=tree, capture_output=True, text=True)
    unit.log_path.write_text(process.stdout + process.stderr)
    run = {"command": " ".join(command), "digest": digest, "exit": process.returncode,
           "wall_s": round(time.time() - started, 1)}
    unit.result_path.write_text(json.dumps(run, indent=1))
    return run


def parse(unit, run):
    """The figures of a finished run, or its error."""
    output = unit.log_path.read_text(errors="replace")
    result = dict(run, figures={}, reasons=[], status="ok", message="")
    try:
        if run["exit"] not in (0, 1) or "Traceback" in output or "SIGNOFF ERROR" in output:
            raise CampaignError(f"signoff sim exited {run['exit']}: " + " / ".join(output.strip().splitlines()[-2:]))
        result["reasons"] = post_reasons(unit.folder)
        lines = [line for line in output.splitlines() if line.startswith(f"{unit.bench} {unit.corner}")]
        if len(lines) > 1:
            raise CampaignError(f"{len(lines)} figure lines for {unit.bench} at {unit.corner}")
        if unit.samples:
            samples = {}
            for folder in sorted((unit.folder / "spec" / unit.bench).glob(f"{unit.corner}_sample_*")):
                samples[folder.name] = {name: value[0] for name, value in log_figures(folder).items()}
            if len(samples) != unit.samples:
                raise CampaignError(f"{len(samples)} of {unit.samples} samples ran")
            result["samples"] = samples
        elif lines:
            match = FIGURE_LINE.match(lines[0])
            if not match:
                raise CampaignError(f"unparsed line '{lines[0]}'")
            summary, left_out = parse_summary(match.group(3))
            logged = log_figures(unit.folder / "spec" / unit.bench / unit.corner)
            for name, value in summary.items():
                if name not in logged or not agrees(value, logged[name]):
                    raise CampaignError(f"{name} of the summary is not in the run's logs as {value}")
            if len(logged) < len(summary) + left_out:
                raise CampaignError(f"the logs hold {len(logged)} figures, the summary {len(summary) + left_out}")
            result["figures"] = logged
        if not lines and not result["reasons"]:
            raise CampaignError("no figures and no reason: " + " / ".join(output.strip().splitlines()[-3:]))
    except (CampaignError, OSError, ValueError) as error:
        result["status"], result["message"] = "error", str(error)
    return result


def run_units(units, trees, jobs, resume, label):
    results, pending = {}, []
    for unit in units:
        if resume and unit.result_path.exists() and unit.log_path.exists():
            run = json.loads(unit.result_path.read_text())
            if run.get("digest") == trees[unit.name]:
                results[(unit.name, unit.key)] = parse(unit, run)
                continue
        pending.append(unit)
    cpu = sum(unit.cpu_estimate() for unit in pending)
    print(f"{label}: {len(pending)} runs ({len(units) - len(pending)} kept from an earlier run), "
          f"about {cpu / 3600:.1f} h of CPU, {cpu / 3600 / jobs:.1f} h on {jobs} workers", flush=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, unit, WORK / unit.name / "tree", trees[unit.name]): unit for unit in pending}
        for future in as_completed(futures):
            unit = futures[future]
            result = parse(unit, future.result())
            results[(unit.name, unit.key)] = result
            note = f" ERROR {result['message']}" if result["status"] == "error" else ""
            print(f"  {unit.name} {unit.key} {result['wall_s']:.0f} s{note}", flush=True)
    return results


# judging

def figure_of(result, figure):
    if result is None:
        return None, "not run"
    if result["status"] == "error":
        return None, "error: " + result["message"]
    if figure in result["figures"]:
        return result["figures"][figure], None
    if result["reasons"]:
        # the bench ran and would not vouch for the figure, which fails its row
        return None, "no figure: " + " / ".join(result["reasons"])
    return None, "error: no figure"


def worst_corners(judged_rows, results):
    corners = {}
    for row in judged_rows:
        if row.get("corners"):
            corners[row["name"]] = list(row["corners"])
            continue
        bench, figure = row["figure"].split(".")
        scored = []
        for corner in LOCKED_CORNERS:
            value, why = figure_of(results.get(("good", f"{bench}.{corner}")), figure)
            if value is None:
                raise CampaignError(f"good design, {row['figure']} at {corner}: {why}")
            scored.append((margin(row, *value), corner))
        corners[row["name"]] = [min(scored)[1]]
    return corners


def judge(name, judged_rows, corners, results):
    """Each row at its corners: (row, corner, value or None, verdict) with verdict met, broken or error."""
    verdicts = []
    for row in judged_rows:
        bench, figure = row["figure"].split(".")
        for corner in corners[row["name"]]:
            value, why = figure_of(results.get((name, f"{bench}.{corner}")), figure)
            if value is None:
                verdicts.append((row, corner, None, "error" if why.startswith(("error", "not run")) else "broken", why))
            else:
                verdicts.append((row, corner, value, "broken" if margin(row, *value) < 0 else "met", ""))
    return verdicts


def band_of(results, units, samples):
    values = {reading: [] for reading in READINGS + [SUPPLY]}
    for unit in units:
        result = results[(unit.name, unit.key)]
        if result["status"] == "error":
            raise CampaignError(f"good band, {unit.key}: {result['message']}")
        if unit.samples:
            for figures in result["samples"].values():
                for reading in values:
                    if reading not in figures:
                        raise CampaignError(f"good band, {unit.key}: a sample lacks {reading}")
                    values[reading].append(figures[reading])
        else:
            for reading in values:
                if reading not in result["figures"]:
                    raise CampaignError(f"good band, {unit.key}: no {reading}")
                values[reading].append(result["figures"][reading][0])
    relative, absolute = TESTER_ACCURACY
    band = {}
    for reading, seen in values.items():
        low, high = min(seen), max(seen)
        band[reading] = (low - relative * abs(low) - absolute, high + relative * abs(high) + absolute, low, high)
    return band


def outside(band, readings, names):
    return [LABELS[name] for name in names if not band[name][0] <= readings[name] <= band[name][1]]


# record

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--faults", help="these faults only, with commas between them")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples of the good band")
    parser.add_argument("--check-samples", type=int, default=SAMPLES,
                        help="mismatch samples of another draw, judged against the band")
    parser.add_argument("--resume", action="store_true", help="keep finished runs of an unchanged copy")
    options = parser.parse_args()

    faults = netlist_faults.load(FAULT_LIST)
    if options.faults:
        wanted = options.faults.split(",")
        unknown = sorted(set(wanted) - {fault["name"] for fault in faults})
        if unknown:
            sys.exit(f"selftest: unknown faults {', '.join(unknown)}")
        faults = [fault for fault in faults if fault["name"] in wanted]
    full = not options.faults and options.samples == SAMPLES and options.check_samples == SAMPLES
    judged_rows = rows()
    benches = sorted({row["figure"].split(".")[0] for row in judged_rows})

    # estimate, with the rows' worst corners taken as three before the good design has run
    per_fault = sum(BENCH_CPU_S.get(bench, 60) * 3 for bench in benches) + BENCH_CPU_S[BAND_BENCH]
    good = sum(BENCH_CPU_S.get(bench, 60) for bench in benches) * len(LOCKED_CORNERS)
    band = BENCH_CPU_S[BAND_BENCH] * (len(PROCESS_CORNERS) + options.samples + options.check_samples)
    total = per_fault * len(faults) + good + band
    print(f"selftest: {len(faults)} faults, about {total / 3600:.1f} h of ngspice CPU "
          f"({per_fault / 60:.0f} min a fault, {good / 60:.0f} min for the good design, {band / 60:.0f} min "
          f"for the band), {total / 3600 / options.jobs:.1f} h on {options.jobs} workers", flush=True)

    # copies
    WORK.mkdir(parents=True, exist_ok=True)
    files = project_files()
    trees, unapplied = {"good": make_tree("good", None, files)}, {}
    for fault in faults:
        try:
            trees[fault["name"]] = make_tree(fault["name"], fault, files)
        except netlist_faults.FaultError as error:
            unapplied[fault["name"]] = str(error)
            print(f"selftest: {fault['name']} cannot be applied: {error}", flush=True)
    applied = [fault for fault in faults if fault["name"] not in unapplied]

    # good design at every locked corner, for the worst corners
    good_units = [Unit("good", CONFIG, bench, corner) for bench in benches for corner in LOCKED_CORNERS]
    band_units = [Unit("good", BAND_CONFIG, BAND_BENCH, corner) for corner in PROCESS_CORNERS]
    if options.samples:
        band_units.append(Unit("good", BAND_CONFIG, BAND_BENCH, TEST_CORNER, options.samples, BAND_SEED))
    check_units = []
    if options.check_samples:
        check_units.append(Unit("good", BAND_CONFIG, BAND_BENCH, TEST_CORNER, options.check_samples, CHECK_SEED))
    reading_units = [Unit(fault["name"], BAND_CONFIG, BAND_BENCH, TEST_CORNER) for fault in applied]
    results = run_units(good_units + band_units + check_units + reading_units, trees, options.jobs,
                        options.resume, "good design, band and readings")

    errors = []
    try:
        corners = worst_corners(judged_rows, results)
    except CampaignError as error:
        sys.exit(f"selftest: {error}")
    bench_corners = {}
    for row in judged_rows:
        bench_corners.setdefault(row["figure"].split(".")[0], set()).update(corners[row["name"]])
    fault_units = [Unit(fault["name"], CONFIG, bench, corner) for fault in applied
                   for bench in benches for corner in sorted(bench_corners[bench])]
    results.update(run_units(fault_units, trees, options.jobs, options.resume, "faults at the rows' worst corners"))

    try:
        good_band = band_of(results, band_units, options.samples)
    except CampaignError as error:
        sys.exit(f"selftest: {error}")

    # each fault
    entries = []
    for fault in faults:
        entry = {"fault": fault, "verdicts": [], "readings": None, "why": unapplied.get(fault["name"], "")}
        if fault["name"] in unapplied:
            entry["harmful"] = entry["detected"] = "error"
            entries.append(entry)
            errors.append(f"{fault['name']}: cannot be applied: {entry['why']}")
            continue
        entry["verdicts"] = judge(fault["name"], judged_rows, corners, results)
        broken = [verdict for verdict in entry["verdicts"] if verdict[3] == "broken"]
        failed = [verdict for verdict in entry["verdicts"] if verdict[3] == "error"]
        entry["harmful"] = "yes" if broken else ("error" if failed else "no")
        for row, corner, _, _, why in failed:
            errors.append(f"{fault['name']}: {row['name']} at {corner}: {why}")

        reading = results[(fault["name"], f"{BAND_BENCH}.{TEST_CORNER}")]
        figures = {name: value[0] for name, value in reading["figures"].items()}
        missing = [name for name in READINGS + [SUPPLY] if name not in figures]
        if reading["status"] == "error" or missing:
            entry["detected"] = "error"
            errors.append(f"{fault['name']}: readings: {reading['message'] or 'no ' + ', '.join(missing)}")
        else:
            entry["readings"] = figures
            entry["by_readings"] = outside(good_band, figures, READINGS)
            entry["by_supply"] = outside(good_band, figures, [SUPPLY])
            entry["detected"] = "yes" if entry["by_readings"] or entry["by_supply"] else "no"
        entries.append(entry)

    # good samples of another draw
    rejected = []
    for unit in check_units:
        result = results[(unit.name, unit.key)]
        if result["status"] == "error":
            errors.append(f"check samples: {result['message']}")
            continue
        for sample, figures in result["samples"].items():
            if any(name not in figures for name in READINGS + [SUPPLY]):
                errors.append(f"check samples: {sample} lacks a reading")
            elif outside(good_band, figures, READINGS + [SUPPLY]):
                rejected.append((sample, outside(good_band, figures, READINGS + [SUPPLY])))

    record_folder = ROOT / "runs" if full else WORK
    text = record(options, faults, entries, judged_rows, corners, good_band, rejected, check_units, errors, full)
    (record_folder / "selftest.txt").write_text(text)
    write_csv(record_folder / "selftest.csv", entries, judged_rows, corners)
    plot(ROOT / "doc" / "selftest.png" if full else WORK / "selftest.png", entries, good_band)
    print(text)
    if not full:
        print(f"selftest: a partial campaign, recorded in {record_folder.relative_to(ROOT)}")
    if errors:
        sys.exit(f"selftest: {len(errors)} errors, see the record")


def row_cells(entry):
    cells = []
    for row, corner, value, verdict, why in entry["verdicts"]:
        shown = "none" if value is None else (f"{value[0]:.4g}" if value[0] == value[1]
                                              else f"{value[0]:.4g}..{value[1]:.4g}")
        mark = {"met": "", "broken": " BROKEN", "error": " ERROR"}[verdict]
        cells.append(f"{row['name']}@{corner} {shown}{mark}" + (f" ({why})" if why else ""))
    return cells


def record(options, faults, entries, judged_rows, corners, band, rejected, check_units, errors, full):
    relative, absolute = TESTER_ACCURACY
    arguments = " ".join(sys.argv[1:])
    lines = [
        f"Command: .venv/bin/python runs/selftest.py {arguments}".rstrip() + " (make selftest), "
        f"signoff sim {CONFIG} BENCH --corner CORNER --schematic --samples 0 -j 1 on a copy of the project "
        f"for each fault, and signoff sim {BAND_CONFIG} {BAND_BENCH} for the readings.",
        "Netlists: the schematics of lna_core and lna_bias (--schematic), with the coils, package and "
        "board of the benches. No extracted layout is simulated.",
        "" if full else "This is a partial campaign: only the faults below and a small good band were run.",
        "The readings come from bench/selftest_band.sp: the mean over the second 100 ns of each 200 ns "
        "level from the operating point, no tone, then -25 dBm at 2.35, 2.40 and 2.45 GHz, at "
        f"{TEST_CORNER} (27 C, 1.8 V). The reading is the vddrf current, i(vmeter_rf), until the test "
        "pin exists, so the no-tone reading equals the vddrf current.",
        "",
        "## Good band",
        "",
        f"Range over the process corners {', '.join(PROCESS_CORNERS)} (27 C, 1.8 V) and {options.samples} "
        f"mismatch samples at tt (seed {BAND_SEED}), widened by the tester's accuracy of "
        f"{100 * relative:g}% of the reading plus {absolute:g} uA.",
        "",
        "| reading | least uA | greatest uA | band low uA | band high uA |",
        "|---|---|---|---|---|",
    ]
    for name in READINGS + [SUPPLY]:
        low, high, least, greatest = band[name]
        lines.append(f"| {LABELS[name]} | {least:.2f} | {greatest:.2f} | {low:.2f} | {high:.2f} |")

    lines += ["", "## Rows and corners", "",
              "A fault is harmful when it breaks one of these rows at the corners where the good design "
              "has the row's worst value. A figure that a bench would not print breaks its row.", "",
              "| row | figure | limit | corners |", "|---|---|---|---|"]
    for row in judged_rows:
        source = "locked" if row["locked"] else "project"
        lines.append(f"| {row['name']} ({source}{', stretch' if row.get('stretch') else ''}) | {row['figure']} "
                     f"| {limit_text(row)} | {', '.join(corners[row['name']])} |")

    lines += ["", "## Faults", "", "Each fault is an edit of a copy, listed in runs/selftest_faults.toml. "
              f"An open moves one terminal to a node of its own, {netlist_faults.OPEN_OHMS:g} ohm from the "
              f"net, and a short puts {netlist_faults.SHORT_OHMS:g} ohm across two terminals.", "",
              "| fault | kind | edit | " + " | ".join(LABELS[name] + " uA" for name in READINGS + [SUPPLY])
              + " | harmful | detected |", "|---|---|---|" + "---|" * (len(READINGS) + 3)]
    for entry in entries:
        fault = entry["fault"]
        if entry["readings"]:
            values = [f"{entry['readings'][name]:.2f}" for name in READINGS + [SUPPLY]]
            detected = "no"
            if entry["detected"] == "yes":
                detected = "yes (" + ", ".join(entry["by_readings"] + [f"vddrf" for _ in entry["by_supply"]]) + ")"
        else:
            values = ["error"] * (len(READINGS) + 1)
            detected = entry["detected"]
        broken = sorted({f"{row['name']}@{corner}" for row, corner, _, verdict, _ in entry["verdicts"]
                         if verdict == "broken"})
        harmful = entry["harmful"] + (f" ({', '.join(broken)})" if broken else "")
        lines.append(f"| {fault['name']} | {fault['kind']} | {fault['about']} | " + " | ".join(values)
                     + f" | {harmful} | {detected} |")

    lines += ["", "Figures of each fault at the rows' corners:", ""]
    for entry in entries:
        if entry["why"]:
            lines.append(f"- {entry['fault']['name']}: ERROR, cannot be applied: {entry['why']}")
        else:
            lines.append(f"- {entry['fault']['name']}: " + "; ".join(row_cells(entry)))

    judged = [entry for entry in entries if entry["harmful"] in ("yes", "no") and entry["readings"]]
    harmful = [entry for entry in judged if entry["harmful"] == "yes"]

    def count(entries_in, test):
        return sum(1 for entry in entries_in if test(entry))

    by_readings = lambda entry: bool(entry["by_readings"])  # noqa: E731
    by_supply = lambda entry: bool(entry["by_supply"])  # noqa: E731
    by_both = lambda entry: bool(entry["by_readings"] or entry["by_supply"])  # noqa: E731
    catastrophic = sum(1 for fault in faults if fault["kind"] == "catastrophic")
    lines += ["", "## Coverage", "",
              f"{len(faults)} faults ({catastrophic} catastrophic, {len(faults) - catastrophic} parametric), "
              f"{len(judged)} judged, {len(faults) - len(judged)} with an error.", "",
              "| | by the readings | by the vddrf current alone | by both |", "|---|---|---|---|",
              f"| harmful faults detected, of {len(harmful)} | {count(harmful, by_readings)} | "
              f"{count(harmful, by_supply)} | {count(harmful, by_both)} |",
              f"| all faults detected, of {len(judged)} | {count(judged, by_readings)} | "
              f"{count(judged, by_supply)} | {count(judged, by_both)} |", ""]
    checked = sum(unit.samples for unit in check_units)
    lines.append(f"Good samples rejected: {len(rejected)} of {checked} mismatch samples at tt of another draw "
                 f"(seed {CHECK_SEED}); the band's own samples and corners lie inside it by construction.")
    for sample, names in rejected:
        lines.append(f"- {sample}: {', '.join(names)} outside the band")
    missed = [entry for entry in judged if not by_both(entry)]
    lines += ["", "Not covered, seen by no DC reading:" if missed else "Not covered: none."]
    lines += [f"- {entry['fault']['name']} ({entry['fault']['about']}), harmful {entry['harmful']}" for entry in missed]
    lines += ["", f"Detected: {count(judged, by_both)} of {len(faults)} faults here, against 30 of 37 in "
              "Low-Power In-Circuit Testing of a LNA."]
    if errors:
        lines += ["", f"## Errors ({len(errors)})", ""] + [f"- {error}" for error in errors]
    return "\n".join(line for line in lines) + "\n"


def write_csv(path, entries, judged_rows, corners):
    columns = [f"{row['name']}@{corner}" for row in judged_rows for corner in corners[row["name"]]]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["fault", "kind", "about", "harmful", "detected", "by_readings", "by_vddrf"]
                        + READINGS + [SUPPLY] + columns)
        for entry in entries:
            readings = entry["readings"] or {}
            values = {f"{row['name']}@{corner}": ("" if value is None else f"{value[0]:.6g}")
                      for row, corner, value, _, _ in entry["verdicts"]}
            writer.writerow([entry["fault"]["name"], entry["fault"]["kind"], entry["fault"]["about"],
                             entry["harmful"], entry["detected"], " ".join(entry.get("by_readings", [])),
                             "yes" if entry.get("by_supply") else "no"]
                            + [f"{readings[name]:.4f}" if name in readings else "" for name in READINGS + [SUPPLY]]
                            + [values.get(column, "") for column in columns])


def plot(path, entries, band):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    shown = [entry for entry in entries if entry["readings"]]
    figure, axis = plt.subplots(figsize=(max(6, 0.18 * len(shown) + 2), 3.4))
    axis.axhspan(-1, 1, color="0.88", label="good band")
    markers = dict(zip(READINGS + [SUPPLY], "os^vx"))
    for name in READINGS + [SUPPLY]:
        low, high = band[name][:2]
        centre, half = (low + high) / 2, (high - low) / 2
        axis.plot(range(len(shown)), [(entry["readings"][name] - centre) / half for entry in shown],
                  markers[name], markersize=4, linestyle="none", fillstyle="none", label=LABELS[name])
    axis.set_yscale("symlog", linthresh=1)
    axis.set_xticks(range(len(shown)), [entry["fault"]["name"] for entry in shown], rotation=90, fontsize=6)
    axis.set_ylabel("reading against band")
    axis.legend(fontsize=6, ncol=6, loc="upper right")
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


if __name__ == "__main__":
    main()
