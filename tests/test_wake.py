import numpy as np
import pytest

from conftest import run_ngspice, run_post_values, uneven_time, write_raw
from duflna import measure

LN20 = np.log(20)
VDD = 1.8
CURRENT = 3e-3
# the mcu pin of bench/wake.sp: asleep, released at 2 us, asleep at 6 us, released at 8 us
EDGES = [0, 2e-6, 2.001e-6, 6e-6, 6.001e-6, 8e-6, 8.001e-6, 12e-6]
LEVELS = [VDD, VDD, 0, 0, VDD, VDD, 0, 0]
RELEASES = (2.0005e-6, 8.0005e-6)
SLEEP = 6.0005e-6


def fine_time(stop=12e-6, step=2e-9, seed=3):
    return np.union1d(uneven_time(stop, step, seed), [edge for edge in EDGES if edge <= stop])


# settling time

@pytest.mark.parametrize("tau", [40e-9, 230e-9])
def test_exponential_from_below(tau):
    time = fine_time(3e-6)
    value = 2.0 * (1 - np.exp(-time / tau))
    assert measure.settling_time(time, value, 0, 3e-6, 2.0) == pytest.approx(tau * LN20, rel=2e-3)


@pytest.mark.parametrize("tau", [40e-9, 230e-9])
def test_exponential_from_above(tau):
    time = fine_time(3e-6)
    value = 2.0 * (1 + np.exp(-time / tau))
    assert measure.settling_time(time, value, 0, 3e-6, 2.0) == pytest.approx(tau * LN20, rel=2e-3)


def test_start_counts_from_the_release():
    time = fine_time(3e-6)
    value = np.where(time < 1e-6, 0.0, 1 - np.exp(-(time - 1e-6) / 100e-9))
    assert measure.settling_time(time, value, 1e-6, 3e-6, 1.0) == pytest.approx(100e-9 * LN20, rel=2e-3)


def test_ringing_is_judged_by_its_last_exit():
    # 10% ringing at 10 MHz up to 1 us, 2% after: the last exit from the 5% band lies where the
    # last negative half-wave of the large ringing comes back through -5%, at phase 11 pi / 6
    time = fine_time(3e-6, step=0.2e-9)
    ringing = np.where(time < 1e-6, 0.1, 0.02) * np.sin(2 * np.pi * 10e6 * time)
    value = 1.0 + ringing
    expected = 0.9e-6 + 11 / 12 * 100e-9
    assert measure.settling_time(time, value, 0, 3e-6, 1.0) == pytest.approx(expected, abs=0.2e-9)


def test_never_settling_fails():
    time = fine_time(3e-6)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, time / 1e-6, 0, 3e-6, 2.0)
    ringing = 1.0 + 0.1 * np.sin(2 * np.pi * 10e6 * time + 1.0)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, ringing, 0, 3e-6, 1.0)


def test_window_outside_the_waveform_fails():
    time = fine_time(1e-6)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, np.ones_like(time), 0.5e-6, 2e-6, 1.0)


def test_crossings_find_both_edges():
    time = fine_time()
    drive = np.interp(time, EDGES, LEVELS)
    assert measure.crossings(time, drive, VDD / 2, "fall") == pytest.approx(RELEASES, abs=1e-15)
    assert measure.crossings(time, drive, VDD / 2, "rise") == pytest.approx([SLEEP], abs=1e-15)


# post step on a wake bench's raw file

def current_after(time, release, tau, sleep=None):
    rise = np.where(time >= release, 1 - np.exp(-(time - release) / tau), 0.0)
    if sleep is not None:
        rise = np.where(time >= sleep, 0.0, rise)
    return CURRENT * rise


def write_wake(folder, current, op_current=CURRENT, drive=None, operating=True):
    time = fine_time()
    if drive is None:
        drive = np.interp(time, EDGES, LEVELS)
    path = folder / "wake.raw"
    if operating:
        write_raw(path, [VDD], {"i(vmeter_rf)": [op_current]}, plot="Operating Point", scale="v(supply)")
    # hold stays high for 300 ns after each release
    hold = np.interp(time - 300e-9, EDGES, LEVELS)
    vectors = {"v(drive)": drive, "i(vmeter_rf)": current(time),
               "v(xdut.xdie.ibias)": np.full_like(time, 0.15), "v(xdut.xdie.hold)": hold}
    write_raw(path, time, vectors, append=operating)
    return path


def two_releases(first_tau, second_tau):
    return lambda time: (current_after(time, RELEASES[0], first_tau, SLEEP)
                         + current_after(time, RELEASES[1], second_tau))


@pytest.mark.parametrize("taus", [(150e-9, 250e-9), (250e-9, 150e-9)])
def test_each_release_is_printed(tmp_path, taus):
    write_wake(tmp_path, two_releases(*taus))
    code, figures = run_post_values(tmp_path, "wake", "--releases", 2)
    assert code == 0
    assert figures["wake_time_ns"] == pytest.approx([1e9 * tau * LN20 for tau in taus], rel=2e-3)


