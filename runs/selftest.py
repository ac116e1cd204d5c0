"""Self-test fault campaign, recorded in runs/selftest.txt, runs/selftest.csv and doc/selftest.png."""
import argparse
import csv
import datetime
import hashlib
import json
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "runs"))
import netlist_faults  # noqa: E402

WORK = ROOT / "build" / "selftest"
FAULT_LIST = ROOT / "runs" / "selftest_faults.toml"
RATED_NODES = "bench/rated_nodes.spice"
CONFIG = "signoff/duflna.toml"
LIMITS = "signoff/duflna.limits.toml"
BAND_CONFIG = "bench/selftest.toml"
BAND_BENCH = "selftest_band"
OWN_ROWS = ["compression"]
TEST_CORNER = "tt"
JUDGED_CORNERS = ["ss_hot", "ss_cold", "ff_cold"]
SAMPLES = 30
BAND_SEED = 1
CHECK_SEED = 2
SIMULATED = ("spice/", "bench/", "signoff/", "duflna/")

READINGS = ["reading_none_na", "reading_2g35_na", "reading_2g40_na", "reading_2g45_na"]
SUPPLY = "idd_none_ua"
LABELS = {"reading_none_na": "no tone", "reading_2g35_na": "2.35 GHz", "reading_2g40_na": "2.40 GHz",
          "reading_2g45_na": "2.45 GHz", SUPPLY: "vddrf"}
UNITS = {name: "nA" for name in READINGS} | {SUPPLY: "uA"}

# tester's DC accuracy, a share of the reading plus an offset in the reading's unit
ACCURACY = {name: (0.01, 1.0) for name in READINGS} | {SUPPLY: (0.01, 1.0)}

# cheapest first; noise and sp run at every corner even after a broken row, so that every fault
# has its noise figure and S21
BENCH_ORDER = ["noise", "sp", "sp_wide", "supply", "power", "startup", "wake", "function", "model"]
ALWAYS = ("noise", "sp")

# CPU seconds of one run on the schematics (ngspice and the post step), for the estimate
BENCH_CPU_S = {"noise": 1.4, "sp": 1.5, "sp_wide": 1.5, "supply": 1.4, "power": 1.6, "startup": 2.5,
               "wake": 3.9, "function": 30, "model": 32, BAND_BENCH: 12}

FIGURE_LINE = re.compile(r"^(\S+) (\S+?)(?: mismatch)?: (.*)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf"
VALUE = re.compile(rf"^({NUMBER})(?:\.\.({NUMBER}))?(?:\(sigma [^)]*\))?$")
PRINTED = re.compile(rf"^(\w+)\s*=\s*({NUMBER})(?:\s|$)")


class CampaignError(Exception):
    pass


# rows

def rows(limits, config):
    """The locked rows that bound a design, then the project's rows named in OWN_ROWS, and the
    locked rows left out with the reason."""
    judged, left_out = [], []
    for row in limits.get("spec", []):
        if row.get("stretch"):
            left_out.append((row, "a goal, not a limit"))
        elif row.get("samples"):
            left_out.append((row, "over mismatch samples; the same figure is judged at nominal"))
        else:
            judged.append(dict(row, locked=True))
    own = [dict(row, locked=False) for row in config.get("spec", []) if row["name"] in OWN_ROWS]
    if len(own) != len(OWN_ROWS):
        raise CampaignError(f"{CONFIG} lacks one of the rows {', '.join(OWN_ROWS)}")
    for row in judged + own:
        if "min" not in row and "max" not in row:
            raise CampaignError(f"row {row['name']} has no bound")
    return judged + own, left_out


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


def bench_of(row):
    return row["figure"].split(".")[0]


def figure_name(row):
    return row["figure"].split(".", 1)[1]


# copies

def project_files():
    listed = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard", "-z"],
                            cwd=ROOT, capture_output=True, check=True).stdout.decode()
    return sorted(path for path in listed.split("\0") if path and (ROOT / path).is_file())


def with_saves(text, vectors):
    return text.rstrip("\n") + "\n.save " + " ".join(vectors) + "\n"


def make_tree(name, fault, files):
    """Copies the project into build/selftest/NAME/tree, applies FAULT, and returns the digest of
    what the simulations read."""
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
        if fault.get("save"):
            (tree / RATED_NODES).write_text(with_saves(read(RATED_NODES), fault["save"]))
    digest = hashlib.sha256()
    for path in files:
        if path.startswith(SIMULATED):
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
    """Figures of signoff's summary line, and how many it left out; None when the line holds a
    message in place of figures."""
    left_out = 0
    tail = re.search(r" and (\d+) more$", text)
    if tail:
        left_out, text = int(tail.group(1)), text[:tail.start()]
    figures = {}
    for item in text.split(", "):
        name, equals, value = item.partition("=")
        match = VALUE.match(value)
        if not equals or not match or not re.fullmatch(r"\w+", name):
            return None, 0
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


