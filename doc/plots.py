"""Datasheet curves from the last `signoff run signoff/duflna.toml` and the recorded runs.

Writes doc/sparameters.png from the sp bench at three corners, doc/stability.png from the sp_wide
Touchstone files of every corner, doc/wake.png from the wake bench's waveforms, doc/noise.png from
runs/nf_band.csv and doc/compression.png from runs/compression.csv with the model's curve.
"""
import csv
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from duflna import measure, model  # noqa: E402
from duflna.raw import read_plot  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
BAND_CORNERS = ["tt", "ss_cold", "ff_hot"]
NOISE_CORNERS = ["tt", "ss_hot", "ff_cold"]
RUNS = ROOT / "build" / "signoff" / "duflna" / "spec"
RUN = RUNS / "sp_wide"


def read_rows(path, key):
    if not path.is_file():
        raise SystemExit(f"{path.relative_to(ROOT)} is missing")
    rows = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            rows.setdefault(row["corner"], []).append((float(row[key[0]]), float(row[key[1]])))
    return {corner: np.array(values).T for corner, values in rows.items()}


def model_gain_curve(corner, levels_dbm):
    """The model's gain against input level at CORNER, from the figures its bench printed."""
    path = ROOT / "runs" / "compression_model.csv"
    params = {}
    if path.is_file():
        with open(path, newline="") as handle:
            params = {row["name"]: float(row["value"]) for row in csv.DictReader(handle) if row["corner"] == corner}
    if not params:
        raise SystemExit(f"runs/compression_model.csv holds no model figures at {corner}; run make compression")
    return np.asarray(model.gain_curve_db(params, levels_dbm), dtype=float)


networks = {corner: measure.read_touchstone(str(RUN / corner / "sp_wide.s2p")) for corner in CORNERS}
band_networks = {corner: measure.read_touchstone(str(RUNS / "sp" / corner / "sp.s2p")) for corner in BAND_CORNERS}

figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), dpi=80)
for corner, network in band_networks.items():
    f = network.f / 1e9
    axes[0].plot(f, measure.db20(network.s[:, 1, 0]), label=corner)
    axes[1].plot(f, measure.db20(network.s[:, 0, 0]), label=corner)
for axis, title in zip(axes, ["S21 (dB)", "S11 (dB)"]):
    axis.set_xlim(2.3, 2.5)
    axis.set_xlabel("frequency (GHz)")
    axis.set_title(title)
    axis.axvspan(2.35, 2.45, color="0.9")
    axis.grid(True, color="0.8")
axes[0].set_ylim(10, 18)
axes[0].axhline(11, color="k", linestyle="--", linewidth=1)
axes[1].set_ylim(-30, 0)
axes[1].axhline(-8, color="k", linestyle="--", linewidth=1)
axes[0].legend(fontsize=8)
figure.tight_layout()
figure.savefig(ROOT / "doc" / "sparameters.png")

figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), dpi=80)
for corner, network in networks.items():
    f = network.f / 1e9
    axes[0].semilogx(f, measure.rollett_k(network.s), label=corner)
    axes[1].semilogx(f, measure.mu(network.s), label=corner)
for axis, title in zip(axes, ["Rollett K", "mu"]):
    axis.set_xlabel("frequency (GHz)")
    axis.set_title(title)
    axis.axhline(1, color="k", linestyle="--", linewidth=1)
    axis.grid(True, which="both", color="0.8")
axes[0].set_yscale("log")
axes[1].set_ylim(0.9, 1.6)
axes[0].legend(fontsize=8)
figure.tight_layout()
figure.savefig(ROOT / "doc" / "stability.png")

# first release of SLEEP at 2 us
figure, axes = plt.subplots(2, 1, figsize=(6, 4.6), dpi=80, sharex=True)
for corner in CORNERS:
    plot = read_plot(str(RUNS / "wake" / corner / "wake.raw"))
    time = plot["time"] * 1e6
    axes[0].plot(time, plot["i(vmeter_rf)"] * 1e3, label=corner)
    if corner == "tt":
        axes[1].plot(time, plot["v(xdut.xdie.xcore.gate)"], label="M1 gate")
        axes[1].plot(time, plot["v(xdut.xdie.vcas)"], label="vcas")
        axes[1].plot(time, plot["v(xdut.xdie.ibias)"], label="ibias")
axes[0].set_title("M1 drain current (mA)")
axes[1].set_title("bias nodes at tt (V)")
axes[1].set_xlabel("time (us)")
axes[1].set_xlim(1.9, 3.2)
axes[0].axvline(3.0, color="k", linestyle="--", linewidth=1)
for axis in axes:
    axis.grid(True, color="0.8")
    axis.legend(fontsize=8)
figure.tight_layout()
figure.savefig(ROOT / "doc" / "wake.png")

figure, axis = plt.subplots(figsize=(5, 3.4), dpi=80)
for corner, (frequency, nf) in read_rows(ROOT / "runs" / "nf_band.csv", ("frequency_ghz", "nf_db")).items():
    if corner in NOISE_CORNERS:
        axis.plot(frequency, nf, label=corner)
axis.axvspan(2.35, 2.45, color="0.9")
axis.axhline(5.0, color="k", linestyle="--", linewidth=1)
axis.set_xlim(2.3, 2.5)
axis.set_ylim(0, 6)
axis.set_xlabel("frequency (GHz)")
axis.set_title("noise figure (dB)")
axis.grid(True, color="0.8")
axis.legend(fontsize=8)
figure.tight_layout()
figure.savefig(ROOT / "doc" / "noise.png")

# the model's curve is required, so a missing model stops here with no picture
transistor = read_rows(ROOT / "runs" / "compression.csv", ("level_dbm", "gain_db"))
fine = np.arange(-30, 0.01, 0.25)
model_gain = {corner: model_gain_curve(corner, fine) for corner in BAND_CORNERS}
figure, axis = plt.subplots(figsize=(5, 3.4), dpi=80)
for corner in BAND_CORNERS:
    if corner not in transistor:
        raise SystemExit(f"runs/compression.csv has no rows at {corner}")
    levels, gains = transistor[corner]
    line, = axis.plot(levels, gains, marker="o", markersize=3, label=f"{corner} transistors")
    axis.plot(fine, model_gain[corner], color=line.get_color(), linestyle="--", label=f"{corner} model")
axis.set_xlim(-30, 0)
axis.set_xlabel("input level (dBm)")
axis.set_title("gain at 2.4 GHz (dB)")
axis.grid(True, color="0.8")
axis.legend(fontsize=7)
figure.tight_layout()
figure.savefig(ROOT / "doc" / "compression.png")
