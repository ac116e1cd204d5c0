import argparse
import math
import os
import pathlib
import sys

import numpy as np

from duflna import measure, ratings
from duflna.raw import RawError, read_plot

CENTRE = 2.4e9
BAND = (2.35e9, 2.45e9)
ELECTRON = 1.602176634e-19


def _numbers(text, form):
    parts = text.split(":")
    try:
        values = [float(part) for part in parts]
    except ValueError:
        values = []
    if len(values) != form.count(":") + 1:
        raise argparse.ArgumentTypeError(f"'{text}' is not {form}")
    return values


def _frequency_range(text):
    low, high = _numbers(text, "LOW:HIGH in Hz")
    if not 0 < low < high:
        raise argparse.ArgumentTypeError(f"'{text}' is not an increasing range")
    return low, high


def _window(text):
    start, stop = _numbers(text, "START:STOP in s")
    if not 0 <= start < stop:
        raise argparse.ArgumentTypeError(f"'{text}' has no window")
    return start, stop


def _tone(text):
    start, stop, dbm = _numbers(text, "START:STOP:DBM")
    if not 0 <= start < stop:
        raise argparse.ArgumentTypeError(f"'{text}' has no window")
    return start, stop, dbm


def _nets(text):
    nets = [net.strip() for net in text.split(",")]
    if len(nets) < 2 or not all(nets):
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of two or more names")
    return nets


def _parser():
    parser = argparse.ArgumentParser(prog="python -m duflna.post")
    modes = parser.add_subparsers(dest="mode", required=True)

    sp = modes.add_parser("sp")
    sp.add_argument("--file", default="sp.s2p")
    sp.add_argument("--freq", type=float, default=CENTRE)
    sp.add_argument("--band", type=_frequency_range, default=BAND)

    wide = modes.add_parser("sp_wide")
    wide.add_argument("--file", default="sp_wide.s2p")

    noise = modes.add_parser("noise")
    noise.add_argument("--file", default="noise.txt")
    noise.add_argument("--freq", type=float, default=CENTRE)
    noise.add_argument("--source-ohms", type=float, default=50.0)

    supply = modes.add_parser("supply")
    supply.add_argument("--low", default="supply_lo.s2p")
    supply.add_argument("--high", default="supply_hi.s2p")
    supply.add_argument("--freq", type=float, default=CENTRE)

    function = modes.add_parser("function")
    function.add_argument("--file", default="function.raw")
    function.add_argument("--vector", default="v(out)")
    function.add_argument("--freq", type=float, required=True)
    function.add_argument("--tone", type=_tone, action="append", required=True,
                          metavar="START:STOP:DBM")
    function.add_argument("--load-ohms", type=float, default=50.0)
    function.add_argument("--voltages", type=_window, metavar="START:STOP")

    voltages = modes.add_parser("voltages")
    voltages.add_argument("--file", required=True)
    voltages.add_argument("--window", type=_window, required=True, metavar="START:STOP")

    wake = modes.add_parser("wake")
    wake.add_argument("--file", default="wake.raw")
    wake.add_argument("--current", default="i(vmeter_rf)")
    wake.add_argument("--pin", default="v(drive)")
    wake.add_argument("--releases", type=int, required=True)
    wake.add_argument("--band", type=float, default=0.05)
    wake.add_argument("--ibias", default="v(xdut.xdie.ibias)")
    wake.add_argument("--hold", default="v(xdut.xdie.hold)")
    wake.add_argument("--asleep-until", type=float, metavar="SECONDS",
                      help="judge sleep by the least current from the sleep edge to this long "
                           "after the release, for sleeps shorter than the stretch before it")
    wake.add_argument("--errors", action="store_true",
                      help="also print id_error_pct and id_peak_ratio for each release")

    headroom = modes.add_parser("headroom")
    headroom.add_argument("--file", default="headroom.txt")
    headroom.add_argument("--under", required=True, metavar="PATH")
    headroom.add_argument("roles", nargs="+", metavar="NAME=GATE:DRAIN,SOURCE")

    selftest = modes.add_parser("selftest")
    selftest.add_argument("--file", default="selftest.raw")
    selftest.add_argument("--current", default="i(vtest)")
    selftest.add_argument("--idle", type=_window, required=True, metavar="START:STOP")
    selftest.add_argument("--tone", type=_tone, action="append", required=True, metavar="START:STOP:DBM")
    selftest.add_argument("--settled", type=float, default=0.002)

    selftest_dc = modes.add_parser("selftest_dc")
    selftest_dc.add_argument("--op", default="selftest_op.txt")
    selftest_dc.add_argument("--devices", default="selftest_devices.txt")
    selftest_dc.add_argument("--resistors", default="selftest_resistors.txt")
    selftest_dc.add_argument("--under", required=True, metavar="PATH")
    selftest_dc.add_argument("--reference", required=True, metavar="NAME=GATE:DRAIN,SOURCE")
    selftest_dc.add_argument("--output", required=True, metavar="NAME=GATE:DRAIN,SOURCE")
    selftest_dc.add_argument("--sense", type=_nets, required=True, metavar="NET,NET")
    selftest_dc.add_argument("--supply-current", default="i(vmeter_rf)")
    selftest_dc.add_argument("--temperature", default="@rdrive[temp]")
    selftest_dc.add_argument("--slope", type=float, required=True, metavar="N")
    selftest_dc.add_argument("--supplies", type=_nets, required=True, metavar="VECTOR,VECTOR")

    startup = modes.add_parser("startup", parents=[headroom], add_help=False)
    startup.add_argument("--leg", required=True, metavar="NAME=GATE:DRAIN,SOURCE")
    startup.add_argument("--reference", required=True, metavar="NAME=GATE:DRAIN,SOURCE")
    startup.add_argument("--ramp", dest="ramps", action="append", required=True, metavar="FILE")
    return parser


