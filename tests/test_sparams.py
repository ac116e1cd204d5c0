import numpy as np
import pytest

from conftest import run_ngspice, run_post, write_s2p
from duflna import measure

RC_DECK = """rc network of known s11
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 0 portnum 2 z0 50
r1 p1 n 20
c1 n 0 1p
r2 n p2 30
.control
set num_threads=1
sp lin 5 1e9 3e9 0
let Rbase = 50
wrs2p rc.s2p
.endc
.end
"""


def rc_s11_s22(frequency):
    shunt = 1 / (2j * np.pi * frequency * 1e-12)
    into_port1 = 20 + 1 / (1 / shunt + 1 / (30 + 50))
    into_port2 = 30 + 1 / (1 / shunt + 1 / (20 + 50))
    return (into_port1 - 50) / (into_port1 + 50), (into_port2 - 50) / (into_port2 + 50)


def test_rc_network_through_wrs2p(tmp_path):
    run_ngspice(RC_DECK, tmp_path)
    network = measure.read_touchstone(str(tmp_path / "rc.s2p"))
    s11, s22 = rc_s11_s22(network.f)
    assert network.f == pytest.approx(np.linspace(1e9, 3e9, 5))
    assert network.s[:, 0, 0] == pytest.approx(s11, abs=1e-5)
    assert network.s[:, 1, 1] == pytest.approx(s22, abs=1e-5)
    assert measure.s11_max_db(network, 1e9, 3e9) == pytest.approx(20 * np.log10(np.abs(s11).max()), abs=1e-3)


def sweep():
    return np.linspace(2.3e9, 2.5e9, 201)


def amplifier(frequencies, s21_db=15.0, s11=None):
    s = np.zeros((len(frequencies), 2, 2), complex)
    s[:, 1, 0] = 10 ** (s21_db / 20) * np.exp(-1j * frequencies / 1e9)
    s[:, 0, 1] = 10 ** (-30 / 20)
    s[:, 0, 0] = 0.2 if s11 is None else s11
    s[:, 1, 1] = 0.1
    return s


def test_sp_mode(tmp_path):
    frequencies = sweep()
    s11 = np.full(len(frequencies), 0.1)
    s11[frequencies == 2.45e9] = 0.3
    s11[frequencies == 2.34e9] = 0.9
    s11[frequencies == 2.46e9] = 0.9
    write_s2p(tmp_path / "sp.s2p", frequencies, amplifier(frequencies, 14.0, s11))
    (tmp_path / "run.log").write_text("")
    code, figures = run_post(tmp_path, "sp")
    assert code == 0
    assert figures["s21_db"] == pytest.approx(14.0, abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-4)
    assert figures["s12_db"] == pytest.approx(-30, abs=1e-4)


def test_sp_mode_needs_the_whole_band(tmp_path):
    frequencies = np.linspace(2.36e9, 2.5e9, 141)
    write_s2p(tmp_path / "sp.s2p", frequencies, amplifier(frequencies))
    (tmp_path / "run.log").write_text("")
    assert run_post(tmp_path, "sp")[0] == 1


@pytest.mark.parametrize("low_db, high_db", [(14.0, 14.07), (14.07, 14.0)])
def test_supply_mode_is_a_magnitude(tmp_path, low_db, high_db):
    frequencies = sweep()
    write_s2p(tmp_path / "supply_lo.s2p", frequencies, amplifier(frequencies, low_db))
    write_s2p(tmp_path / "supply_hi.s2p", frequencies, amplifier(frequencies, high_db))
    (tmp_path / "run.log").write_text("")
    code, figures = run_post(tmp_path, "supply")
    assert code == 0
    assert figures["ds21_db"] == pytest.approx(0.07, abs=1e-5)


def two_port(s11, s21, s12, s22):
    return np.array([[s11, s12], [s21, s22]], complex)


def test_matched_attenuator_stability():
    through = 1 / np.sqrt(2)
    s = two_port(0, through, through, 0)
    assert measure.rollett_k(s) == pytest.approx(1.25)
    assert abs(measure.delta(s)) == pytest.approx(0.5)
    assert measure.mu(s) == pytest.approx(2.0)


def test_k_above_one_with_delta_above_one():
    # K alone would pass this two-port, mu must not
    s = two_port(0, 2.2, 0.5, 0)
    assert measure.rollett_k(s) == pytest.approx(2.21 / 2.2)
    assert abs(measure.delta(s)) == pytest.approx(1.1)
    assert measure.mu(s) == pytest.approx(1 / 1.1)


def test_mu_conjugates_s11():
    s = two_port(0.5j, 2, 0.1, 0.3j)
    assert measure.rollett_k(s) == pytest.approx(0.7825 / 0.4)
    assert measure.mu(s) == pytest.approx(0.75 / 0.325)


def test_sp_wide_mode_picks_the_worst(tmp_path):
    frequencies = np.array([1e8, 1e9, 1e10])
    s = np.array([two_port(0.5j, 2, 0.1, 0.3j), two_port(0, 2.2, 0.5, 0),
                  two_port(0, 1 / np.sqrt(2), 1 / np.sqrt(2), 0)])
    write_s2p(tmp_path / "sp_wide.s2p", frequencies, s)
    (tmp_path / "run.log").write_text("")
    code, figures = run_post(tmp_path, "sp_wide")
    assert code == 0
    assert figures["k_min"] == pytest.approx(2.21 / 2.2, abs=1e-5)
    assert figures["mu_min"] == pytest.approx(1 / 1.1, abs=1e-5)
    assert figures["delta_max"] == pytest.approx(1.1, abs=1e-5)