def test_release_that_never_slept_fails_the_row(tmp_path):
    # awake from the first release to the end
    write_wake(tmp_path, lambda time: current_after(time, RELEASES[0], 150e-9))
    code, figures = run_post_values(tmp_path, "wake", "--releases", 2)
    assert code == 0
    first, second = figures["wake_time_ns"]
    assert first == pytest.approx(1e9 * 150e-9 * LN20, rel=2e-3)
    assert second == pytest.approx(1e9 * (12e-6 - RELEASES[1]))


def test_release_that_never_woke_fails_the_row(tmp_path):
    write_wake(tmp_path, lambda time: current_after(time, RELEASES[0], 150e-9, SLEEP))
    code, figures = run_post_values(tmp_path, "wake", "--releases", 2)
    assert code == 0
    assert figures["wake_time_ns"][1] == pytest.approx(1e9 * (12e-6 - RELEASES[1]))


def test_release_away_from_the_operating_point_fails_the_row(tmp_path):
    write_wake(tmp_path, two_releases(150e-9, 150e-9), op_current=1.1 * CURRENT)
    code, figures = run_post_values(tmp_path, "wake", "--releases", 2)
    assert code == 0
    assert figures["wake_time_ns"] == pytest.approx([1e9 * (SLEEP - RELEASES[0]), 1e9 * (12e-6 - RELEASES[1])])


def test_release_that_never_settles_fails_the_row(tmp_path):
    def ringing(time):
        tone = 0.1 * CURRENT * np.sin(2 * np.pi * 10e6 * time)
        return two_releases(150e-9, 150e-9)(time) + np.where(time > RELEASES[1], tone, 0.0)

    write_wake(tmp_path, ringing)
    code, figures = run_post_values(tmp_path, "wake", "--releases", 2)
    assert code == 0
    assert figures["wake_time_ns"][1] == pytest.approx(1e9 * (12e-6 - RELEASES[1]))


def test_missing_release_fails(tmp_path):
    time = fine_time()
    write_wake(tmp_path, two_releases(150e-9, 150e-9), drive=np.interp(time, EDGES[:5], LEVELS[:5]))
    assert run_post_values(tmp_path, "wake", "--releases", 2)[0] == 1


def test_missing_operating_point_fails(tmp_path):
    write_wake(tmp_path, two_releases(150e-9, 150e-9), operating=False)
    assert run_post_values(tmp_path, "wake", "--releases", 2)[0] == 1


def test_missing_or_garbled_raw_fails(tmp_path):
    assert run_post_values(tmp_path, "wake", "--releases", 2)[0] == 1
    path = write_wake(tmp_path, two_releases(150e-9, 150e-9))
    path.write_bytes(path.read_bytes()[:-100])
    assert run_post_values(tmp_path, "wake", "--releases", 2)[0] == 1


# ibias while hold is high

HOLD_OPTIONS = ("--releases", 2, "--ibias", "v(ibias)", "--hold", "v(hold)")


def test_ibias_peak_while_hold_is_high(tmp_path, cases):
    run_ngspice((cases / "wake_hold.sp").read_text(), tmp_path)
    code, figures = run_post_values(tmp_path, "wake", *HOLD_OPTIONS)
    assert code == 0
    # the higher level after hold falls is not counted
    assert figures["ibias_hold_peak_v"] == pytest.approx([0.7, 0.35], abs=1e-6)
    assert figures["wake_time_ns"] == pytest.approx([287, 287], abs=0.5)


def test_missing_hold_fails(tmp_path, cases):
    run_ngspice((cases / "wake_hold.sp").read_text(), tmp_path)
    assert run_post_values(tmp_path, "wake", "--releases", 2, "--ibias", "v(ibias)")[0] == 1
    assert run_post_values(tmp_path, "wake", "--releases", 2, "--hold", "v(hold)")[0] == 1


def test_hold_that_never_rises_fails(tmp_path, cases):
    deck = (cases / "wake_hold.sp").read_text()
    deck = deck.replace("vhold hold 0 pwl(", "vhold hold 0 0\n* pwl(")
    run_ngspice(deck, tmp_path)
    assert run_post_values(tmp_path, "wake", *HOLD_OPTIONS)[0] == 1


# releases after short sleeps

# asleep for 60 ns from 1 us and for 300 ns from 4.06 us, each release followed by 3 us awake
SHORT_EDGES = [0, 1e-6, 1.001e-6, 1.06e-6, 1.061e-6, 4.061e-6, 4.062e-6, 4.362e-6, 4.363e-6, 7.363e-6]
SHORT_LEVELS = [0, 0, VDD, VDD, 0, 0, VDD, VDD, 0, 0]
SHORT_SLEEPS = (1.0005e-6, 4.0615e-6)
SHORT_RELEASES = (1.0605e-6, 4.3625e-6)
# the current falls only 80 ns after the pin, after the 60 ns sleep has already ended, and rises
# again 200 ns after each release
FALL_LAG = 80e-9
RISE_LAG = 200e-9
SHORT_OPTIONS = ("--releases", 2, "--asleep-until", 100e-9, "--errors")