def _check_operating_point(folder):
    fallbacks = measure.op_fallbacks(os.path.join(folder, "run.log"))
    if fallbacks:
        raise measure.MeasureError("operating point did not converge directly: " + " / ".join(fallbacks))


def sp(folder, options):
    network = measure.read_touchstone(os.path.join(folder, options.file))
    return {
        "s21_db": measure.s21_db(network, options.freq),
        "s11_max_db": measure.s11_max_db(network, *options.band),
        "s12_db": measure.s12_db(network, options.freq),
    }


def sp_wide(folder, options):
    s = measure.read_touchstone(os.path.join(folder, options.file)).s
    return {
        "k_min": measure.worst(measure.rollett_k(s), "min"),
        "mu_min": measure.worst(measure.mu(s), "min"),
        "delta_max": measure.worst(np.abs(measure.delta(s)), "max"),
    }


def noise(folder, options):
    frequency, inoise = measure.read_wrdata(os.path.join(folder, options.file))
    index = measure.point(frequency, options.freq)
    return {"nf_db": float(measure.noise_figure_db(inoise[index], options.source_ohms))}


def supply(folder, options):
    low = measure.read_touchstone(os.path.join(folder, options.low))
    high = measure.read_touchstone(os.path.join(folder, options.high))
    change = measure.s21_db(high, options.freq) - measure.s21_db(low, options.freq)
    return {"ds21_db": abs(change)}


def _transient(folder, name):
    plot = read_plot(os.path.join(folder, name))
    if plot.complex or plot.scale.lower() != "time":
        raise measure.MeasureError(f"{name} holds no transient")
    return plot


# nets that carry the 2.4 GHz signal, as the benches name them
RF_NETS = ("xdut.gin", "xdut.xdie.xcore.gate", "src", "xdut.xdie.xcore.mid", "xdut.drain", "rfout")


def _device_voltages(folder, plot, window):
    subcircuits, top = ratings.parse(ratings.netlist_text(pathlib.Path(folder)))
    devices = ratings.transistors(subcircuits, top)
    worst = ratings.worst(ratings.device_peaks(plot, devices, *window), ratings.figure_names(devices, RF_NETS))
    for figure, (volts, device) in sorted(worst.items()):
        print(f"duflna.post: {figure} {volts:.4f} V on {device}", file=sys.stderr)
    return {figure: volts for figure, (volts, _) in worst.items()}


def voltages(folder, options):
    return _device_voltages(folder, _transient(folder, options.file), options.window)


def function(folder, options):
    plot = _transient(folder, options.file)
    time, value = plot[plot.scale], plot[options.vector]

    tones = sorted(options.tone, key=lambda tone: tone[2])
    levels = [tone[2] for tone in tones]
    if len(set(levels)) != len(levels):
        raise measure.MeasureError("two tones at the same level")
    gains = []
    for start, stop, dbm in tones:
        amplitude = measure.tone_amplitude(time, value, options.freq, start, stop)
        gains.append(measure.power_gain_db(amplitude, dbm, options.load_ohms))

    figures = {"gain_db": gains[0]}
    if len(gains) > 1:
        # a magnitude, so that expansion is held to the same bound as compression
        figures["compression_db"] = measure.worst(abs(measure.compression_db(gains)), "max")
    if options.voltages:
        figures.update(_device_voltages(folder, plot, options.voltages))
    return figures