def bench_reasons(folder, bench):
    """Why a bench held back a figure: the post step's lines and the deck's own."""
    reasons = []
    for log in sorted(folder.rglob("post.log")):
        reasons += [line.strip() for line in log.read_text(errors="replace").splitlines()
                    if line.startswith("duflna.post")]
    for log in sorted(folder.rglob("run.log")):
        reasons += [line.strip() for line in log.read_text(errors="replace").splitlines()
                    if line.startswith(f"{bench}:")]
    return reasons


def agrees(first, second):
    return all(abs(a - b) <= 1e-4 * max(abs(a), abs(b)) + 1e-15 for a, b in zip(first, second))


def simulate(unit, tree, digest):
    command = ["signoff", "sim", unit.config, unit.bench, "--corner", unit.corner, "--schematic",
               "--samples", str(unit.samples), "--out", str(unit.folder), "-j", "1"]
    if unit.seed is not None:
        command += ["--seed", str(unit.seed)]
    # a run cut short must not leave an older result beside its emptied folder
    unit.result_path.parent.mkdir(parents=True, exist_ok=True)
    unit.result_path.unlink(missing_ok=True)
    unit.log_path.unlink(missing_ok=True)
    started = time.time()
    process = subprocess.run(command, cwd=tree, capture_output=True, text=True)
    unit.log_path.write_text(process.stdout + process.stderr)
    run = {"command": " ".join(command), "digest": digest, "exit": process.returncode,
           "wall_s": round(time.time() - started, 1)}
    unit.result_path.write_text(json.dumps(run, indent=1))
    return run


def parse(unit, run, output=None):
    """The figures of a finished run, the bench's reasons for any it held back, or an error of the
    run itself."""
    if output is None:
        output = unit.log_path.read_text(errors="replace")
    result = dict(run, figures={}, reasons=[], status="ok", message="")
    try:
        if run["exit"] not in (0, 1) or "Traceback" in output or "SIGNOFF ERROR" in output:
            raise CampaignError(f"signoff sim exited {run['exit']}: " + " / ".join(output.strip().splitlines()[-2:]))
        result["reasons"] = bench_reasons(unit.folder, unit.bench)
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
            if summary is None:
                # the bench ran and gave no figures, for example a deck that failed under the fault
                message = match.group(3).strip()
                if not any(reason[:80] in message for reason in result["reasons"]):
                    result["reasons"].append(message)
            else:
                logged = log_figures(unit.folder / "spec" / unit.bench / unit.corner)
                for name, value in summary.items():
                    if name not in logged or not agrees(value, logged[name]):
                        raise CampaignError(f"{name} of the summary is not in the run's logs as {value}")
                if len(logged) < len(summary) + left_out:
                    raise CampaignError(f"the logs hold {len(logged)} figures, the summary {len(summary) + left_out}")
                result["figures"] = logged
        if not lines and not unit.samples and not result["reasons"]:
            raise CampaignError("no figures and no reason: " + " / ".join(output.strip().splitlines()[-3:]))
    except (CampaignError, OSError, ValueError) as error:
        result["status"], result["message"] = "error", str(error)
    return result


class Runner:
    def __init__(self, trees, resume):
        self.trees, self.resume = trees, resume
        self.lock = threading.Lock()
        self.kept = self.ran = 0
        self.seconds = 0.0

    def run(self, unit):
        digest = self.trees[unit.name]
        if self.resume and unit.result_path.exists() and unit.log_path.exists():
            run = json.loads(unit.result_path.read_text())
            if run.get("digest") == digest:
                with self.lock:
                    self.kept += 1
                    self.seconds += run["wall_s"]
                return parse(unit, run)
        result = parse(unit, simulate(unit, WORK / unit.name / "tree", digest))
        with self.lock:
            self.ran += 1
            self.seconds += result["wall_s"]
        note = f" ERROR {result['message']}" if result["status"] == "error" else ""
        print(f"  {unit.name} {unit.key} {result['wall_s']:.0f} s{note}", flush=True)
        return result


# judging

def figure_of(result, figure):
    """(value, None), or (None, why) with why starting 'error' when the run itself failed."""
    if result is None:
        return None, "not run"
    if result["status"] == "error":
        return None, "error: " + shortened(result["message"])
    if figure in result["figures"]:
        return result["figures"][figure], None
    if result["reasons"]:
        return None, "no figure: " + shortened(" / ".join(result["reasons"]))
    return None, "error: no figure"


def shortened(text, size=240):
    return text if len(text) <= size else text[:size].rstrip() + " ..."