def short_current(taus, spike=None):
    def current(time):
        value = np.full_like(time, CURRENT)
        for sleep, release, tau in zip(SHORT_SLEEPS, SHORT_RELEASES, taus):
            start = release + RISE_LAG
            rise = np.where(time >= start, 1 - np.exp(-(time - start) / tau), 0.0)
            value = np.where(time >= sleep + FALL_LAG, CURRENT * rise, value)
        if spike is not None:
            value = np.where((time >= spike) & (time <= spike + 10e-9), 1.5 * CURRENT, value)
        return value
    return current


def write_short(folder, current):
    time = np.union1d(uneven_time(SHORT_EDGES[-1], 2e-9, 5), SHORT_EDGES)
    drive = np.interp(time, SHORT_EDGES, SHORT_LEVELS)
    hold = np.interp(time - 300e-9, SHORT_EDGES, SHORT_LEVELS)
    path = folder / "wake_short.raw"
    write_raw(path, [VDD], {"i(vmeter_rf)": [CURRENT]}, plot="Operating Point", scale="v(supply)")
    vectors = {"v(drive)": drive, "i(vmeter_rf)": current(time),
               "v(xdut.xdie.ibias)": np.full_like(time, 0.15), "v(xdut.xdie.hold)": hold}
    write_raw(path, time, vectors, append=True)
    return path


def run_short(folder, *extra):
    return run_post_values(folder, "wake", "--file", "wake_short.raw", *extra)


@pytest.mark.parametrize("taus", [(150e-9, 250e-9), (250e-9, 150e-9)])
def test_short_sleeps_print_each_release(tmp_path, taus):
    write_short(tmp_path, short_current(taus))
    code, figures = run_short(tmp_path, *SHORT_OPTIONS)
    assert code == 0
    assert figures["wake_time_ns"] == pytest.approx([1e9 * (RISE_LAG + tau * LN20) for tau in taus], rel=2e-3)
    # the settled value is taken 3 us after the release, where the rise is complete to 1e-5
    errors = [100 * np.exp(-(1e-6 - RISE_LAG) / tau) for tau in taus]
    assert figures["id_error_pct"] == pytest.approx(errors, rel=2e-3)
    assert figures["id_peak_ratio"] == pytest.approx([1.0, 1.0], abs=1e-4)


def test_short_sleep_needs_the_window_after_the_release(tmp_path):
    # the mean over the 500 ns before a release takes in the current of the awake stretch
    write_short(tmp_path, short_current((150e-9, 150e-9)))
    code, figures = run_short(tmp_path, "--releases", 2, "--errors")
    assert code == 0
    assert figures["id_error_pct"] == [100.0, 100.0]
    assert figures["wake_time_ns"] == pytest.approx([1e9 * (SHORT_SLEEPS[1] - SHORT_RELEASES[0]),
                                                     1e9 * (SHORT_EDGES[-1] - SHORT_RELEASES[1])])


def test_short_sleep_that_never_slept_fails_the_rows(tmp_path):
    def first_never_sleeps(time):
        value = short_current((150e-9, 150e-9))(time)
        return np.where(time < SHORT_SLEEPS[1], CURRENT, value)

    write_short(tmp_path, first_never_sleeps)
    code, figures = run_short(tmp_path, *SHORT_OPTIONS)
    assert code == 0
    assert figures["id_error_pct"][0] == 100.0
    assert figures["id_error_pct"][1] == pytest.approx(100 * np.exp(-(1e-6 - RISE_LAG) / 150e-9), rel=2e-3)


@pytest.mark.parametrize("release", [0, 1])
def test_short_sleep_surge_is_the_peak_over_the_operating_point(tmp_path, release):
    spike = SHORT_RELEASES[release] + 100e-9
    write_short(tmp_path, short_current((150e-9, 150e-9), spike=spike))
    code, figures = run_short(tmp_path, *SHORT_OPTIONS)
    assert code == 0
    expected = [1.0, 1.0]
    expected[release] = 1.5
    assert figures["id_peak_ratio"] == pytest.approx(expected, abs=1e-4)


def test_errors_are_printed_only_when_asked(tmp_path):
    write_short(tmp_path, short_current((150e-9, 150e-9)))
    code, figures = run_short(tmp_path, "--releases", 2, "--asleep-until", 100e-9)
    assert code == 0
    assert "id_error_pct" not in figures and "id_peak_ratio" not in figures


def test_short_sleep_with_a_missing_release_fails(tmp_path):
    write_short(tmp_path, short_current((150e-9, 150e-9)))
    assert run_short(tmp_path, "--releases", 3, "--asleep-until", 100e-9, "--errors")[0] == 1


def test_short_sleep_garbled_raw_fails(tmp_path):
    path = write_short(tmp_path, short_current((150e-9, 150e-9)))
    path.write_bytes(path.read_bytes()[:-64])
    assert run_short(tmp_path, *SHORT_OPTIONS)[0] == 1
