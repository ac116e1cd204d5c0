"""Figures that the model bench prints at one corner, read from its run folder."""
import fcntl
import pathlib
import re
import subprocess
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
LOCK = ROOT / "build" / "runs" / "model_sim.lock"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def log_path(corner):
    return ROOT / "build" / "signoff" / "duflna.sim.model" / "spec" / "model" / corner / "command.log"


def parse(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run(corner, needed):
    """Runs the model bench at CORNER and returns (figures, None) or (None, reason).

    The reason is set when the bench cannot run or its log lacks the figure NEEDED.
    """
    command = ["signoff", "sim", "signoff/duflna.toml", "model", "--corner", corner, "--samples", "0"]
    LOCK.parent.mkdir(parents=True, exist_ok=True)

    # the compression and ripple scripts may reach this at once, and every model run empties the
    # folder of the last, so the log is read before the lock is released
    with open(LOCK, "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        started = time.time()
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        return _read(corner, needed, command, result, started)


def _read(corner, needed, command, result, started):
    if result.returncode != 0:
        lines = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
        tail = lines[-1].strip() if lines else "no output"
        return None, f"`{' '.join(command)}` exited {result.returncode}: {tail}"
    path = log_path(corner)
    if not path.is_file():
        return None, f"{path.relative_to(ROOT)} was not written"
    if path.stat().st_mtime < started - 1:
        return None, f"{path.relative_to(ROOT)} is older than the model run"
    figures = parse(path.read_text(errors="replace"))
    if needed not in figures:
        return None, f"{path.relative_to(ROOT)} prints no {needed}"
    return figures, None
