import contextlib
import io
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from duflna import post

CASES = Path(__file__).parent / "cases"


def run_ngspice(deck, folder, name="deck"):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, timeout=120)
    log = result.stdout
    (Path(folder) / "run.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name}.sp:\n{log}")
    return log


def run_post(folder, *arguments):
    code, figures = run_post_values(folder, *arguments)
    return code, {name: values[-1] for name, values in figures.items()}


def run_post_values(folder, *arguments):
    # every value printed under each name, in order
    output, errors = io.StringIO(), io.StringIO()
    previous = os.environ.get("SIGNOFF_DIR")
    os.environ["SIGNOFF_DIR"] = str(folder)
    try:
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            code = post.main([str(argument) for argument in arguments])
    finally:
        if previous is None:
            del os.environ["SIGNOFF_DIR"]
        else:
            os.environ["SIGNOFF_DIR"] = previous
    assert "=" not in errors.getvalue()
    figures = {}
    for line in output.getvalue().splitlines():
        name, _, value = line.partition(" = ")
        figures.setdefault(name, []).append(float(value))
    return code, figures


def write_s2p(path, frequencies, s):
    # same column order as wrs2p
    lines = ["! written by the tests", "# Hz S RI R 50"]
    for frequency, matrix in zip(frequencies, s):
        values = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
        lines.append(f"{frequency:.9e} " + " ".join(f"{v.real:.9e} {v.imag:.9e}" for v in values))
    Path(path).write_text("\n".join(lines) + "\n")


def write_raw(path, time, vectors, title="test waveform", plot="Transient Analysis", scale="time",
              append=False):
    names = [scale] + list(vectors)
    header = [f"Title: {title}", "Date: none", f"Plotname: {plot}", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}"
               for index, name in enumerate(names)]
    header.append("Binary:")
    data = np.column_stack([time] + list(vectors.values())).astype("<f8")
    with open(path, "ab" if append else "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode() + data.tobytes())


def uneven_time(stop, step, seed):
    # steps from 0.2 to 1.8 times step
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.2, 1.8, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


@pytest.fixture
def cases():
    return CASES
