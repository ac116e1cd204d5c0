import math

import numpy as np
import pytest

from duflna import model, model_bench
from duflna.model_bench import core_parts, subcircuit

# half-power pad, 50 ohm both sides
SERIES = 50 * (math.sqrt(2) - 1) / (math.sqrt(2) + 1)
SHUNT = 100 * math.sqrt(2)
LOSS_DB = 10 * math.log10(2)


def pad(kelvin):
    circuit = model.Circuit(kelvin)
    circuit.node("in")
    circuit.node("out")
    circuit.resistor("in", "mid", SERIES)
    circuit.resistor("mid", "0", SHUNT)
    circuit.resistor("mid", "out", SERIES)
    return circuit


def test_pad_s21_is_its_loss():
    s = model.two_port(pad(model.T0), model.CENTRE)
    assert 20 * math.log10(abs(s[1, 0])) == pytest.approx(-LOSS_DB, abs=1e-6)
    assert abs(s[0, 0]) < 1e-6
    assert s[1, 0].real > 0


@pytest.mark.parametrize("celsius", [27, 85, -40])
def test_pad_noise_figure(celsius):
    # at T0 the noise figure is the loss, and a hot pad adds (L - 1) T / T0
    assert model.noise_figure_db(pad(model.T0), model.CENTRE) == pytest.approx(LOSS_DB, abs=1e-6)
    kelvin = celsius + 273.15
    expected = 10 * math.log10(1 + (2 - 1) * kelvin / model.T0)
    assert model.noise_figure_db(pad(kelvin), model.CENTRE) == pytest.approx(expected, abs=1e-6)


def transconductor(gm, gamma, kelvin=model.T0):
    device = model.Device(gm, 0.0, 0.0, np.zeros((4, 4)), gamma=gamma)
    circuit = model.Circuit(kelvin)
    circuit.node("in")
    circuit.node("out")
    circuit.device(("out", "in", "0", "0"), device)
    return circuit


def test_transconductor_gain_and_sign():
    # y21 = gm between 50 ohm ports gives S21 = -2 gm Z0
    s = model.two_port(transconductor(0.01, 1.0), model.CENTRE)
    assert s[1, 0] == pytest.approx(-1.0, abs=1e-9)
    assert abs(s[0, 1]) < 1e-12


@pytest.mark.parametrize("gamma", [0.5, 1.0, 2.0])
def test_transconductor_noise(gamma):
    # F = 1 + gamma / (gm Z0) with the gate open and a noiseless load
    gm = 0.01
    expected = 10 * math.log10(1 + gamma / (gm * model.Z0))
    assert model.noise_figure_db(transconductor(gm, gamma), model.CENTRE) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("k", [0.0, 0.3, -0.3])
def test_coupled_inductors_in_series(k):
    first, second, q = 1e-9, 2e-9, 10.0
    circuit = model.Circuit(model.T0)
    circuit.node("in")
    circuit.node("out")
    circuit.inductors([("in", "x", first, q), ("x", "out", second, q)], {(0, 1): k})
    omega = 2 * math.pi * model.CENTRE
    series = (omega * first / q + omega * second / q
              + 1j * omega * (first + second + 2 * k * math.sqrt(first * second)))
    s = model.two_port(circuit, model.CENTRE)
    assert s[1, 0] == pytest.approx(2 * model.Z0 / (2 * model.Z0 + series), rel=1e-9)


def test_coil_loss_rises_as_root_frequency():
    circuit = model.Circuit(model.T0)
    circuit.node("in")
    circuit.node("out")
    circuit.inductors([("in", "out", 1e-9, 8.0)])
    frequency = 4 * model.CENTRE
    omega = 2 * math.pi * frequency
    series = 2 * (2 * math.pi * model.CENTRE * 1e-9 / 8.0) + 1j * omega * 1e-9
    s = model.two_port(circuit, frequency)
    assert s[1, 0] == pytest.approx(2 * model.Z0 / (2 * model.Z0 + series), rel=1e-9)


# cubic and clip