# stretches that judge a release, in s: asleep before it, settled before SLEEP returns, and the
# start of the error window after it
ASLEEP = (500e-9, 10e-9)
SETTLED = (200e-9, 10e-9)
ERROR_FROM = 1e-6


def _asleep_level(time, current, sleep, release, until):
    if until is None:
        return measure.window_mean(time, current, release - ASLEEP[0], release - ASLEEP[1])
    # a short sleep: the current is still falling when SLEEP returns, since hold keeps the gate low
    inside = (time >= sleep) & (time <= release + until)
    if not np.any(inside):
        raise measure.MeasureError(f"no points from {1e6 * sleep:.4g} us to {1e6 * (release + until):.4g} us")
    return float(np.min(current[inside]))


def _release(time, current, sleep, release, end, op_current, options):
    """Settled value and time to settle after one release, or None with the reason for a release
    that does not count."""
    asleep = _asleep_level(time, current, sleep, release, options.asleep_until)
    settled = measure.window_mean(time, current, end - SETTLED[0], end - SETTLED[1])
    if not abs(asleep) < 0.01 * abs(settled):
        return None, f"{1e3 * asleep:.4g} mA asleep, against {1e3 * settled:.4g} mA settled"
    if not abs(settled - op_current) < 0.02 * abs(op_current):
        return None, f"settled at {1e3 * settled:.4g} mA, operating point {1e3 * op_current:.4g} mA"
    try:
        settling = measure.settling_time(time, current, release, end, settled, options.band)
    except measure.MeasureError as error:
        return None, str(error)
    if release + settling > end - SETTLED[0]:
        return None, "still outside the band where its settled value is taken"
    return (settled, settling), None


def _error_pct(time, current, release, end, settled):
    """Largest departure from the settled value, from ERROR_FROM after the release, in percent."""
    start, stop = release + ERROR_FROM, end - SETTLED[1]
    if not start < stop:
        raise measure.MeasureError(f"release at {1e6 * release:.4g} us is awake for under {1e6 * ERROR_FROM:g} us")
    inside = (time > start) & (time < stop)
    values = np.concatenate((np.interp([start, stop], time, current), current[inside]))
    return float(100 * np.max(np.abs(values - settled)) / abs(settled))


def _held_peak(time, ibias, hold, start, end):
    """Highest ibias from START to END while hold is above half of its swing."""
    level = (np.max(hold) + np.min(hold)) / 2
    inside = (time >= start) & (time < end) & (hold > level)
    if not np.any(inside):
        raise measure.MeasureError(f"hold is never high from {1e6 * start:.4g} to {1e6 * end:.4g} us")
    return float(np.max(ibias[inside]))


def wake(folder, options):
    path = os.path.join(folder, options.file)
    op_current = float(np.real(read_plot(path, "operating point")[options.current][0]))
    plot = read_plot(path, "transient")
    time, current, pin = np.real(plot[plot.scale]), np.real(plot[options.current]), np.real(plot[options.pin])
    ibias, hold = np.real(plot[options.ibias]), np.real(plot[options.hold])

    level = (np.max(pin) + np.min(pin)) / 2
    releases = measure.crossings(time, pin, level, "fall")
    sleeps = measure.crossings(time, pin, level, "rise")
    if len(releases) != options.releases:
        raise measure.MeasureError(f"{options.pin} falls {len(releases)} times, expected {options.releases}")

    # a release that never slept, never reached its operating point or did not settle before
    # SLEEP returned is given its whole awake stretch and a 100% error, which the rows must not allow
    # the wake deck prints its own error and surge, so only --errors adds them here
    names = ["wake_time_ns", "ibias_hold_peak_v"] + (["id_error_pct", "id_peak_ratio"] if options.errors else [])
    figures = {name: [] for name in names}
    for release in releases:
        sleep = max([edge for edge in sleeps if edge < release], default=time[0])
        end = min([edge for edge in sleeps if edge > release], default=time[-1])
        judged, reason = _release(time, current, sleep, release, end, op_current, options)
        if judged is None:
            settling, error = end - release, 100.0
            print(f"duflna.post: release at {1e6 * release:.4g} us does not count, {reason}", file=sys.stderr)
        else:
            settled, settling = judged
        figures["wake_time_ns"].append(1e9 * settling)
        figures["ibias_hold_peak_v"].append(_held_peak(time, ibias, hold, release, end))
        if options.errors:
            if judged is not None:
                error = _error_pct(time, current, release, end, settled)
            inside = (time >= release) & (time <= end)
            figures["id_error_pct"].append(error)
            figures["id_peak_ratio"].append(float(np.max(current[inside]) / op_current))
    return figures