def failed_runs(entry):
    """Each failed run of a fault once, as (bench@corner, rows, why)."""
    runs = {}
    for row, corner, _, verdict, why in entry["verdicts"]:
        if verdict == "failed":
            key = f"{bench_of(row)}@{corner}"
            runs.setdefault(key, ([], why))[0].append(row["name"])
    return [(key, names, why) for key, (names, why) in runs.items()]


def good_design(judged_rows, corners, results):
    """Each row's figure in the good design at every judged corner, and the (row, corner) pairs
    where the good design's bench ran and gave no value, with its reason. A row that the good
    design breaks, or a run that crashed, stops the campaign."""
    good, unjudged = {}, {}
    for row in judged_rows:
        good[row["name"]] = {}
        for corner in corners:
            result = results.get((bench_of(row), corner))
            value, why = figure_of(result, figure_name(row))
            if value is None and result is not None and result["status"] == "ok" and result["reasons"]:
                unjudged[(row["name"], corner)] = why
                continue
            if value is None:
                raise CampaignError(f"good design, {row['figure']} at {corner}: {why}")
            if margin(row, *value) < 0:
                raise CampaignError(f"good design breaks {row['name']} at {corner}: {shown(value)}")
            good[row["name"]][corner] = value
    return good, unjudged


def steps(judged_rows, corners, unjudged=()):
    """(bench, corner) runs of a fault in the order they are taken, leaving out a run whose rows
    are all unjudged there."""
    unknown = {bench_of(row) for row in judged_rows} - set(BENCH_ORDER)
    if unknown:
        raise CampaignError(f"no place in the bench order for {', '.join(sorted(unknown))}")
    return [(bench, corner) for bench in BENCH_ORDER for corner in corners
            if any(bench_of(row) == bench and (row["name"], corner) not in unjudged for row in judged_rows)]


def verdicts_of(judged_rows, bench, corner, result, unjudged=()):
    """(row, corner, value, verdict, why) for each row judged on this run, verdict met, broken or
    failed. A run that crashed or gave no value for a row has failed on that row."""
    verdicts = []
    for row in judged_rows:
        if bench_of(row) != bench or (row["name"], corner) in unjudged:
            continue
        value, why = figure_of(result, figure_name(row))
        if value is None:
            verdicts.append((row, corner, None, "failed", why))
        else:
            verdicts.append((row, corner, value, "broken" if margin(row, *value) < 0 else "met", ""))
    return verdicts


def chain(name, judged_rows, corners, run, unjudged=()):
    """A fault's harm runs, cheapest first, stopped at the first broken row: its verdicts and the
    runs left out. A failed run does not stop the chain."""
    verdicts, skipped, stopped = [], [], False
    for bench, corner in steps(judged_rows, corners, unjudged):
        if stopped and bench not in ALWAYS:
            skipped.append((bench, corner))
            continue
        found = verdicts_of(judged_rows, bench, corner, run(Unit(name, CONFIG, bench, corner)), unjudged)
        verdicts += found
        stopped = stopped or any(verdict[3] == "broken" for verdict in found)
    return verdicts, skipped


def harm(verdicts):
    """yes with the first broken row, else failed when a run failed, else no."""
    broken = [verdict for verdict in verdicts if verdict[3] == "broken"]
    if broken:
        return "yes", broken[0]
    if any(verdict[3] == "failed" for verdict in verdicts):
        return "failed", None
    return "no", None


def band_of(values):
    """Least and greatest of each reading, and the band widened by the tester's accuracy."""
    band = {}
    for name, seen in values.items():
        if not seen:
            raise CampaignError(f"good band: no {name}")
        relative, offset = ACCURACY[name]
        low, high = min(seen), max(seen)
        band[name] = (low - relative * abs(low) - offset, high + relative * abs(high) + offset, low, high)
    return band


def band_values(results):
    values = {name: [] for name in READINGS + [SUPPLY]}
    for key, result in results:
        if result["status"] == "error":
            raise CampaignError(f"good band, {key}: {result['message']}")
        drawn = result["samples"].values() if "samples" in result else [
            {name: value[0] for name, value in result["figures"].items()}]
        for figures in drawn:
            for name in values:
                if name not in figures:
                    raise CampaignError(f"good band, {key}: a run without {name}: "
                                        + " / ".join(result["reasons"]))
                values[name].append(figures[name])
    return values


def outside(band, readings, names):
    return [LABELS[name] for name in names if not band[name][0] <= readings[name] <= band[name][1]]


def readings_of(result):
    """The readings that a fault's run gave, None when it gave none, and the reason for any missing."""
    if result["status"] == "error":
        return None, shortened(result["message"])
    figures = {name: value[0] for name, value in result["figures"].items()}
    readings = {name: figures[name] for name in READINGS + [SUPPLY] if name in figures}
    missing = [name for name in READINGS + [SUPPLY] if name not in figures]
    why = ""
    if missing:
        why = "no " + ", ".join(LABELS[name] for name in missing) + (
            ": " + shortened(" / ".join(result["reasons"])) if result["reasons"] else "")
    return readings or None, why


