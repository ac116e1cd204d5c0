import os
import re
import warnings

import numpy as np
import skrf

BOLTZMANN = 1.380649e-23
T0 = 290.0

OP_FALLBACK = re.compile(
    r"gmin stepping|source stepping|transient op|operating point (could not|failed)|solution failed",
    re.IGNORECASE)


class MeasureError(ValueError):
    pass


def _finite(name, value):
    value = np.asarray(value)
    if value.size == 0 or not np.all(np.isfinite(value)):
        raise MeasureError(f"{name} is empty, NaN or infinite")
    return value


# touchstone

def read_touchstone(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        options = [line.split() for line in handle if line.lstrip().startswith("#")]
    if len(options) != 1:
        raise MeasureError(f"{path}: needs exactly one option line, has {len(options)}")
    words = [word.lower() for word in options[0][1:]]
    if "s" not in words or "r" not in words:
        raise MeasureError(f"{path}: option line '{' '.join(options[0])}' is not S-parameters")

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error", UserWarning)
            warnings.simplefilter("error", RuntimeWarning)
            network = skrf.Network(path)
    except Exception as error:
        raise MeasureError(f"{path}: unreadable Touchstone ({type(error).__name__}: {error})") from None

    if network.nports != 2:
        raise MeasureError(f"{path}: {network.nports} ports, expected 2")
    if not np.allclose(network.z0, 50):
        raise MeasureError(f"{path}: reference impedance is not 50 ohm")
    _finite(f"{path} frequency", network.f)
    _finite(f"{path} S-parameters", network.s)
    if len(network.f) > 1 and np.any(np.diff(network.f) <= 0):
        raise MeasureError(f"{path}: frequencies do not increase")
    return network


def point(frequencies, target, tolerance=1e-6):
    frequencies = np.asarray(frequencies)
    index = int(np.argmin(np.abs(frequencies - target)))
    if abs(frequencies[index] - target) > tolerance * target:
        raise MeasureError(f"no point at {target:g} Hz (nearest {frequencies[index]:g} Hz)")
    return index


def band(frequencies, low, high, tolerance=1e-6):
    frequencies = np.asarray(frequencies)
    slack = tolerance * high
    if frequencies[0] > low + slack or frequencies[-1] < high - slack:
        raise MeasureError(
            f"file covers {frequencies[0]:g} to {frequencies[-1]:g} Hz, not {low:g} to {high:g} Hz")
    inside = np.flatnonzero((frequencies >= low - slack) & (frequencies <= high + slack))
    if len(inside) < 2:
        raise MeasureError(f"fewer than two points from {low:g} to {high:g} Hz")
    return inside


def db20(value):
    magnitude = np.abs(_finite("magnitude", value))
    if np.any(magnitude == 0):
        raise MeasureError("zero magnitude has no dB value")
    return 20 * np.log10(magnitude)


def s21_db(network, frequency):
    return float(db20(network.s[point(network.f, frequency), 1, 0]))


def s12_db(network, frequency):
    return float(db20(network.s[point(network.f, frequency), 0, 1]))


def s11_max_db(network, low, high):
    return float(np.max(db20(network.s[band(network.f, low, high), 0, 0])))


# stability

def delta(s):
    s = np.asarray(s)
    return s[..., 0, 0] * s[..., 1, 1] - s[..., 0, 1] * s[..., 1, 0]


def rollett_k(s):
    s = np.asarray(s)
    loop = np.abs(s[..., 0, 1] * s[..., 1, 0])
    if np.any(loop == 0):
        raise MeasureError("S12 S21 is zero, so K is undefined")
    return (1 - np.abs(s[..., 0, 0]) ** 2 - np.abs(s[..., 1, 1]) ** 2 + np.abs(delta(s)) ** 2) / (2 * loop)


def mu(s):
    # edwards-sinsky, load side: above 1 alone means unconditionally stable
    s = np.asarray(s)
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta(s) * np.conj(s11)) + np.abs(s12 * s21))