def test_cubic_fit_returns_its_coefficients():
    a1, a3 = 3.0, -5.0
    emf = model.emf_amplitude([-30, -24, -18, -14])
    output = a1 * emf + 0.75 * a3 * emf ** 3
    assert model.fit_cubic(emf, output) == pytest.approx((a1, a3), rel=1e-9)


@pytest.mark.parametrize("a1, a3", [(3.0, -5.0), (1.0, -0.2), (10.0, -400.0)])
def test_cubic_p1db_is_iip3_less_9p6(a1, a3):
    parameters = {"cubic_a1": a1, "cubic_a3": a3, "cubic_top_dbm": math.inf, "headroom_v": math.inf,
                  "drain_per_output": 1.0}
    p1db = model.p1db_dbm(parameters)
    assert p1db == pytest.approx(model.iip3_dbm(a1, a3) - 9.636, abs=0.01)

    # textbook amplitude sqrt(0.145 |a1 / a3|)
    assert p1db == pytest.approx(float(model.available_dbm(math.sqrt(0.145 * abs(a1 / a3)))), abs=0.01)


def test_cubic_is_held_above_its_fitted_range():
    parameters = {"cubic_a1": 3.0, "cubic_a3": -5.0, "cubic_top_dbm": -14, "headroom_v": math.inf,
                  "drain_per_output": 1.0}
    held = model.compression_db(parameters, model.emf_amplitude([-14, -10, 0]))
    top = model.emf_amplitude(-14)
    expected = -20 * math.log10(1 + 0.75 * -5.0 / 3.0 * top ** 2)
    assert held == pytest.approx([expected] * 3, rel=1e-12)

    # an expansion is held alike, so a clip must still bring the gain down
    expanding = {**parameters, "cubic_a3": 5.0, "headroom_v": 0.5}
    assert model.p1db_dbm(expanding) < 0


def test_expanding_cubic_has_no_iip3():
    with pytest.raises(model.ModelError):
        model.iip3_dbm(3.0, 5.0)


def test_cubic_fit_weighs_every_level_alike():
    # the same 1% error on the top level or on a low one moves a1 alike, as a gain fit must
    a1, a3 = 3.0, -5.0
    emf = model.emf_amplitude([-30, -24, -18, -14])
    exact = a1 * emf + 0.75 * a3 * emf ** 3
    shifts = []
    for index in (0, 3):
        output = exact.copy()
        output[index] *= 1.01
        shifts.append(abs(model.fit_cubic(emf, output)[0] - a1))
    assert shifts[0] > 0.3 * shifts[1]


def test_weak_levels_stop_at_the_first_past_the_limit():
    levels = [-30, -24, -18, -14, -10]
    emf = model.emf_amplitude(levels)
    compression = np.array([0.0, 0.2, 1.0, 2.9, 3.5])
    output = 2.0 * emf * 10 ** (-compression / 20)
    assert model.weak_levels(emf, output) == [0, 1, 2, 3]

    # given in the other order, the same levels by their own indices
    assert sorted(model.weak_levels(emf[::-1], output[::-1])) == [1, 2, 3, 4]

    # an expansion past the limit ends the run too
    expanding = 2.0 * emf * 10 ** (np.array([0.0, 0.5, 3.2, 1.0, 0.0]) / 20)
    with pytest.raises(model.ModelError):
        model.weak_levels(emf, expanding)


def test_weak_levels_need_three():
    emf = model.emf_amplitude([-30, -24, -18])
    with pytest.raises(model.ModelError):
        model.weak_levels(emf, 2.0 * emf * 10 ** (-np.array([0.0, 3.5, 5.0]) / 20))
    with pytest.raises(model.ModelError):
        model.weak_levels(emf, [0.1, -0.2, 0.3])


def test_cubic_needs_three_levels():
    with pytest.raises(model.ModelError):
        model.fit_cubic([0.01, 0.02], [0.03, 0.06])
    with pytest.raises(model.ModelError):
        model.fit_cubic([0.01, 0.01, 0.02], [0.03, 0.03, 0.06])


