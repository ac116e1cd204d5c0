import numpy as np
import pytest

from conftest import run_ngspice, run_post, uneven_time, write_raw
from duflna import measure

F = 2.4e9


def test_tone_amplitude_on_uneven_points():
    time = uneven_time(20e-9, 1 / F / 30, seed=1)
    value = 0.3 + 0.1 * np.sin(2 * np.pi * F * time + 0.7) + 0.02 * np.cos(2 * np.pi * 3 * F * time)

    # a window of 23.6 periods, cut to 23
    amplitude = measure.tone_amplitude(time, value, F, 5e-9, 5e-9 + 23.6 / F)
    assert amplitude == pytest.approx(0.1, rel=2e-3)


def test_power_gain():
    # 0.1 V peak into 50 ohm is 0.1 mW, against 1 uW available at -30 dBm
    assert measure.power_gain_db(0.1, -30) == pytest.approx(20.0)
    assert measure.available_power_w(-22) == pytest.approx(10 ** -5.2 * 1e3 * 1e-3)


def test_coarse_time_step_fails():
    time = np.linspace(0, 20e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time, np.sin(2 * np.pi * F * time), F, 0, 20e-9)


def test_window_outside_the_waveform_fails():
    time = uneven_time(10e-9, 1 / F / 30, seed=2)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time, np.sin(2 * np.pi * F * time), F, 5e-9, 15e-9)


def function_waveform(seed, low_gain_db, high_gain_db):
    # -30 dBm from 10 ns, -22 dBm from 60 ns, with a slow settling offset
    time = uneven_time(110e-9, 1 / F / 25, seed)
    levels = [(-30, low_gain_db, 10e-9), (-22, high_gain_db, 60e-9)]
    value = 0.05 * np.exp(-time / 30e-9)
    for dbm, gain_db, start in levels:
        amplitude = np.sqrt(2 * 50 * measure.available_power_w(dbm) * 10 ** (gain_db / 10))
        envelope = np.where((time >= start) & (time < start + 50e-9), amplitude, 0)
        value = value + envelope * np.sin(2 * np.pi * F * time)
    return time, value


@pytest.mark.parametrize("order", [1, -1])
def test_function_mode(tmp_path, order):
    time, value = function_waveform(3, 15.0, 14.6)
    write_raw(tmp_path / "function.raw", time, {"v(out)": value, "v(in)": 0 * value})
    tones = [("--tone", "15e-9:58e-9:-30"), ("--tone", "65e-9:108e-9:-22")][::order]
    code, figures = run_post(tmp_path, "function", "--freq", F, *tones[0], *tones[1])
    assert code == 0
    assert figures["gain_db"] == pytest.approx(15.0, abs=0.02)
    assert figures["compression_db"] == pytest.approx(0.4, abs=0.02)


def test_function_mode_expansion_is_a_magnitude(tmp_path):
    time, value = function_waveform(4, 15.0, 15.3)
    write_raw(tmp_path / "function.raw", time, {"v(out)": value})
    code, figures = run_post(tmp_path, "function", "--freq", F,
                             "--tone", "15e-9:58e-9:-30", "--tone", "65e-9:108e-9:-22")
    assert code == 0
    assert figures["compression_db"] == pytest.approx(0.3, abs=0.02)


def test_function_mode_missing_vector_fails(tmp_path):
    time, value = function_waveform(5, 15.0, 14.6)
    write_raw(tmp_path / "function.raw", time, {"v(in)": value})
    code, _ = run_post(tmp_path, "function", "--freq", F, "--tone", "15e-9:58e-9:-30")
    assert code == 1


def am_tone(index, phase_index=0.0, seed=6):
    carrier, modulation = 2.4e9, 1e6
    time = uneven_time(3e-6, 1 / carrier / 12, seed)
    angle = 2 * np.pi * modulation * time + 0.4
    envelope = 1 + index * np.cos(angle)
    return time, 0.2 * envelope * np.cos(2 * np.pi * carrier * time + phase_index * np.sin(angle))


def test_am_index_and_sideband():
    time, value = am_tone(0.1)
    index, sideband = measure.am_sidebands(time, value, 2.4e9, 1e6, 0.2e-6, 2.9e-6)
    assert index == pytest.approx(0.1, rel=2e-3)
    assert sideband == pytest.approx(20 * np.log10(0.05), abs=0.02)


def test_am_index_ignores_phase_modulation():
    time, value = am_tone(0.02, phase_index=0.05)
    index, sideband = measure.am_sidebands(time, value, 2.4e9, 1e6, 0.2e-6, 2.9e-6)
    assert index == pytest.approx(0.02, rel=0.02)
    assert sideband > 20 * np.log10(0.01) + 3


def test_sidebands_unequal_and_in_order():
    # lower at 1% and upper at 0.3% of a 0.2 V carrier
    carrier, modulation = 2.4e9, 1e6
    time = uneven_time(3e-6, 1 / carrier / 12, seed=7)
    value = (0.2 * np.cos(2 * np.pi * carrier * time)
             + 0.002 * np.cos(2 * np.pi * (carrier - modulation) * time + 1.1)
             + 0.0006 * np.sin(2 * np.pi * (carrier + modulation) * time - 0.3))
    lower, upper = measure.sidebands_dbc(time, value, carrier, modulation, 0.2e-6, 2.9e-6)
    assert lower == pytest.approx(-40.0, abs=0.02)
    assert upper == pytest.approx(20 * np.log10(0.003), abs=0.02)


def test_sidebands_of_am_tone():
    time, value = am_tone(0.1)
    lower, upper = measure.sidebands_dbc(time, value, 2.4e9, 1e6, 0.2e-6, 2.9e-6)
    assert lower == pytest.approx(20 * np.log10(0.05), abs=0.02)
    assert upper == pytest.approx(20 * np.log10(0.05), abs=0.02)


