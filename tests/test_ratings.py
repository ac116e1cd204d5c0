import numpy as np
import pytest

from duflna import ratings
from duflna.measure import MeasureError
from duflna.raw import read_plot
from tests.conftest import run_post, write_raw

# the benches' hierarchy in small: a top level, a die and a gain pair with a bias device
DECK = """* run at tt
.include cells.spice
.subckt top rfin rfout vdd vss
xdie rfin rfout vdd vss die
.ends top
.subckt die rfin rfout vdd vss
xcore rfin rfout vdd vss core
.ends die
vsupply vdd 0 1.8
xdut rfin rfout vdd vss top
.control
* a control line that starts with x is no instance
xtest a b c
.endc
.end
"""
CELLS = """.subckt core gin drain vdd vss
xm1 mid gin 0 vss sky130_fd_pr__nfet_01v8 w=350 l=0.15 nf=100 $ thin, on rf nets
xm2 drain vdd mid vss sky130_fd_pr__nfet_g5v0d10v5 w=600 l=0.5
+ nf=100
xp bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xr bias vss vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends core
"""
RF_NETS = ["rfin", "xdut.xdie.xcore.mid", "rfout"]
FREQUENCY = 2.4e9


def devices(deck=DECK, cells=CELLS):
    subcircuits, top = ratings.parse(deck + cells)
    return ratings.transistors(subcircuits, top)


def test_terminals_follow_the_hierarchy():
    found = {name: (model, terminals) for name, model, terminals in devices()}
    assert set(found) == {"xdut.xdie.xcore.xm1", "xdut.xdie.xcore.xm2", "xdut.xdie.xcore.xp"}
    assert found["xdut.xdie.xcore.xm1"][1] == ["xdut.xdie.xcore.mid", "rfin", None, "vss"]
    assert found["xdut.xdie.xcore.xm2"] == ("sky130_fd_pr__nfet_g5v0d10v5", ["rfout", "vdd", "xdut.xdie.xcore.mid", "vss"])
    assert found["xdut.xdie.xcore.xp"][1] == ["xdut.xdie.xcore.bias", "xdut.xdie.xcore.bias", "vdd", "vdd"]


def test_figures_by_oxide_and_net():
    names = ratings.figure_names(devices(), RF_NETS)
    assert names == {"xdut.xdie.xcore.xm1": "thin_v_max", "xdut.xdie.xcore.xm2": "thick_v_max",
                     "xdut.xdie.xcore.xp": "bias_thin_v_max"}


def test_thick_pmos_is_rated_as_thick():
    found = devices(cells=CELLS.replace("sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_g5v0d10v5"))
    names = ratings.figure_names(found, RF_NETS)
    assert names["xdut.xdie.xcore.xp"] == "thick_v_max"
    assert ratings.RATING_V[ratings.OXIDE["sky130_fd_pr__pfet_g5v0d10v5"]] == 5.5


def test_unrated_transistor_fails():
    with pytest.raises(MeasureError, match="no rating"):
        devices(cells=CELLS.replace("nfet_g5v0d10v5", "nfet_20v0"))


def test_wrong_port_count_fails():
    with pytest.raises(MeasureError, match="ports"):
        devices(deck=DECK.replace("xcore rfin rfout vdd vss core", "xcore rfin rfout vdd core"))


def test_netlist_without_transistors_fails():
    with pytest.raises(MeasureError):
        devices(cells=".subckt core gin drain vdd vss\n.ends core\n")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_largest_in_both_orders(order):
    peaks = {"a": ("thin", 1.2), "b": ("thin", 1.7), "c": ("thick", 3.0)}
    names = {"a": "thin_v_max", "b": "thin_v_max", "c": "thick_v_max"}
    peaks = dict(list(peaks.items())[::order])
    assert ratings.worst(peaks, names) == {"thin_v_max": (1.7, "b"), "thick_v_max": (3.0, "c")}


def write_run(folder, vectors, time):
    (folder / "run.sp").write_text(DECK)
    (folder / "cells.spice").write_text(CELLS)
    write_raw(folder / "strong.raw", time, vectors)


def waveforms(time):
    tone = np.sin(2 * np.pi * FREQUENCY * time)
    return {
        "v(rfin)": 0.8 + 0.5 * tone,
        "v(xdut.xdie.xcore.mid)": 0.3 + 0.1 * tone,
        # the drain swings 2.0 V about 1.8 V, so M2's Vds reaches 3.4 V and its Vgd 2.0 V
        "v(rfout)": 1.8 + 2.0 * tone,
        "v(vdd)": np.full_like(time, 1.8),
        "v(vss)": np.zeros_like(time),
        "v(xdut.xdie.xcore.bias)": np.full_like(time, 1.1),
    }


def test_known_peaks_through_the_post(tmp_path):
    time = np.linspace(0, 20 / FREQUENCY, 4001)
    write_run(tmp_path, waveforms(time), time)
    code, figures = run_post(tmp_path, "voltages", "--file", "strong.raw", "--window", f"0:{time[-1]}")
    assert code == 0
    assert figures["thin_v_max"] == pytest.approx(1.3, abs=1e-3)
    assert figures["thick_v_max"] == pytest.approx(3.4, abs=1e-3)
    assert figures["bias_thin_v_max"] == pytest.approx(0.7, abs=1e-3)


def test_swapped_drain_and_source_read_the_same(tmp_path):
    time = np.linspace(0, 20 / FREQUENCY, 4001)
    write_run(tmp_path, waveforms(time), time)
    plot = read_plot(str(tmp_path / "strong.raw"))
    found = devices()
    swapped = [(name, model, [t[2], t[1], t[0], t[3]]) for name, model, t in found]
    assert ratings.device_peaks(plot, found, 0, time[-1]) == ratings.device_peaks(plot, swapped, 0, time[-1])


def test_window_outside_the_run_fails(tmp_path):
    time = np.linspace(0, 20 / FREQUENCY, 401)
    write_run(tmp_path, waveforms(time), time)
    code, figures = run_post(tmp_path, "voltages", "--file", "strong.raw", "--window", "1e-6:2e-6")
    assert code == 1 and not figures


def test_missing_net_fails(tmp_path):
    time = np.linspace(0, 20 / FREQUENCY, 401)
    vectors = waveforms(time)
    del vectors["v(xdut.xdie.xcore.mid)"]
    write_run(tmp_path, vectors, time)
    code, figures = run_post(tmp_path, "voltages", "--file", "strong.raw", "--window", f"0:{time[-1]}")
    assert code == 1 and not figures


def test_missing_cells_fail(tmp_path):
    time = np.linspace(0, 20 / FREQUENCY, 401)
    write_run(tmp_path, waveforms(time), time)
    (tmp_path / "cells.spice").unlink()
    code, figures = run_post(tmp_path, "voltages", "--file", "strong.raw", "--window", f"0:{time[-1]}")
    assert code == 1 and not figures