def judge_readings(entry, band):
    """Detected when any reading lies outside the band; not known when none does and one is missing."""
    readings = entry["readings"]
    entry["by_readings"] = outside(band, readings, [name for name in READINGS if name in readings])
    entry["by_supply"] = SUPPLY in readings and bool(outside(band, readings, [SUPPLY]))
    if entry["by_readings"] or entry["by_supply"]:
        entry["detected"] = "yes"
    elif len(readings) < len(READINGS) + 1:
        entry["detected"] = "failed"
    else:
        entry["detected"] = "no"


# record

def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


def shown(value):
    if value is None:
        return "none"
    return f"{value[0]:.4g}" if value[0] == value[1] else f"{value[0]:.4g}..{value[1]:.4g}"


def figure_cells(entry):
    cells = []
    for row, corner, value, verdict, why in entry["verdicts"]:
        mark = {"met": "", "broken": " BROKEN", "failed": " FAILED"}[verdict]
        cells.append(f"{row['name']}@{corner} {shown(value)}{mark}" + (f" ({why})" if why else ""))
    return cells


def functional(entry, row_name, pick):
    """The worst of a row's figure over the corners run, PICK being min or max."""
    values = [value[0] if pick is min else value[1] for row, _, value, _, _ in entry["verdicts"]
              if row["name"] == row_name and value is not None]
    return f"{pick(values):.2f}" if values else "-"


def detected_text(entry):
    if entry["detected"] != "yes":
        return entry["detected"]
    return "yes (" + ", ".join(entry["by_readings"] + (["vddrf"] if entry["by_supply"] else [])) + ")"


def harmful_text(entry):
    if entry["harmful"] == "yes":
        row, corner, _, _, _ = entry["first_broken"]
        return f"yes ({row['name']}@{corner})"
    if entry["harmful"] == "failed":
        return f"bench failed ({', '.join(run for run, _, _ in failed_runs(entry))})"
    return entry["harmful"]