def test_trough_clip():
    assert model.trough_clip_gain(0.5) == pytest.approx(1.0)
    assert model.trough_clip_gain(1.0) == pytest.approx(1.0)

    # cut at half the peak: the two-sided figure is 2/pi (pi/6 + sqrt(3)/4)
    both = 2 / math.pi * (math.pi / 6 + math.sqrt(3) / 4)
    assert model.trough_clip_gain(2.0) == pytest.approx((1 + both) / 2, rel=1e-12)
    assert model.trough_clip_gain(1e6) == pytest.approx(0.5, abs=1e-5)


def test_linear_clip_p1db():
    # no cubic: 1 dB falls where the trough clip leaves 0.891 of the fundamental
    parameters = {"cubic_a1": 2.0, "cubic_a3": 0.0, "cubic_top_dbm": -14, "headroom_v": 1.0,
                  "drain_per_output": 2.0}
    p1db = model.p1db_dbm(parameters)
    emf = model.emf_amplitude(p1db)
    overdrive = 2.0 * emf * 2.0 / 1.0
    assert model.trough_clip_gain(overdrive) == pytest.approx(10 ** (-1 / 20), abs=1e-4)
    assert model.gain_curve_db(parameters, [-60])[0] == pytest.approx(20 * math.log10(4.0), abs=1e-6)


# supply ripple

@pytest.mark.parametrize("index", [0.001, 0.01, 0.05])
def test_am_index_gives_its_sidebands(index):
    # S21 moves by the index between the two supplies, ripple amplitude equal to their spacing
    am, pm, total = model.ripple_sidebands_dbc(1 - index / 2, 1 + index / 2, 1.0, 0.05, 0.05)
    assert am == pytest.approx(20 * math.log10(index / 2), abs=1e-9)
    assert total == pytest.approx(am, abs=1e-9)
    assert pm == -math.inf


def test_phase_modulation_and_scale():
    beta = 0.01
    low, high = np.exp(-0.5j * beta), np.exp(0.5j * beta)
    am, pm, total = model.ripple_sidebands_dbc(low, high, 1.0, 0.05, 0.05)
    assert pm == pytest.approx(20 * math.log10(beta / 2), abs=1e-3)
    assert am < pm - 60

    # twice the ripple, twice the sidebands; the spec's equivalence of 0.09 dB and -45.7 dBc
    doubled = model.ripple_sidebands_dbc(low, high, 1.0, 0.05, 0.1)[2]
    assert doubled - total == pytest.approx(20 * math.log10(2), abs=1e-9)
    step = 10 ** (0.09 / 20)
    spec = model.ripple_sidebands_dbc(2 / (1 + step), 2 * step / (1 + step), 1.0, 0.05, 0.05)[0]
    assert spec == pytest.approx(-45.7, abs=0.02)


def test_sidebands_need_a_change():
    with pytest.raises(model.ModelError):
        model.ripple_sidebands_dbc(1.0, 1.0, 1.0, 0.05, 0.05)


# supply paths at the ripple frequency

SENSITIVITIES = np.array([8.0 + 0.6j, 0.6 + 0.05j, 0.03 + 0.13j])


def test_bias_sensitivities_solve_the_steps():
    # unequal cross terms, as a current into one node moves the others a little
    steps = np.array([[0.01, 0.0002, -0.0004], [-0.0003, 0.008, 0.0], [0.0, 0.0001, 0.05]])
    ratios = np.exp(steps @ SENSITIVITIES)
    assert model.bias_sensitivities(steps, ratios) == pytest.approx(SENSITIVITIES, rel=1e-9)


@pytest.mark.parametrize("steps, ratios", [
    ([[0.01, 0.0], [0.0, 0.01]], [1.0, 1.0, 1.0]),
    ([[0.01, 0.02], [0.01, 0.02]], [1.01, 1.02]),
    ([[0.01, 0.0], [0.0, math.nan]], [1.01, 1.02]),
    ([[0.01, 0.0], [0.0, 0.01]], [1.01, 0.0]),
])
def test_bias_sensitivities_garbled_fail(steps, ratios):
    with pytest.raises(model.ModelError):
        model.bias_sensitivities(steps, ratios)