def headroom(folder, options):
    _check_operating_point(folder)
    devices = measure.read_show(os.path.join(folder, options.file))
    subcircuits, top = ratings.parse(ratings.netlist_text(pathlib.Path(folder)))
    _, instances = ratings.subcircuit_at(subcircuits, top, options.under)
    margins = []
    for role, units in ratings.instances_by_role(instances, options.roles).items():
        picked = measure.pick_devices(devices, options.under, [instance for instance, _ in units])
        margin = min(measure.saturation_margin(picked[instance], reversed_unit) for instance, reversed_unit in units)
        print(f"duflna.post: {role} in {options.under} ({len(units)} units) {1e3 * margin:.1f} mV beyond Vdsat",
              file=sys.stderr)
        margins.append(margin)
    return {"vdsat_margin_mv": 1e3 * measure.worst(margins, "min")}


def _role_current(devices, under, units):
    currents = []
    for instance, parameters in measure.pick_devices(devices, under, [unit for unit, _ in units]).items():
        value = parameters.get("id")
        if not isinstance(value, float) or not math.isfinite(value):
            raise measure.MeasureError(f"{under}.{instance} has no drain current")
        currents.append(abs(value))
    return sum(currents)


def startup(folder, options):
    """Headroom at the operating point, and the start-up leg's current over the reference
    diode's at the end of each supply ramp, from show after each transient."""
    figures = headroom(folder, options)
    subcircuits, top = ratings.parse(ratings.netlist_text(pathlib.Path(folder)))
    _, instances = ratings.subcircuit_at(subcircuits, top, options.under)
    roles = ratings.instances_by_role(instances, [options.leg, options.reference])
    leg, reference = (roles[ratings.parse_role(role)[0]] for role in (options.leg, options.reference))
    shares = []
    for name in options.ramps:
        devices = measure.read_show(os.path.join(folder, name))
        diode = _role_current(devices, options.under, reference)
        if diode <= 0:
            raise measure.MeasureError(f"{name}: the reference diode carries no current")
        shares.append(100 * _role_current(devices, options.under, leg) / diode)
    figures["leg_pct"] = shares
    return figures


def selftest(folder, options):
    """Mean current into the test pin over the settled end of each level: no tone, then the tones.

    The tester forces the pin and reads the current that leaves its source into the pin, so the
    reading is minus the source's current. A window whose halves differ by more than SETTLED of
    the reading is not vouched for.
    """
    plot = _transient(folder, options.file)
    time, current = plot[plot.scale], -np.real(plot[options.current])
    tones = sorted(options.tone, key=lambda tone: tone[2])
    if len({tone[2] for tone in tones}) != len(tones):
        raise measure.MeasureError("two tones at the same level")

    def reading(start, stop, label):
        middle = (start + stop) / 2
        value = measure.window_mean(time, current, start, stop)
        early = measure.window_mean(time, current, start, middle)
        late = measure.window_mean(time, current, middle, stop)
        if not value > 0:
            raise measure.MeasureError(f"{label}: {1e9 * value:.4g} nA, no current into the pin")
        if abs(late - early) > options.settled * value:
            raise measure.MeasureError(f"{label}: not settled, {1e9 * early:.6g} nA then {1e9 * late:.6g} nA")
        print(f"duflna.post: {label} {1e9 * value:.6g} nA", file=sys.stderr)
        return value

    idle = reading(*options.idle, "no tone")
    levels = [reading(start, stop, f"{dbm:g} dBm") for start, stop, dbm in tones]
    figures = {"reading_idle_na": 1e9 * idle, "reading_high_na": 1e9 * levels[-1],
               "tone_ratio": levels[-1] / idle}
    if len(levels) > 1:
        figures["reading_low_na"] = 1e9 * levels[-2]
        figures["level_ratio"] = levels[-1] / levels[-2]
    return figures