def record(context, entries, band, rejected, errors):
    options, judged_rows, left_out, good = (context[key] for key in ("options", "rows", "left_out", "good"))
    corners = context["corners"]
    lines = [
        "# Self-test fault campaign",
        "",
        f"Command: .venv/bin/python runs/selftest.py {' '.join(context['arguments'])}".rstrip()
        + (" (make selftest)" if context["full"] and context["arguments"][:1] == ["-j"]
           and len(context["arguments"]) == 2 else "")
        + f", at commit {context['commit']}. Each fault is applied to a copy of the project "
        f"under build/selftest/FAULT/tree, whose runs are signoff sim {CONFIG} BENCH --corner CORNER "
        f"--schematic --samples 0 -j 1, and signoff sim {BAND_CONFIG} {BAND_BENCH} --corner {TEST_CORNER} "
        "--schematic for the readings.",
        "",
        "Every block is simulated from its schematic (lna_core, lna_bias and lna_test), in the good design "
        "and under each fault, with the coils, package, board, 50 ohm source and load. No extracted layout "
        "is simulated.",
    ]
    if not context["full"]:
        lines += ["", "This is a partial campaign: only the faults below, or a smaller good band, were run."]
    if context.get("not_run"):
        lines += ["", f"This record is partial: {len(context['not_run'])} faults did not run before the time "
                  f"given with --until ({', '.join(context['not_run'])}). They are listed as not run."]
    if context.get("effort"):
        ran, kept, seconds, cpu, wall, jobs = context["effort"]
        lines += ["", f"The record holds {ran + kept} single-threaded runs of {seconds / 3600:.2f} h in all. "
                  f"This command made {ran} of them" + (f" and kept {kept} from an earlier one" if kept else "")
                  + f", using {cpu / 3600:.2f} h of CPU in {wall / 3600:.2f} h on {jobs} workers."]
    lines += [
        "",
        "## Readings",
        "",
        f"bench/selftest_band.sp starts from the operating point at {TEST_CORNER} (27 C, 1.8 V) and holds "
        "each level for 200 ns: no tone, then -25 dBm at 2.35, 2.40 and 2.45 GHz. A reading is the mean "
        "current that the tester's source sends into the test pin over the last 80 ns of its level, and a "
        "level whose two 40 ns halves differ by more than 0.2% gives no reading. The vddrf current is the "
        "mean of i(vmeter_rf) over the last 80 ns of the level without a tone. The deck runs with "
        "trtol = 20, as the selftest bench does.",
        "",
        "## Good band",
        "",
        f"The band is the range over the process corners {', '.join(context['process_corners'])} at 27 C and "
        f"1.8 V and {options.samples} mismatch samples at {TEST_CORNER} (seed {BAND_SEED}), widened by the "
        "tester's accuracy: " + ", ".join(
            f"{100 * ACCURACY[name][0]:g}% of the reading plus {ACCURACY[name][1]:g} {UNITS[name]} for "
            + ("the test pin" if name in READINGS else "the vddrf current")
            for name in (READINGS[0], SUPPLY)) + ". A fault is detected when any reading lies outside the band.",
        "",
        "| reading | unit | least | greatest | band low | band high |",
        "|---|---|---|---|---|---|",
    ]
    for name in READINGS + [SUPPLY]:
        low, high, least, greatest = band[name]
        lines.append(f"| {LABELS[name]} | {UNITS[name]} | {least:.2f} | {greatest:.2f} | {low:.2f} | {high:.2f} |")
    lines += ["", f"Good samples rejected: {len(rejected)} of {options.check_samples} mismatch samples at "
              f"{TEST_CORNER} of another draw (seed {CHECK_SEED})."]
    lines += [f"- {sample}: {', '.join(names)} outside the band" for sample, names in rejected]

    lines += ["", "## Rows and corners", "",
              f"A fault is harmful when it breaks one of these rows at {', '.join(corners)}. Every row is "
              "judged at these corners, in place of any corners of its own, and the good design meets each "
              "row at each of them where it gives a value. A run that crashes or gives no value for a row has failed, and a fault "
              "whose runs failed without breaking a row is recorded as such.", "",
              "| row | figure | limit | " + " | ".join(f"good at {corner}" for corner in corners) + " |",
              "|---|---|---|" + "---|" * len(corners)]
    for row in judged_rows:
        source = "locked" if row["locked"] else "project"
        lines.append(f"| {row['name']} ({source}) | {row['figure']} | {limit_text(row)} | "
                     + " | ".join(shown(good[row["name"]][corner]) if corner in good[row["name"]]
                                  else "not judged" for corner in corners) + " |")
    for (name, corner), why in context.get("unjudged", {}).items():
        lines += ["", f"The good design's own run gives no value for {name} at {corner}, so that row is not "
                  f"judged there and no fault runs it there. The bench says: {why}"]
    lines += ["", "Locked rows left out: " + "; ".join(f"{row['name']} ({why})" for row, why in left_out) + "."]
    order = ", ".join(f"{bench}@{corner}" for bench, corner in context["steps"])
    lines += ["", f"Each fault takes its readings first, then these runs in turn: {order}. It stops at the "
              f"first broken row, except that {' and '.join(ALWAYS)} always run at every corner, so the runs "
              "after it are left out and its other rows are not known."]

    lines += ["", "## Faults", "",
              f"Each fault is an edit of a copy, listed in runs/selftest_faults.toml. An open moves one terminal "
              f"to a node of its own, {netlist_faults.OPEN_OHMS:g} ohm from its net, and a short puts "
              f"{netlist_faults.SHORT_OHMS:g} ohm across two terminals. Beside a kit instance that resistor is "
              f"the kit's {netlist_faults.KIT_RESISTOR}, sized at {netlist_faults.POLY_SHEET_OHMS:g} ohm a square, "
              "so it follows the corner's sheet resistance. NF and S21 are the worst over "
              f"{', '.join(corners)}.", "",
              "| fault | kind | NF dB | S21 dB | " + " | ".join(f"{LABELS[name]} {UNITS[name]}"
                                                             for name in READINGS + [SUPPLY])
              + " | harmful (first broken row) | detected |",
              "|---|---|---|---|" + "---|" * (len(READINGS) + 3)]
    for entry in entries:
        fault = entry["fault"]
        if entry["readings"]:
            values = [f"{entry['readings'][name]:.2f}" if name in entry["readings"] else "-"
                      for name in READINGS + [SUPPLY]]
        else:
            values = ["-"] * (len(READINGS) + 1)
        lines.append(f"| {fault['name']} | {fault['kind']} | {functional(entry, 'nf', max)} | "
                     f"{functional(entry, 's21', min)} | " + " | ".join(values)
                     + f" | {harmful_text(entry)} | {detected_text(entry)} |")

    lines += ["", "Each fault's edit, its figures at the judged corners, and the runs left out after its first "
              "broken row:", ""]
    for entry in entries:
        fault = entry["fault"]
        text = f"- {fault['name']} ({fault['about']}): "
        if entry["status"] != "run":
            text += entry["status"] + (f", {entry['why']}" if entry["why"] else "")
        else:
            text += "; ".join(figure_cells(entry)) or "no row judged"
            if entry["skipped"]:
                text += ". Not run: " + ", ".join(f"{bench}@{corner}" for bench, corner in entry["skipped"])
            if entry["why"]:
                text += f". Readings: {entry['why']}"
        lines.append(text + ".")

    lines += coverage(entries)
    if errors:
        lines += ["", f"## Failures ({len(errors)})", ""] + [f"- {error}" for error in errors]
    return "\n".join(lines) + "\n"