def test_supply_modulation_splits_gain_and_phase():
    # 0.1 V on the gate node in phase, 0.2 V on vcas lagging 90 degrees, drain still
    transfers = [0.1, -0.2j, 0.0]
    am, pm = model.supply_modulation(SENSITIVITIES, transfers, 0.05)
    assert am == pytest.approx(0.05 * (0.8 - 0.12j))
    assert pm == pytest.approx(0.05 * (0.06 - 0.01j))
    with pytest.raises(model.ModelError):
        model.supply_modulation(SENSITIVITIES, [0.1, 0.2], 0.05)


def test_modulation_sidebands():
    # pure AM and pure PM are symmetric at index / 2
    assert model.modulation_sidebands_dbc(0.01, 0.0) == pytest.approx((20 * math.log10(0.005),) * 2)
    assert model.modulation_sidebands_dbc(0.0, 0.02j) == pytest.approx((20 * math.log10(0.01),) * 2)

    # pm lagging am by 90 degrees puts everything in the upper sideband, leading in the lower
    lower, upper = model.modulation_sidebands_dbc(0.01, -0.01j)
    assert upper == pytest.approx(20 * math.log10(0.01))
    assert lower == -math.inf
    lower, upper = model.modulation_sidebands_dbc(0.01, 0.01j)
    assert lower == pytest.approx(20 * math.log10(0.01))

    # pm 10 degrees behind am: |10.133e-3 + 6.992e-3j| / 2 above, |7.667e-3 - 6.992e-3j| / 2 below
    lower, upper = model.modulation_sidebands_dbc(8.9e-3, 7.1e-3 * np.exp(-1j * math.radians(10)))
    assert upper == pytest.approx(20 * math.log10(12.311e-3 / 2), abs=0.005)
    assert lower == pytest.approx(20 * math.log10(10.376e-3 / 2), abs=0.005)
    for garbled in [(0.0, 0.0), (math.nan, 0.01j)]:
        with pytest.raises(model.ModelError):
            model.modulation_sidebands_dbc(*garbled)


# operating point files

OP_LINES = """Circuit: duflna
v(xdut.drain) = 1.7938130631e+00
@m.xdut.xcore.x5.msky130_fd_pr__nfet_01v8[gm] = 4.5840604040e-04
Note: Simulation executed from .control section
"""
NAMES = ["v(xdut.drain)", "@m.xdut.xcore.x5.msky130_fd_pr__nfet_01v8[gm]"]


def test_values_read(tmp_path):
    path = tmp_path / "op.log"
    path.write_text(OP_LINES)
    values = model.read_values(path, NAMES)
    assert values[NAMES[0]] == pytest.approx(1.7938130631)
    assert values[NAMES[1]] == pytest.approx(4.584060404e-4)


def test_missing_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="No such file"):
        model.read_values(tmp_path / "op.log", NAMES)


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "op.log"
    path.write_text(OP_LINES.splitlines()[0] + "\n" + OP_LINES.splitlines()[1] + "\n")
    with pytest.raises(model.ModelError, match="missing"):
        model.read_values(path, NAMES)


@pytest.mark.parametrize("garbled", ["4.58406040x0e-04", "nan", "", "4.5e-04 extra"])
def test_garbled_value_fails(tmp_path, garbled):
    path = tmp_path / "op.log"
    path.write_text(OP_LINES.replace("4.5840604040e-04", garbled))
    with pytest.raises(model.ModelError):
        model.read_values(path, NAMES)


def test_repeated_value_fails(tmp_path):
    path = tmp_path / "op.log"
    path.write_text(OP_LINES + OP_LINES.splitlines()[1] + "\n")
    with pytest.raises(model.ModelError, match="twice"):
        model.read_values(path, NAMES)


# fingers