def test_sidebands_window_shorter_than_modulation_period_fails():
    time, value = am_tone(0.1)
    with pytest.raises(measure.MeasureError):
        measure.sidebands_dbc(time, value, 2.4e9, 1e6, 0.2e-6, 0.9e-6)


def test_input_p1db_interpolates():
    # 2 dB steps, falling 0.5 dB at -10 dBm and 1.5 dB at -8 dBm
    levels = [-14, -12, -10, -8, -6]
    gains = [16.0, 16.2, 15.5, 14.5, 13.0]
    assert measure.input_p1db_dbm(levels, gains) == pytest.approx(-9.0)
    assert measure.input_p1db_dbm(levels, gains, drop_db=3.0) == pytest.approx(-6.0)


def test_input_p1db_takes_the_first_crossing():
    levels = [-10, -8, -6, -4]
    gains = [15.0, 13.6, 15.2, 12.0]
    assert measure.input_p1db_dbm(levels, gains) == pytest.approx(-10 + 2 / 1.4)


def test_input_p1db_not_reached_fails():
    with pytest.raises(measure.MeasureError):
        measure.input_p1db_dbm([-30, -20, -10], [16.0, 15.9, 15.2])


def test_input_p1db_unsorted_levels_fail():
    with pytest.raises(measure.MeasureError):
        measure.input_p1db_dbm([-10, -20, -30], [14.0, 15.9, 16.0])


PAD_TRAN = """half-power pad driven at -30 dBm, then -22 dBm
.param amp_low = {sqrt(8 * 50 * 1e-3 * pow(10, -30 / 10))}
.param amp_high = {sqrt(8 * 50 * 1e-3 * pow(10, -22 / 10))}
vlow emf mid sin(0 {amp_low} 2.4e9 2n)
vstep mid 0 sin(0 {amp_high - amp_low} 2.4e9 {2n + 120 / 2.4e9})
rsource emf in 50
r1 in centre 8.57864376
r2 centre 0 141.421356
r3 centre out 8.57864376
rload out 0 50
.control
set num_threads=1
tran 10p 105n 0 20p
write function.raw v(out)
.endc
.end
"""


def test_function_mode_through_ngspice(tmp_path):
    run_ngspice(PAD_TRAN, tmp_path)
    start = 2e-9 + 120 / F
    code, figures = run_post(tmp_path, "function", "--freq", F,
                             "--tone", f"5e-9:{start}:-30", "--tone", f"{start + 1e-9}:105e-9:-22")
    assert code == 0
    assert figures["gain_db"] == pytest.approx(-10 * np.log10(2), abs=0.02)
    assert figures["compression_db"] == pytest.approx(0, abs=0.02)


def modulated_tone(am_index, am_phase, pm_index, pm_phase, seed=8):
    # 0.2 V carrier, (1 + m cos(wt + a)) in amplitude and beta cos(wt + b) in phase
    carrier, modulation = 2.4e9, 1e6
    time = uneven_time(3e-6, 1 / carrier / 12, seed)
    angle = 2 * np.pi * modulation * time
    envelope = 1 + am_index * np.cos(angle + am_phase)
    return time, 0.2 * envelope * np.cos(2 * np.pi * carrier * time + pm_index * np.cos(angle + pm_phase))


def test_modulation_indices_of_pure_am():
    time, value = modulated_tone(0.02, 0.7, 0.0, 0.0)
    am, pm = measure.modulation_indices(time, value, 2.4e9, 1e6, 0.2e-6, 2.9e-6)
    assert abs(am) == pytest.approx(0.02, rel=5e-3)
    assert np.angle(am) == pytest.approx(0.7, abs=5e-3)
    assert abs(pm) < 1e-4


def test_modulation_indices_of_pure_pm():
    time, value = modulated_tone(0.0, 0.0, 0.03, -1.2)
    am, pm = measure.modulation_indices(time, value, 2.4e9, 1e6, 0.2e-6, 2.9e-6)
    assert abs(pm) == pytest.approx(0.03, rel=5e-3)
    assert np.angle(pm) == pytest.approx(-1.2, abs=5e-3)
    assert abs(am) < 1e-4


def test_modulation_indices_with_a_lag():
    # pm 10 degrees behind am lifts the upper sideband by 1.48 dB over the lower
    lag = np.radians(10)
    time, value = modulated_tone(8.9e-3, 0.4, 7.1e-3, 0.4 - lag)
    am, pm = measure.modulation_indices(time, value, 2.4e9, 1e6, 0.2e-6, 2.9e-6)
    assert abs(am) == pytest.approx(8.9e-3, rel=1e-2)
    assert abs(pm) == pytest.approx(7.1e-3, rel=1e-2)
    assert np.angle(am / pm) == pytest.approx(lag, abs=0.01)
    lower, upper = measure.sidebands_dbc(time, value, 2.4e9, 1e6, 0.2e-6, 2.9e-6)
    assert upper - lower == pytest.approx(1.48, abs=0.02)


def test_modulation_indices_garbled_fail():
    time, value = modulated_tone(0.02, 0.7, 0.01, 0.0)
    value[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.modulation_indices(time, value, 2.4e9, 1e6, 0.2e-6, 2.9e-6)
    with pytest.raises(measure.MeasureError):
        measure.sidebands_to_modulation(np.nan, 0.01)
    with pytest.raises(measure.MeasureError):
        measure.modulation_indices(time[:50], value[:50], 2.4e9, 1e6, 0.2e-6, 2.9e-6)