def coverage(entries):
    ran = [entry for entry in entries if entry["status"] == "run"]
    harmful = [entry for entry in ran if entry["harmful"] == "yes"]
    harmless = [entry for entry in ran if entry["harmful"] == "no"]
    failed = [entry for entry in ran if entry["harmful"] == "failed"]
    not_run = [entry for entry in entries if entry["status"] == "not run"]
    unapplied = [entry for entry in entries if entry["status"] == "error"]
    catastrophic = sum(1 for entry in entries if entry["fault"]["kind"] == "catastrophic")

    def count(group, test):
        return sum(1 for entry in group if test(entry))

    tests = (lambda entry: bool(entry.get("by_readings")), lambda entry: bool(entry.get("by_supply")),
             lambda entry: entry["detected"] == "yes")
    lines = ["", "## Coverage", "",
             f"{len(entries)} faults ({catastrophic} catastrophic, {len(entries) - catastrophic} parametric): "
             f"{len(harmful)} harmful, {len(harmless)} harmless, {len(failed)} whose benches failed, "
             f"{len(not_run)} not run and {len(unapplied)} that could not be applied.", "",
             "| faults | detected by the readings | by the vddrf current alone | by both together |",
             "|---|---|---|---|"]
    for label, group in (("harmful", harmful), ("harmless", harmless), ("benches failed", failed),
                         ("all run", ran)):
        share = (lambda caught: f"{caught} ({100 * caught / len(group):.0f}%)") if group else str
        lines.append(f"| {label}, {len(group)} | " + " | ".join(share(count(group, test)) for test in tests) + " |")

    missed = [entry for entry in ran if entry["detected"] == "no"]
    lines += ["", "Not covered, seen by no DC reading:" if missed else "Not covered: none."]
    lines += [f"- {entry['fault']['name']} ({entry['fault']['about']}), harmful {harmful_text(entry)}"
              for entry in missed]
    unread = [entry for entry in ran if entry["detected"] not in ("yes", "no")]
    if unread:
        lines += ["", "Readings failed, so detection is not known:"]
        lines += [f"- {entry['fault']['name']}: {entry['why']}" for entry in unread]
    if failed:
        lines += ["", "Benches failed without a broken row, so harm is not known:"]
        lines += [f"- {entry['fault']['name']}: " + "; ".join(
            f"{run} for {', '.join(names)} ({why})" for run, names, why in failed_runs(entry)) for entry in failed]
    if not_run:
        lines += ["", "Not run:"] + [f"- {entry['fault']['name']} ({entry['fault']['about']})" for entry in not_run]
    if unapplied:
        lines += ["", "Not applied:"] + [f"- {entry['fault']['name']}: {entry['why']}" for entry in unapplied]

    model_only = [entry for entry in harmful if entry["first_broken"][0]["name"] == "model_s21"]
    if model_only:
        lines += ["", "Harmful through model_s21 alone, the agreement of the model bench's own model, built from "
                  "the netlists' element values, with the transistor-level S21 (every row before it is met): "
                  + ", ".join(entry["fault"]["name"] for entry in model_only) + "."]

    caught = count(harmful, tests[2])
    share = f"{100 * caught / len(harmful):.0f}%" if harmful else "no share"
    every = count(ran, tests[2])
    every_share = f"{100 * every / len(ran):.0f}%" if ran else "no share"
    lines += ["", "Low-Power In-Circuit Testing of a LNA detects 30 of its 37 faults (81%). Here the readings "
              f"and the vddrf current together detect {caught} of the {len(harmful)} harmful faults ({share}) "
              f"and {every} of the {len(ran)} faults run ({every_share})."]
    return lines


def write_csv(path, entries, judged_rows, corners):
    columns = [f"{row['name']}@{corner}" for row in judged_rows for corner in corners]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["fault", "kind", "about", "status", "harmful", "first_broken", "detected",
                         "by_readings", "by_vddrf"] + READINGS + [SUPPLY] + columns + ["not_run"])
        for entry in entries:
            readings = entry["readings"] or {}
            values = {f"{row['name']}@{corner}": "" if value is None else "..".join(
                f"{number:.6g}" for number in sorted(set(value))) for row, corner, value, _, _ in entry["verdicts"]}
            first = entry.get("first_broken")
            writer.writerow([entry["fault"]["name"], entry["fault"]["kind"], entry["fault"]["about"],
                             entry["status"], entry["harmful"], f"{first[0]['name']}@{first[1]}" if first else "",
                             entry["detected"], " ".join(entry.get("by_readings", [])),
                             "yes" if entry.get("by_supply") else "no"]
                            + [f"{readings[name]:.4f}" if name in readings else "" for name in READINGS + [SUPPLY]]
                            + [values.get(column, "") for column in columns]
                            + [" ".join(f"{bench}@{corner}" for bench, corner in entry.get("skipped", []))])