def finger_values(**changes):
    values = {name: 0.0 for name in model.FINGER_VALUES}
    values.update(gm=1e-3, gds=1e-5, gmbs=1e-4, vds=0.5, capbd=1e-15, capbs=2e-15, cgso=0.3e-15, cgdo=0.3e-15)
    values.update(cgg=2e-15, cgs=-2e-15, css=2e-15, csg=-2e-15)
    values.update(changes)
    return values


def test_reversed_finger_swaps_its_junctions():
    normal = model.finger(finger_values(), reversed_channel=False)
    reversed_ = model.finger(finger_values(vds=-0.5), reversed_channel=True)
    assert normal.cdb() == pytest.approx(1e-15)
    assert reversed_.cdb() == pytest.approx(2e-15)
    assert normal.cgs() == pytest.approx(2.3e-15)
    assert normal.cgd() == pytest.approx(0.3e-15)

    # a charge matrix conserves charge: every column sums to zero
    assert np.allclose(normal.capacitance.sum(axis=0), 0, atol=1e-30)


def test_fingers_add():
    total = model.finger(finger_values(), False) + model.finger(finger_values(), False)
    assert total.gm == pytest.approx(2e-3)
    assert total.cgs() == pytest.approx(4.6e-15)


# the core's netlist

EXTRACTED = """* lna_core, extracted by Magic
.subckt lna_core gin drain rfout src vddrf gndrf vss ibias vcas slp hold
X0 drain vcas mid vss sky130_fd_pr__nfet_01v8 ad=0.5775 pd=3.83 as=0.5775 ps=3.83 w=3.5 l=0.15
X5 src gate mid vss sky130_fd_pr__nfet_01v8 ad=0.5775 pd=3.83 as=0.5775 ps=3.83 w=3.5 l=0.15
X10 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.085 pd=7.62 as=17.275 ps=119.7 w=3.5 l=0.15
X19 vddrf gndrf sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X232 ibias gate vss sky130_fd_pr__res_high_po_0p35 l=17.8
Cw4 drain mid 7.35876e-14
.ends lna_core
"""
SCHEMATIC = """.subckt lna_core gin drain rfout src vddrf gndrf vss ibias vcas slp hold
xm1 mid gate src vss sky130_fd_pr__nfet_01v8 w=350 l=0.15 nf=100
+ ad=57.75 as=59.78 $ w_opt
xm2 drain vcas mid vss sky130_fd_pr__nfet_01v8 w=350 l=0.15 nf=100
xmb mbdrain ibias vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=0.15 nf=5
xriso ibias gate vss sky130_fd_pr__res_high_po w=0.35 l=17.8 $ 18.7 kohm
xcb gin gate sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
.ends lna_core
"""


def test_extracted_core_parts():
    parts = core_parts(subcircuit(EXTRACTED, "lna_core"))
    assert [name for name, _, _ in parts["m1"]] == ["x5"]
    assert [name for name, _, _ in parts["m2"]] == ["x0"]
    assert parts["mim"] == [("x19", ["vddrf", "gndrf"])]
    assert parts["resistor"] == [("x232.x0", ["ibias", "gate"])]
    assert parts["wiring"] == [("drain", "mid", pytest.approx(7.35876e-14))]


def test_schematic_core_parts():
    parts = core_parts(subcircuit(SCHEMATIC, "lna_core"))
    assert [name for name, _, _ in parts["m1"]] == ["xm1"]
    assert "ad=57.75" in parts["m1"][0][2]
    assert [name for name, _, _ in parts["m2"]] == ["xm2"]
    assert parts["resistor"] == [("xriso", ["ibias", "gate"])]


def test_core_without_m2_fails():
    lines = [line for line in subcircuit(SCHEMATIC, "lna_core") if not line.startswith("xm2")]
    with pytest.raises(RuntimeError, match="m2"):
        core_parts(lines)


