"""Datasheet curves from the last `signoff run signoff/duflna.toml` (lna_core extracted).

Writes doc/sparameters.png and doc/stability.png from the sp_wide Touchstone files of every corner,
and doc/wake.png from the wake bench's waveforms.
"""
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from duflna import measure  # noqa: E402
from duflna.raw import read_plot  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
RUNS = ROOT / "build" / "signoff" / "duflna" / "spec"
RUN = RUNS / "sp_wide"

networks = {corner: measure.read_touchstone(str(RUN / corner / "sp_wide.s2p")) for corner in CORNERS}

figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), dpi=80)
for corner, network in networks.items():
    f = network.f / 1e9
    axes[0].plot(f, measure.db20(network.s[:, 1, 0]), label=corner)
    axes[1].plot(f, measure.db20(network.s[:, 0, 0]), label=corner)
for axis, title in zip(axes, ["S21 (dB)", "S11 (dB)"]):
    axis.set_xlim(1.8, 3.0)
    axis.set_xlabel("frequency (GHz)")
    axis.set_title(title)
    axis.axvspan(2.35, 2.45, color="0.9")
    axis.grid(True, color="0.8")
axes[0].set_ylim(0, 20)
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
        axes[1].plot(time, plot["v(xdut.xcore.gate)"], label="M1 gate")
        axes[1].plot(time, plot["v(xdut.vcas)"], label="vcas")
        axes[1].plot(time, plot["v(xdut.ibias)"], label="ibias")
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