def plot(path, entries, band, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    shown_entries = [entry for entry in entries if entry["readings"]]
    figure, axis = plt.subplots(figsize=(max(6, 0.14 * len(shown_entries) + 2), 3.6))
    axis.axhspan(-1, 1, color="0.88", label="good band")
    markers = dict(zip(READINGS + [SUPPLY], "os^vx"))
    for name in READINGS + [SUPPLY]:
        low, high = band[name][:2]
        centre, half = (low + high) / 2, (high - low) / 2
        for harmful, fill in (("yes", "full"), ("no", "none")):
            points = [(index, (entry["readings"][name] - centre) / half)
                      for index, entry in enumerate(shown_entries)
                      if name in entry["readings"] and (entry["harmful"] == "yes") == (harmful == "yes")]
            if points:
                axis.plot(*zip(*points), markers[name], markersize=3.5, linestyle="none", fillstyle=fill,
                          color=f"C{READINGS.index(name) if name in READINGS else 4}",
                          label=LABELS[name] if harmful == "yes" else None)
    axis.set_yscale("symlog", linthresh=1)
    axis.set_xticks(range(len(shown_entries)), [entry["fault"]["name"] for entry in shown_entries],
                    rotation=90, fontsize=5)
    axis.set_ylabel("distance from band centre\nin band half-widths", fontsize=7)
    axis.set_title(title, fontsize=7)
    axis.legend(fontsize=6, ncol=6, loc="upper left")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


# campaign

def corner_names(path):
    with open(ROOT / path, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle).get("corner", [])]