THICK_EXTRACTED = """.subckt lna_core gin drain rfout src vddrf gndrf vss ibias vcas slp hold
X3 mid vcas drain vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.5 pd=6.5 as=1.53 ps=6.63 w=6 l=0.5
X4 drain vcas mid vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.5 pd=6.5 as=1.53 ps=6.63 w=6 l=0.5
X12 mid gate src vss sky130_fd_pr__nfet_01v8 ad=0.5775 pd=3.83 as=0.5775 ps=3.83 w=3.5 l=0.15
X14 ibias vcas mbdrain vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.8 pd=7.8 as=1.8 ps=7.8 w=6 l=0.5
X19 vddrf gndrf sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X232 ibias gate vss sky130_fd_pr__res_high_po_0p35 l=17.8
.ends lna_core
"""


def test_thick_m2_is_found_by_its_nets():
    parts = core_parts(subcircuit(THICK_EXTRACTED, "lna_core"))
    assert [name for name, _, _ in parts["m1"]] == ["x12"]
    assert [name for name, _, _ in parts["m2"]] == ["x3", "x4"]

    # the mirror slice shares vcas but not the cascode's channel
    assert all(nets[1] == "vcas" and set(nets) - {"vcas", "vss"} == {"drain", "mid"}
               for _, nets, _ in parts["m2"])

    # vectors follow each instance's own model
    name, _, line = parts["m2"][0]
    assert model_bench.finger_vector(name, line, "gm") == "@m.xdut.xdie.xcore.x3.msky130_fd_pr__nfet_g5v0d10v5[gm]"
    name, _, line = parts["m1"][0]
    assert model_bench.finger_vector(name, line, "cgs") == "@m.xdut.xdie.xcore.x12.msky130_fd_pr__nfet_01v8[cgs]"
    assert model_bench.channel_gm_vector("m2", parts["m2"][0][2]) == "@m.xm2.msky130_fd_pr__nfet_g5v0d10v5[gm]"

    schematic = SCHEMATIC.replace("xm2 drain vcas mid vss sky130_fd_pr__nfet_01v8 w=350 l=0.15",
                                  "xm2 drain vcas mid vss sky130_fd_pr__nfet_g5v0d10v5 w=600 l=0.5")
    name, _, line = core_parts(subcircuit(schematic, "lna_core"))["m2"][0]
    assert model_bench.finger_vector(name, line, "vds") == "@m.xdut.xdie.xcore.xm2.msky130_fd_pr__nfet_g5v0d10v5[vds]"


def test_thick_core_without_m2_fails():
    lines = [line for line in subcircuit(THICK_EXTRACTED, "lna_core") if "drain" not in line.split()[1:4]]
    with pytest.raises(RuntimeError, match="no m2"):
        core_parts(lines)


BIAS_RESISTOR = """.subckt lna_bias vdd vss sleep ibias vcas slp hold
xcas_source vcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=4
xcas_replica vcas vcas stack vss sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=0.5 nf=1 $ m2's density
xcas_level stack vss vss sky130_fd_pr__res_high_po w=0.35 l=17.5
xready_n ready vcas stack vss sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=0.5 nf=1
xr_set source vss vss sky130_fd_pr__res_high_po w=1 l=15
.ends lna_bias
"""
BIAS_DIODE = """.subckt lna_bias vdd vss sleep ibias vcas slp hold
xcas_replica vcas vcas stack vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=1
xcas_level stack stack vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=3
xhold_n hold vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1
.ends lna_bias
"""


def bias(text):
    return model_bench.bias_parts(subcircuit(text, "lna_bias"))


def test_resistor_level_is_found():
    parts = bias(BIAS_RESISTOR)
    assert parts["replica"] == ("xcas_replica", "sky130_fd_pr__nfet_g5v0d10v5")
    assert parts["level"] == ("resistor", "xcas_level", "sky130_fd_pr__res_high_po")
    replica, level = model_bench.bias_vectors(parts)
    assert replica == ["@m.xdut.xdie.xbias.xcas_replica.msky130_fd_pr__nfet_g5v0d10v5[gm]"]
    assert level == ["@r.xdut.xdie.xbias.xcas_level.rhead[resistance]", "@r.xdut.xdie.xbias.xcas_level.rbody[resistance]"]

    # 1/gm of the replica in series with the resistor's two pieces
    values = {replica[0]: 1e-4, level[0]: 500.0, level[1]: 9500.0}
    assert model_bench.vcas_conductance(values, parts) == pytest.approx(1 / (1e4 + 1e4))