def selftest_dc(folder, options):
    """The supply-current sensor's current ratio against exp(I_DD R / (n UT)), and the block's
    supply power, from the operating point.

    The pair is found by its roles under the block, the sense resistor by its two nets, and the
    block's supply current as the channel currents of its transistors on the supply nets.
    """
    _check_operating_point(folder)
    names = [options.supply_current, options.temperature] + options.supplies
    values = measure.read_printed(os.path.join(folder, options.op), names)
    devices = measure.read_show(os.path.join(folder, options.devices))
    resistors = measure.read_show(os.path.join(folder, options.resistors))
    subcircuits, top = ratings.parse(ratings.netlist_text(pathlib.Path(folder)))
    _, instances = ratings.subcircuit_at(subcircuits, top, options.under)

    roles = ratings.instances_by_role(instances, [options.reference, options.output])
    reference, output = (_role_current(devices, options.under, roles[ratings.parse_role(role)[0]])
                         for role in (options.reference, options.output))
    if reference <= 0:
        raise measure.MeasureError("the sensor's reference side carries no current")
    sense = ratings.resistors_between(instances, *options.sense)
    if len(sense) != 1:
        raise measure.MeasureError(f"{len(sense)} resistors between {' and '.join(options.sense)}")
    ohms = sum(measure.element_values(resistors, options.under, sense[0], "resistance"))
    supply_current = abs(values[options.supply_current])
    kelvin = values[options.temperature] + 273.15
    thermal_v = measure.BOLTZMANN * kelvin / ELECTRON
    expected = math.exp(supply_current * ohms / (options.slope * thermal_v))
    ratio = output / reference

    # the block's own current from each supply net, as its transistors' channels draw it
    supplies = {name[2:-1].lower(): values[name] for name in options.supplies
                if name.lower().startswith("v(") and name.endswith(")")}
    if len(supplies) != len(options.supplies):
        raise measure.MeasureError("supplies are given as node voltages v(NET)")
    prefix = options.under.lower() + "."
    inside = [(name[len(prefix):], terminals) for name, _, terminals in ratings.transistors(subcircuits, top)
              if name.startswith(prefix) and "." not in name[len(prefix):]]
    picked = measure.pick_devices(devices, options.under, [instance for instance, _ in inside])
    power = 0.0
    for instance, (drain, _, source, _) in inside:
        for net in {drain, source}.intersection(supplies):
            current = picked[instance].get("id")
            if not isinstance(current, float) or not math.isfinite(current):
                raise measure.MeasureError(f"{options.under}.{instance} has no drain current")
            power += abs(current) * supplies[net]
    print(f"duflna.post: sensor {1e9 * output:.4g} nA over {1e9 * reference:.4g} nA, {1e3 * supply_current:.4g} mA "
          f"through {ohms:.4g} ohm at {kelvin - 273.15:.4g} C", file=sys.stderr)
    return {
        "sensor_ratio": ratio,
        "sensor_expected": expected,
        "sensor_deviation_pct": 100 * (ratio / expected - 1),
        "i_dd_ma": 1e3 * supply_current,
        "r_sense_ohm": ohms,
        "power_uw": 1e6 * power,
    }


MODES = {"sp": sp, "sp_wide": sp_wide, "noise": noise, "supply": supply, "function": function,
         "voltages": voltages, "wake": wake, "headroom": headroom, "startup": startup,
         "selftest": selftest, "selftest_dc": selftest_dc}
AC_MODES = ("sp", "sp_wide", "noise", "supply")


def main(arguments=None):
    options = _parser().parse_args(arguments)
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise measure.MeasureError("SIGNOFF_DIR is not set")
        if not os.path.isdir(folder):
            raise measure.MeasureError(f"{folder} is not a folder")
        if options.mode in AC_MODES:
            _check_operating_point(folder)
        figures = MODES[options.mode](folder, options)
        figures = {name: value if isinstance(value, list) else [value] for name, value in figures.items()}
        for name, values in figures.items():
            if not values or not all(math.isfinite(value) for value in values):
                raise measure.MeasureError(f"{name} is missing or not finite")
    except (measure.MeasureError, RawError, OSError, ValueError) as error:
        # an '=' in a message would be read as a figure
        print(f"duflna.post {options.mode}: {error}".replace("=", ":"), file=sys.stderr)
        return 1

    for name, values in figures.items():
        for value in values:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