def estimate(count, step_list, band_runs):
    per_fault = BENCH_CPU_S[BAND_BENCH] + sum(BENCH_CPU_S.get(bench, 60) for bench, _ in step_list)
    return per_fault, per_fault * count + BENCH_CPU_S[BAND_BENCH] * band_runs


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--faults", help="these faults only, with commas between them")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples of the good band")
    parser.add_argument("--check-samples", type=int, default=SAMPLES,
                        help="mismatch samples of another draw, judged against the band")
    parser.add_argument("--resume", action="store_true", help="keep finished runs of an unchanged copy")
    parser.add_argument("--until", metavar="HH:MM",
                        help="start no fault after this time of the machine clock; the faults left are "
                        "recorded as not run")
    options = parser.parse_args()
    started = time.time()
    deadline = None
    if options.until:
        hour, minute = (int(part) for part in options.until.split(":"))
        deadline = datetime.datetime.now().replace(hour=hour, minute=minute, second=0, microsecond=0)

    faults = netlist_faults.load(FAULT_LIST)
    if options.faults:
        wanted = options.faults.split(",")
        unknown = sorted(set(wanted) - {fault["name"] for fault in faults})
        if unknown:
            sys.exit(f"selftest: unknown faults {', '.join(unknown)}")
        faults = [fault for fault in faults if fault["name"] in wanted]
    recorded = not options.faults and options.samples == SAMPLES and options.check_samples == SAMPLES
    with open(ROOT / LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    with open(ROOT / CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    try:
        judged_rows, left_out = rows(limits, config)
        step_list = steps(judged_rows, JUDGED_CORNERS)
    except CampaignError as error:
        sys.exit(f"selftest: {error}")
    locked_corners = corner_names(LIMITS)
    missing = [corner for corner in JUDGED_CORNERS if corner not in locked_corners]
    if missing:
        sys.exit(f"selftest: {LIMITS} has no corner {', '.join(missing)}")
    process_corners = [TEST_CORNER] + corner_names(BAND_CONFIG)
    benches = list(dict.fromkeys(bench for bench, _ in step_list))
    context = {"options": options, "rows": judged_rows, "left_out": left_out, "full": recorded,
               "arguments": sys.argv[1:], "commit": commit(), "process_corners": process_corners,
               "corners": JUDGED_CORNERS, "steps": step_list}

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
    runner = Runner(trees, options.resume)

    # good design, band and the second draw, the long sample runs first
    sample_units = []
    if options.samples:
        sample_units.append(Unit("good", BAND_CONFIG, BAND_BENCH, TEST_CORNER, options.samples, BAND_SEED))
    if options.check_samples:
        sample_units.append(Unit("good", BAND_CONFIG, BAND_BENCH, TEST_CORNER, options.check_samples, CHECK_SEED))
    good_units = [Unit("good", CONFIG, bench, corner) for bench in benches for corner in JUDGED_CORNERS]
    corner_units = [Unit("good", BAND_CONFIG, BAND_BENCH, corner) for corner in process_corners]
    per_fault, total = estimate(len(faults), step_list,
                                len(process_corners) + options.samples + options.check_samples)
    total += sum(unit.cpu_estimate() for unit in good_units)
    print(f"selftest: {len(faults)} faults, at most about {total / 3600:.1f} h of CPU "
          f"({per_fault / 60:.1f} min a fault that breaks nothing), {total / 3600 / options.jobs:.1f} h on "
          f"{options.jobs} workers", flush=True)
    results = {}
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = {pool.submit(runner.run, unit): unit for unit in sample_units + good_units + corner_units}
        for future in as_completed(futures):
            results[futures[future].key] = future.result()
    band_units = corner_units + sample_units[:1 if options.samples else 0]
    check_units = sample_units[1:] if options.samples else sample_units
    try:
        good, unjudged = good_design(judged_rows, JUDGED_CORNERS,
                                     {(unit.bench, unit.corner): results[unit.key] for unit in good_units})
        band = band_of(band_values([(unit.key, results[unit.key]) for unit in band_units]))
    except CampaignError as error:
        sys.exit(f"selftest: {error}")
    step_list = steps(judged_rows, JUDGED_CORNERS, unjudged)
    context.update(good=good, unjudged=unjudged, steps=step_list)
    for (name, corner), why in unjudged.items():
        print(f"selftest: {name} at {corner} not judged, the good design gives no value: {why}", flush=True)
    print(f"selftest: good design meets every judged row at {', '.join(JUDGED_CORNERS)}, band set", flush=True)

    # faults: readings first, then the harm runs
    def run_fault(fault):
        entry = {"fault": fault, "verdicts": [], "readings": None, "skipped": [], "why": "",
                 "harmful": "not run", "detected": "not run", "status": "run"}
        if fault["name"] in unapplied:
            entry.update(status="error", why="cannot be applied: " + unapplied[fault["name"]],
                         harmful="error", detected="error")
            return entry
        if deadline and datetime.datetime.now() >= deadline:
            entry["status"] = "not run"
            return entry
        reading = runner.run(Unit(fault["name"], BAND_CONFIG, BAND_BENCH, TEST_CORNER))
        entry["readings"], entry["why"] = readings_of(reading)
        if entry["readings"]:
            judge_readings(entry, band)
        else:
            entry["detected"] = "failed"
        entry["verdicts"], entry["skipped"] = chain(fault["name"], judged_rows, JUDGED_CORNERS, runner.run,
                                                    unjudged)
        entry["harmful"], entry["first_broken"] = harm(entry["verdicts"])
        print(f"selftest: {fault['name']} harmful {harmful_text(entry)}, detected {detected_text(entry)}",
              flush=True)
        return entry

    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        entries = list(pool.map(run_fault, faults))

    errors = []
    for entry in entries:
        name = entry["fault"]["name"]
        if entry["status"] == "error":
            errors.append(f"{name}: {entry['why']}")
        elif entry["status"] == "run":
            if entry["why"]:
                errors.append(f"{name}: readings: {entry['why']}")
            errors += [f"{name}: {run} ({', '.join(names)}): {why}" for run, names, why in failed_runs(entry)]
    rejected = []
    for unit in check_units:
        result = results[unit.key]
        if result["status"] == "error":
            errors.append(f"second draw: {result['message']}")
            continue
        for sample, figures in result["samples"].items():
            if any(name not in figures for name in READINGS + [SUPPLY]):
                errors.append(f"second draw: {sample} lacks a reading")
            elif outside(band, figures, READINGS + [SUPPLY]):
                rejected.append((sample, outside(band, figures, READINGS + [SUPPLY])))

    context["not_run"] = [entry["fault"]["name"] for entry in entries if entry["status"] == "not run"]
    context["effort"] = (runner.ran, runner.kept, runner.seconds, children_cpu(), time.time() - started,
                         options.jobs)
    folder = ROOT / "runs" if recorded else WORK
    text = record(context, entries, band, rejected, errors)
    (folder / "selftest.txt").write_text(text)
    write_csv(folder / "selftest.csv", entries, judged_rows, JUDGED_CORNERS)
    title = (f"readings at {TEST_CORNER}, 27 C, 1.8 V against the good band, from the schematics "
             "(filled: harmful, open: harmless or not known)")
    plot(ROOT / "doc" / "selftest.png" if recorded else WORK / "selftest.png", entries, band, title)
    print(text)
    print(f"selftest: recorded in {folder.relative_to(ROOT)}")
    # a failed run fails the command only where it left a fault's harm or detection unknown
    unknown = [entry["fault"]["name"] for entry in entries
               if entry["harmful"] not in ("yes", "no") or entry["detected"] not in ("yes", "no")]
    if unknown or any(error.startswith("second draw") for error in errors):
        sys.exit(f"selftest: {len(errors)} errors, harm or detection not known for "
                 f"{', '.join(unknown) or 'no fault'}, see the record")


if __name__ == "__main__":
    main()