def test_diode_level_is_found():
    parts = bias(BIAS_DIODE)
    assert parts["level"] == ("diode", "xcas_level", "sky130_fd_pr__nfet_01v8_lvt")
    replica, level = model_bench.bias_vectors(parts)
    assert level == ["@m.xdut.xdie.xbias.xcas_level.msky130_fd_pr__nfet_01v8_lvt[gm]"]
    values = {replica[0]: 2e-4, level[0]: 2e-4}
    assert model_bench.vcas_conductance(values, parts) == pytest.approx(1e-4)


def test_fixed_width_level_uses_its_inner_resistor():
    text = BIAS_RESISTOR.replace("sky130_fd_pr__res_high_po w=0.35 l=17.5", "sky130_fd_pr__res_high_po_0p35 l=17.5")
    assert bias(text)["level"][1] == "xcas_level.x0"


@pytest.mark.parametrize("drop, message", [("xcas_replica", "diodes on vcas"), ("xcas_level", "level elements")])
def test_bias_without_replica_or_level_fails(drop, message):
    text = "\n".join(line for line in BIAS_RESISTOR.splitlines() if not line.startswith(drop))
    with pytest.raises(RuntimeError, match=message):
        bias(text)


def test_two_levels_fail():
    text = BIAS_RESISTOR.replace(".ends", "xlevel2 stack vss vss sky130_fd_pr__res_high_po w=0.35 l=10\n.ends")
    with pytest.raises(RuntimeError, match="2 level elements"):
        bias(text)


def test_coil_values():
    text = "xlg rfin gin vss lna_coil_winding l=8.1n cs=80f q={coil_q} $ tuned\n" \
           "xld vddrf drain vss lna_coil_winding l=4.08n cs=50f q={coil_q}\n"
    coils = model.coil_values(text)
    assert coils["xlg"] == ("rfin", "gin", pytest.approx(8.1e-9), pytest.approx(80e-15))
    assert coils["xld"][2] == pytest.approx(4.08e-9)
    with pytest.raises(model.ModelError):
        model.coil_values(text.splitlines()[0])


def ripple_values(sensitivities, transfers):
    # central steps of each perturbation, and s21 before and after them
    steps = {"igate": [0.01, 0.0, -0.0003], "ivcas": [0.0002, 0.008, 0.0], "vsupply_rf": [0.0, 0.0001, 0.05]}
    nominal = 0.26 + 5.7j
    values = {}
    for source, step in steps.items():
        for side, sign in (("low", -0.5), ("high", 0.5)):
            for node, move in zip(model_bench.RIPPLE_NODES, step):
                values[f"{source}_{side}_{node}"] = 0.8 + sign * move
            s21 = nominal * np.exp(sign * np.dot(step, sensitivities))
            values[f"{source}_{side}_re"], values[f"{source}_{side}_im"] = s21.real, s21.imag
    for supply, nodes in transfers.items():
        for node, transfer in zip(model_bench.RIPPLE_NODES, nodes):
            values[f"{supply}_{node}_re"], values[f"{supply}_{node}_im"] = transfer.real, transfer.imag
    return values