# noise

def read_wrdata(path, columns=2):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != columns:
                raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {columns}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
    if not rows:
        raise MeasureError(f"{path}: no data")
    data = _finite(path, np.array(rows))
    if len(data) > 1 and np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: frequencies do not increase")
    return data.T


def noise_figure_db(inoise, source_ohms=50.0):
    # inoise includes the source resistor, which the bench must hold at T0
    inoise = _finite("inoise", inoise)
    if np.any(inoise <= 0):
        raise MeasureError("inoise is not positive")
    return 10 * np.log10(inoise ** 2 / (4 * BOLTZMANN * T0 * source_ohms))


# tones

def _window(time, value, start, stop, period):
    time = _finite("time", time)
    value = _finite("waveform", value)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasureError("time and waveform differ in shape")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside {time[0]:g} to {time[-1]:g} s")
    periods = np.floor((stop - start) / period * (1 + 1e-9))
    if periods < 1:
        raise MeasureError(f"window {start:g} to {stop:g} s is shorter than one period")
    stop = start + periods * period

    # interpolated end points make the fit span exactly whole periods
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return t, v


def fit_tones(time, value, frequencies, start, stop, period=None):
    # peak phasors on absolute time: value ~ dc + sum(Re(phasor exp(j 2 pi f t)))
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if np.any(frequencies <= 0):
        raise MeasureError("tone frequencies must be positive")
    if period is None:
        period = 1 / np.min(frequencies)
    t, v = _window(time, value, start, stop, period)

    largest_step = np.max(np.diff(t))
    if largest_step > 0.25 / np.max(frequencies):
        raise MeasureError(
            f"time step up to {largest_step:g} s, too coarse for {np.max(frequencies):g} Hz")

    # trapezoid weights, because ngspice crowds points at edges and an
    # unweighted fit over-counts those stretches of the waveform
    step = np.diff(t)
    weight = np.sqrt(np.concatenate(([step[0]], step[:-1] + step[1:], [step[-1]])) / 2)

    columns = [np.ones_like(t)]
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * (t - t[0])
        columns += [np.cos(phase), np.sin(phase)]
    basis = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(basis * weight[:, None], v * weight, rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError("tone fit is singular")

    offset = np.exp(-2j * np.pi * frequencies * t[0])
    phasors = (solution[1::2] - 1j * solution[2::2]) * offset
    return float(solution[0]), phasors


def tone_amplitude(time, value, frequency, start, stop):
    _, phasors = fit_tones(time, value, [frequency], start, stop)
    return float(np.abs(phasors[0]))


def available_power_w(dbm):
    return 1e-3 * 10 ** (dbm / 10)


def power_gain_db(amplitude, dbm, load_ohms=50.0):
    if not amplitude > 0:
        raise MeasureError("tone amplitude is zero")
    return float(10 * np.log10(amplitude ** 2 / (2 * load_ohms) / available_power_w(dbm)))


def compression_db(gains):
    # gains in order of rising level
    gains = _finite("gains", gains)
    if len(gains) < 2:
        raise MeasureError("compression needs two levels")
    return gains[0] - gains[1:]


def input_p1db_dbm(levels_dbm, gains_db, drop_db=1.0):
    # first level at which the gain lies drop_db below its value at the lowest level,
    # interpolated linearly between the two levels around it
    levels = _finite("levels", np.asarray(levels_dbm, dtype=float))
    gains = _finite("gains", np.asarray(gains_db, dtype=float))
    if levels.shape != gains.shape or levels.ndim != 1 or len(levels) < 2:
        raise MeasureError("levels and gains need the same length, two or more")
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("levels do not increase")
    if not drop_db > 0:
        raise MeasureError("the gain drop must be positive")
    fall = gains[0] - gains
    beyond = np.flatnonzero(fall >= drop_db)
    if len(beyond) == 0:
        raise MeasureError(f"gain falls at most {np.max(fall):.2f} dB up to {levels[-1]:g} dBm")
    index = beyond[0]
    fraction = (drop_db - fall[index - 1]) / (fall[index] - fall[index - 1])
    return float(levels[index - 1] + fraction * (levels[index] - levels[index - 1]))


def _relative_sidebands(time, value, carrier, modulation, start, stop):
    # lower and upper sideband phasors over the carrier's
    if not 0 < modulation < carrier:
        raise MeasureError("modulation frequency must lie between zero and the carrier")
    frequencies = [carrier, carrier - modulation, carrier + modulation]
    _, (centre, lower, upper) = fit_tones(time, value, frequencies, start, stop, period=1 / modulation)
    if centre == 0:
        raise MeasureError("no carrier")
    return lower / centre, upper / centre


def am_sidebands(time, value, carrier, modulation, start, stop):
    # phase modulation cancels in the index because its sidebands are in antiphase
    lower, upper = _relative_sidebands(time, value, carrier, modulation, start, stop)
    index = float(np.abs(upper + np.conj(lower)))
    sideband = float(np.max(db20([upper, lower])))
    return index, sideband


def sidebands_dbc(time, value, carrier, modulation, start, stop):
    lower, upper = _relative_sidebands(time, value, carrier, modulation, start, stop)
    lower_dbc, upper_dbc = db20([lower, upper])
    return float(lower_dbc), float(upper_dbc)


# settling

def _waveform(time, value):
    time = _finite("time", time)
    value = _finite("waveform", value)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("time and waveform differ in shape")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value


def crossings(time, value, level, direction):
    """Times at which VALUE passes LEVEL going DIRECTION (rise or fall), interpolated."""
    time, value = _waveform(time, value)
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction must be rise or fall, not {direction}")
    above = value > level
    if direction == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window_mean(time, value, start, stop):
    time, value = _waveform(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def settling_time(time, value, start, stop, final, tolerance=0.05):
    """Time from START until VALUE enters, and stays up to STOP, within TOLERANCE of FINAL."""
    time, value = _waveform(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside {time[0]:g} to {time[-1]:g} s")
    if not final:
        raise MeasureError("the settled value is zero")
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], value[inside]
    if len(t) < 2:
        raise MeasureError(f"fewer than two points from {start:g} to {stop:g} s")

    half_band = tolerance * abs(final)
    outside = np.abs(v - final) > half_band
    if outside[-1]:
        raise MeasureError(f"not within {100 * tolerance:g}% of {final:g} at {stop:g} s")
    if not np.any(outside):
        return 0.0

    # last exit, interpolated onto the edge of the band
    last = np.flatnonzero(outside)[-1]
    edge = final + np.sign(v[last] - final) * half_band
    fraction = (edge - v[last]) / (v[last + 1] - v[last])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


# device operating points

def read_show(path):
    """Parameters of every device in the output of ngspice's show with altshow set,
    as {device: {parameter: value}}, with None where the device has no such parameter."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    devices, current = {}, None
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if not line[0].isspace() and len(words) == 1 and words[0].endswith(":"):
                name = words[0][:-1].lower()
                if name in devices:
                    raise MeasureError(f"{path}:{number}: {name} is listed twice")
                current = devices[name] = {}
                continue
            if current is None:
                raise MeasureError(f"{path}:{number}: parameter before any device")
            if len(words) == 3 and words[1] == "=":
                current[words[0].lower()] = words[2]
                continue
            if len(words) != 2:
                raise MeasureError(f"{path}:{number}: unreadable line '{line.strip()}'")
            if set(words[1]) == {"?"}:
                current[words[0].lower()] = None
                continue
            try:
                current[words[0].lower()] = float(words[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: '{words[1]}' is not a number") from None
    if not devices:
        raise MeasureError(f"{path}: no device")
    return devices


def pick_devices(devices, path, instances):
    """The device inside each of INSTANCES under the instance PATH, whatever its model.

    A kit transistor is a subcircuit around one element named after its model, so the
    instance xdut.xdie.xbias.xp_bias appears as m.xdut.xdie.xbias.xp_bias.msky130_fd_pr__pfet_01v8_lvt.
    """
    picked = {}
    for instance in instances:
        prefix = f"m.{path}.{instance}.".lower()
        names = [name for name in devices
                 if name.startswith(prefix) and "." not in name[len(prefix):]]
        if len(names) != 1:
            found = ", ".join(names) or "none"
            raise MeasureError(f"{path}.{instance}: needs exactly one transistor, found {found}")
        picked[instance] = devices[names[0]]
    return picked


def element_values(devices, path, instance, parameter, kind="r"):
    """PARAMETER of every element of KIND inside the instance PATH.INSTANCE, at any depth: a kit
    resistor is one element (res_generic_po) or a head and a body in series (res_high_po)."""
    prefix = f"{kind}.{path}.{instance}.".lower()
    names = sorted(name for name in devices if name.startswith(prefix))
    if not names:
        raise MeasureError(f"{path}.{instance}: no element of kind {kind}")
    values = [devices[name].get(parameter) for name in names]
    if any(not isinstance(value, float) or not np.isfinite(value) for value in values):
        raise MeasureError(f"{path}.{instance}: {parameter} is not given for every element")
    return values


def read_printed(path, names):
    """Values printed as 'name = number' by ngspice's print, every one of NAMES exactly once."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    wanted, found = {name.lower() for name in names}, {}
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            name, equals, word = line.strip().partition(" = ")
            name = name.strip().lower()
            if not equals or name not in wanted:
                continue
            if name in found:
                raise MeasureError(f"{path}:{number}: {name} printed twice")
            try:
                found[name] = float(word.split()[0])
            except (ValueError, IndexError):
                raise MeasureError(f"{path}:{number}: '{word}' is not a number for {name}") from None
            if not np.isfinite(found[name]):
                raise MeasureError(f"{path}:{number}: {name} is not finite")
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasureError(f"{path}: {len(missing)} values missing, first {missing[0]}")
    return {name: found[name.lower()] for name in names}


def saturation_margin(parameters, reversed_unit=False):
    """Vds beyond Vdsat. ngspice reports vds and vdsat of either polarity as positive in forward
    operation, so a device that works reversed comes out negative. A unit drawn with drain and
    source the other way round from its role is reversed_unit, and its vds is read with the
    sign turned."""
    values = [parameters.get(name) for name in ("vds", "vdsat")]
    if any(not isinstance(value, float) or not np.isfinite(value) for value in values):
        raise MeasureError(f"vds and vdsat are not both given ({values})")
    vds, vdsat = values
    return (-vds if reversed_unit else vds) - vdsat


def modulation_indices(time, value, carrier, modulation, start, stop):
    """AM and PM phasors on the modulation: the carrier is (1 + Re(am e^jwt)) e^(j Re(pm e^jwt)).

    Their magnitudes are the AM index and the PM index in radians, and their angles are taken
    against cos(wt) on absolute time, so two runs that start their ripple alike can be compared.
    """
    lower, upper = _relative_sidebands(time, value, carrier, modulation, start, stop)
    return sidebands_to_modulation(lower, upper)


def sidebands_to_modulation(lower, upper):
    # the upper sideband is (am + j pm) / 2 and the lower one conj(am - j pm) / 2
    lower, upper = complex(_finite("lower sideband", lower)), complex(_finite("upper sideband", upper))
    return upper + np.conj(lower), (upper - np.conj(lower)) / 1j


# worst case

def worst(values, bound):
    # the least result for a min bound, the greatest for a max bound
    values = _finite("values", np.asarray(values, dtype=float))
    if bound == "min":
        return float(np.min(values))
    if bound == "max":
        return float(np.max(values))
    raise MeasureError(f"bound must be min or max, not {bound}")


# run log

def op_fallbacks(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        return [line.strip() for line in handle if OP_FALLBACK.search(line)]
