"""Runs one bench through signoff sim, in a configuration of its own under build/runs, for the recorded runs."""
import pathlib
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "runs"


def config_head():
    """The part of signoff/duflna.toml ahead of its benches: limits, library, cells and spice."""
    return (ROOT / "signoff" / "duflna.toml").read_text().split("\n[[bench]]")[0]


def netlist_source():
    """Which netlists these runs simulate, in words for a record's header."""
    config = tomllib.loads(config_head())
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    return ", ".join(f"{cell} {'extracted' if cell in drawn else 'schematic'}" for cell in config["library"]["cells"])


def simulate(name, deck, corner, post=None, schematic=False, minutes=None):
    """Runs DECK (text) as bench NAME through signoff sim at CORNER and returns its run folder.

    With schematic set, drawn blocks are simulated from their schematics instead of their layouts.
    """
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / f"{name}.sp").write_text(deck)
    config = config_head()
    config += f'\n[[bench]]\nname = "{name}"\ndeck = "build/runs/{name}.sp"\n'
    if post:
        config += f'post = "{post}"\n'
    if minutes:
        config += f"minutes = {minutes}\n"
    (WORK / f"{name}.toml").write_text(config)
    command = ["signoff", "sim", f"build/runs/{name}.toml", name, "--corner", corner, "--samples", "0"]
    if schematic:
        command.append("--schematic")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        last = (result.stdout + result.stderr).strip().splitlines()[-1:] or ["no output"]
        raise RuntimeError(f"signoff sim of {name} at {corner} exited {result.returncode}: {last[0]}")
    return ROOT / "build" / "signoff" / f"{name}.sim.{name}" / "spec" / name / corner