def test_ripple_paths():
    transfers = {"vdd": [0.008j, 0.18 + 0.0j, 0.0], "vddrf": [0.0, 0.04j, 1.0 + 0.0j]}
    values = ripple_values(SENSITIVITIES, transfers)
    assert sorted(values) == sorted(model_bench.ripple_names())
    sensitivities, paths = model_bench.ripple_paths(values)
    assert sensitivities == pytest.approx(SENSITIVITIES, rel=1e-9)

    # vdd: gain 0.05 (8.0 * 0.008j + 0.6 * 0.18), phase 0.05 (0.6 * 0.008j + 0.05 * 0.18)
    am, pm = paths["vdd"]
    assert am == pytest.approx(0.05 * (0.108 + 0.064j))
    assert pm == pytest.approx(0.05 * (0.009 + 0.0048j))
    am, pm = paths["vddrf"]
    assert am == pytest.approx(0.05 * (0.03 + 0.024j))
    assert pm == pytest.approx(0.05 * (0.13 + 0.002j))


def test_ripple_paths_missing_value_fails():
    values = ripple_values(SENSITIVITIES, {"vdd": [0.1, 0.1, 0.1], "vddrf": [0.1, 0.1, 0.1]})
    del values["ivcas_high_re"]
    with pytest.raises(KeyError):
        model_bench.ripple_paths(values)


def test_split_board_feeds_each_wire_alone():
    board = model_bench.split_board()
    assert "vmeter_rf supply_rf vddrf_b 0" in board
    assert "vmeter_dd supply_dd vdd_b 0" in board
    assert "vmeter_rf supply vddrf_b" not in board and "vmeter_dd supply vdd_b" not in board


def test_ripple_deck_drives_one_wire_at_a_time(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    deck = model_bench.ripple_deck()
    control = deck[deck.index(".control"):]
    assert control.count("alter @vsupply_dd[acmag] = 1") == 1
    assert control.index("alter @vsupply_dd[acmag] = 0") < control.index("alter @vsupply_rf[acmag] = 1")
    assert control.index("alter @vport1[acmag] = 0") < control.index("ac lin")
    assert "igate 0 xdut.xdie.xcore.gate dc 0" in deck and "ivcas 0 xdut.xdie.vcas dc 0" in deck


def test_die_straps_are_read_from_the_top_level():
    straps = model_bench.die_straps()
    assert ("drain", "vddrf", pytest.approx(25.1e-15)) in straps
    assert all(value > 0 for _, _, value in straps)


def test_top_level_without_straps_fails(tmp_path):
    top = tmp_path / "duflna.spice"
    top.write_text(".subckt duflna rfin rfout src vddrf vdd gndrf vss sleep\n"
                   "xdie gin drain rfout src vddrf gndrf vdd vss sleep lna_die\n.ends duflna\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.die_straps(top)


def test_package_is_read_from_the_deck():
    wires, couplings, pads = model.package((model_bench.ROOT / "bench" / "package.spice").read_text())
    by_name = {name: (board, die, henries, q) for name, board, die, henries, q in wires}
    assert by_name["rfin"] == ("in", "rfin", pytest.approx(1.1 * 0.9e-9), 20)
    assert by_name["test"][:2] == ("test_b", "test")
    assert "sleep" not in by_name and "vdd" not in by_name
    assert sum(die == "vss" for _, _, die, _, _ in wires) == 3
    assert couplings[("vddrf", "test")] == pytest.approx(0.15)
    assert couplings[("src1", "src2")] == pytest.approx(0.3)
    assert ("sleep", "vdd") not in couplings
    assert pads["test"] == pytest.approx(60e-15) and "sleep" not in pads


def test_package_with_an_unread_wire_fails():
    text = (model_bench.ROOT / "bench" / "package.spice").read_text()
    with pytest.raises(model.ModelError):
        model.package(text.replace("{1.1*lmm*(1-0.730/qw)}", "1n", 1))


def test_self_test_parts_are_found_by_their_nets():
    text = (model_bench.ROOT / "spice" / "lna_test.spice").read_text()
    parts = model_bench.test_parts(subcircuit(text, "lna_test"))
    assert parts["sense"] == ["@r.xdut.xtest.xsense.rsky130_fd_pr__res_generic_po[resistance]"]
    assert parts["mim"] == "@c.xdut.xtest.xd_mim.c1[capacitance]"
    assert parts["gate"] == "@m.xdut.xtest.xd_det.msky130_fd_pr__nfet_01v8[cgg]"
