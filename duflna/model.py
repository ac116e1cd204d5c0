import math
import re

import numpy as np
import skrf
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
T0 = 290.0
CENTRE = 2.4e9
Z0 = 50.0

# package nets that the model keeps; the vdd and sleep wires feed nodes at ac ground
PACKAGE_NETS = {"vss", "rfin", "src", "gndrf", "rfout", "vddrf", "test"}
BOARD_NETS = {"in", "out"}
# the vddrf pad reaches the tank's decoupled node, the model's vddrf, through the sense resistor
PAD_NODES = {"vddrf": "vddrf_pad"}

# nets of lna_core that the model keeps; the rest are bias nets at ac ground, taken as vss
CORE_NETS = {"gin", "gate", "src", "mid", "drain", "vcas", "vddrf", "gndrf", "rfout", "vss"}


class ModelError(ValueError):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise ModelError(f"'{text}' is not a SPICE number")
    scale = {None: 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15}[match.group(2)]
    return float(match.group(1)) * scale


def read_values(path, names):
    """Values printed as 'name = number' in a simulator log, every one of NAMES exactly once."""
    try:
        with open(path, errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    wanted = set(names)
    found = {}
    for number, line in enumerate(lines, 1):
        name, equals, word = line.strip().partition(" = ")
        if not equals or name not in wanted:
            continue
        if name in found:
            raise ModelError(f"{path}:{number}: {name} printed twice")
        try:
            value = float(word)
        except ValueError:
            raise ModelError(f"{path}:{number}: '{word}' is not a number for {name}") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number}: {name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{path}: {len(missing)} values missing, first {missing[0]}")
    return found


# circuit

class Circuit:
    """Linear circuit on named nodes, solved by nodal analysis; node "0" is ground."""

    def __init__(self, kelvin):
        self.kelvin = kelvin
        self.nodes = []
        self.elements = []

    def node(self, name):
        if name == "0":
            return None
        if name not in self.nodes:
            self.nodes.append(name)
        return self.nodes.index(name)

    def resistor(self, a, b, ohms):
        if not ohms > 0:
            raise ModelError(f"resistor {a}-{b} of {ohms} ohm")
        ends = [(self.node(a), 1), (self.node(b), -1)]
        noise = 4 * BOLTZMANN * self.kelvin / ohms
        self.elements.append(lambda omega: ([(ends, 1 / ohms)], [(dict(ends), noise)]))

    def capacitor(self, a, b, farads):
        ends = [(self.node(a), 1), (self.node(b), -1)]
        self.elements.append(lambda omega: ([(ends, 1j * omega * farads)], []))

    def inductors(self, branches, coupling=None):
        """Coupled lossy inductors: branches of (a, b, henries, q at 2.4 GHz); loss rises as sqrt(f)."""
        coupling = coupling or {}
        count = len(branches)
        ends = [(self.node(a), self.node(b)) for a, b, _, _ in branches]
        inductance = np.diag([henries for _, _, henries, _ in branches]).astype(float)
        for (first, second), k in coupling.items():
            mutual = k * math.sqrt(inductance[first, first] * inductance[second, second])
            inductance[first, second] = inductance[second, first] = mutual
        resistance_24 = np.array([2 * math.pi * CENTRE * henries / q for _, _, henries, q in branches])

        def element(omega):
            resistance = resistance_24 * math.sqrt(omega / (2 * math.pi * CENTRE))
            admittance = np.linalg.inv(np.diag(resistance) + 1j * omega * inductance)
            stamps, sources = [], []
            for i in range(count):
                for j in range(count):
                    a_i, b_i = ends[i]
                    a_j, b_j = ends[j]
                    stamps.append(([(a_i, 1), (b_i, -1)], admittance[i, j], [(a_j, 1), (b_j, -1)]))
            for j in range(count):
                # a series voltage in branch j drives branch currents admittance[:, j]
                injection = {}
                for i in range(count):
                    a_i, b_i = ends[i]
                    injection[a_i] = injection.get(a_i, 0) + admittance[i, j]
                    injection[b_i] = injection.get(b_i, 0) - admittance[i, j]
                sources.append((injection, 4 * BOLTZMANN * self.kelvin * resistance[j]))
            return stamps, sources
        self.elements.append(element)

    def device(self, nets, device, gate_ohms=0.0):
        """A MOS device's small-signal admittance on nets (drain, gate, source, body)."""
        drain, gate, source, body = nets
        if gate_ohms > 0:
            inner = f"{gate}_{drain}_inner"
            self.resistor(gate, inner, gate_ohms)
            gate = inner
        index = [self.node(net) for net in (drain, gate, source, body)]
        noise = 4 * BOLTZMANN * self.kelvin * device.gamma * device.gm

        def element(omega):
            matrix = device.admittance(omega)
            stamps = [([(index[row], 1)], matrix[row, column], [(index[column], 1)])
                      for row in range(4) for column in range(4)]
            return stamps, [({index[0]: 1, index[2]: -1}, noise)]
        self.elements.append(element)

    def assemble(self, omega):
        size = len(self.nodes)
        matrix = np.zeros((size, size), dtype=complex)
        sources = []
        for element in self.elements:
            stamps, noise = element(omega)
            for stamp in stamps:
                if len(stamp) == 2:
                    # two-terminal admittance
                    ends, value = stamp
                    rows = columns = ends
                else:
                    rows, value, columns = stamp
                for row, row_sign in rows:
                    for column, column_sign in columns:
                        if row is not None and column is not None:
                            matrix[row, column] += row_sign * column_sign * value
            sources += noise
        return matrix, sources


def two_port(circuit, frequency, ports=("in", "out")):
    """S-parameters in Z0 between two nodes and ground, by reducing every other node."""
    matrix, _ = circuit.assemble(2 * math.pi * frequency)
    port = [circuit.nodes.index(name) for name in ports]
    inner = [index for index in range(len(circuit.nodes)) if index not in port]
    y_pp = matrix[np.ix_(port, port)]
    y_pi = matrix[np.ix_(port, inner)]
    y_ip = matrix[np.ix_(inner, port)]
    y_ii = matrix[np.ix_(inner, inner)]
    reduced = y_pp - y_pi @ np.linalg.solve(y_ii, y_ip)
    return skrf.network.y2s(reduced[None], z0=Z0)[0]


def terminated(circuit, frequency, ports=("in", "out")):
    """Nodal matrix and noise sources with Z0 on both ports, and the two port nodes."""
    matrix, sources = circuit.assemble(2 * math.pi * frequency)
    source, load = (circuit.nodes.index(name) for name in ports)
    matrix[source, source] += 1 / Z0
    matrix[load, load] += 1 / Z0
    return matrix, sources, source, load


def noise_figure_db(circuit, frequency, ports=("in", "out")):
    """NF with a Z0 source at T0 on the first port and a noiseless Z0 load on the second."""
    matrix, sources, source, load = terminated(circuit, frequency, ports)
    unit = np.zeros(len(circuit.nodes))
    unit[load] = 1
    transfer = np.linalg.solve(matrix.T, unit)

    def output(injection):
        return abs(sum(coefficient * transfer[node] for node, coefficient in injection.items()
                       if node is not None)) ** 2

    from_source = output({source: 1}) * 4 * BOLTZMANN * T0 / Z0
    total = from_source + sum(output(injection) * psd for injection, psd in sources)
    return 10 * math.log10(total / from_source)


# transistors

class Device:
    """Small-signal MOS in its physical orientation: currents and the charge matrix over (d, g, s, b)."""

    def __init__(self, gm, gds, gmbs, capacitance, gamma=1.0):
        self.gm, self.gds, self.gmbs = gm, gds, gmbs
        self.capacitance = np.asarray(capacitance, dtype=float)
        self.gamma = gamma

    def admittance(self, omega):
        # id = gm vgs + gds vds + gmbs vbs, taken into the drain and out of the source
        slope = np.array([self.gds, self.gm, -(self.gm + self.gds + self.gmbs), self.gmbs])
        conductance = np.zeros((4, 4))
        conductance[0], conductance[2] = slope, -slope
        return conductance + 1j * omega * self.capacitance

    def __add__(self, other):
        # parallel fingers on the same nets
        gm = self.gm + other.gm
        gamma = (self.gamma * self.gm + other.gamma * other.gm) / gm if gm else self.gamma
        return Device(gm, self.gds + other.gds, self.gmbs + other.gmbs, self.capacitance + other.capacitance, gamma)

    def cgs(self):
        return -self.capacitance[1, 2]

    def cgd(self):
        return -self.capacitance[1, 0]

    def cdb(self):
        return -self.capacitance[0, 3]


# dQ(row)/dV(column) over drain, gate, source and body
INTRINSIC = ["cdd", "cdg", "cds", "cdb", "cgd", "cgg", "cgs", "cgb",
             "csd", "csg", "css", "csb", "cbd", "cbg", "cbs", "cbb"]
FINGER_VALUES = ["gm", "gds", "gmbs", "vds", "capbd", "capbs", "cgso", "cgdo", "cgbo"] + INTRINSIC


def finger(values, reversed_channel):
    """One finger from ngspice's BSIM4 values, which give gm and the intrinsic charge matrix for
    the physical source and drain, and the junctions and overlaps for the named terminals."""
    capacitance = np.array([values[name] for name in INTRINSIC]).reshape(4, 4)
    junction_drain, junction_source = values["capbd"], values["capbs"]
    overlap_drain, overlap_source = values["cgdo"], values["cgso"]
    if reversed_channel:
        junction_drain, junction_source = junction_source, junction_drain
        overlap_drain, overlap_source = overlap_source, overlap_drain
    for (a, b), farads in {(0, 3): junction_drain, (2, 3): junction_source, (1, 0): overlap_drain,
                           (1, 2): overlap_source, (1, 3): values["cgbo"]}.items():
        capacitance[a, a] += farads
        capacitance[b, b] += farads
        capacitance[a, b] -= farads
        capacitance[b, a] -= farads
    return Device(values["gm"], values["gds"], values["gmbs"], capacitance)


# package

def package(text):
    """Wires, couplings and pads of the package deck that reach the model's nets.

    Wires are (name, board end, die end, henries at 2.4 GHz, q at 2.4 GHz), couplings map a pair of
    wire names to k, and pads map a die net to its capacitance.
    """
    lines = re.sub(r"\n\+", " ", text).splitlines()
    body = []
    inside = False
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", "package"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and not words[0].startswith("*"):
            body.append(words)
    if not body:
        raise ModelError("no package subcircuit")

    params = {words[1]: spice_number(words[3]) for words in body if words[0] == ".param" and len(words) == 4}
    for name in ("lmm", "qw"):
        if name not in params:
            raise ModelError(f"the package has no parameter {name}")

    # each wire is a series inductor and its skin loss, which together give length * lmm at 2.4 GHz
    inductors, die_ends = {}, {}
    for words in body:
        name = words[0].lower()
        if name.startswith("l"):
            length = re.fullmatch(r"\{([0-9.]+)\*lmm\*\(1-0\.730/qw\)\}", words[3])
            if not length:
                raise ModelError(f"wire {name} has an unread length '{words[3]}'")
            inductors[name] = (words[1], words[2], float(length.group(1)) * params["lmm"])
        elif name.startswith("x") and words[3:4] == ["bondwire_loss"]:
            die_ends[words[1]] = words[2]
    wires = []
    for name, (board, inner, henries) in inductors.items():
        if inner not in die_ends:
            raise ModelError(f"wire {name} has no skin loss after it")
        if die_ends[inner] in PACKAGE_NETS:
            wires.append((name[1:], board, die_ends[inner], henries, params["qw"]))

    kept = {wire[0] for wire in wires}
    couplings, pads = {}, {}
    for words in body:
        name = words[0].lower()
        if name.startswith("k"):
            first, second = (word.lower()[1:] for word in words[1:3])
            value = words[3].strip("{}")
            k = params[value] if value in params else spice_number(value)
            if first in kept and second in kept:
                couplings[(first, second)] = k
        elif name.startswith("c") and words[1] in PACKAGE_NETS:
            pads[words[1]] = spice_number(words[3])
    return wires, couplings, pads


# the lna around its operating point

def coil_values(text):
    """Inductance and winding capacitance of xlg and xld from the lna_coils netlist."""
    coils = {}
    for name in ("xlg", "xld"):
        match = re.search(rf"^{name}\s+(\S+)\s+(\S+)\s+(\S+)\s+lna_coil_winding\s+(.*)$", text, re.M | re.I)
        if not match:
            raise ModelError(f"no {name} winding in the coils netlist")
        values = dict(re.findall(r"(\w+)=(\S+)", match.group(4)))
        if "l" not in values or "cs" not in values:
            raise ModelError(f"{name} lacks l or cs")
        coils[name] = (match.group(1), match.group(2), spice_number(values["l"]), spice_number(values["cs"]))
    return coils


def core_net(net):
    return net if net in CORE_NETS else "vss"


def lna(parameters, gate_ohms=0.0):
    """The lna in its bench: board ports, package, coils and core at one corner's operating point."""
    circuit = Circuit(parameters["kelvin"])
    for node in ("in", "out"):
        circuit.node(node)

    # package
    wires, couplings, pads = parameters["package"]
    branches = [(board if board in BOARD_NETS else "0", PAD_NODES.get(die, die), henries, q)
                for _, board, die, henries, q in wires]
    names = [name for name, _, _, _, _ in wires]
    circuit.inductors(branches, {(names.index(a), names.index(b)): k for (a, b), k in couplings.items()})
    for pad, farads in pads.items():
        circuit.capacitor(PAD_NODES.get(pad, pad), "vss", farads)

    # self-test block: the sense resistor in the vddrf feed, the detector's MIM and gate on rfout
    sensor = parameters["self_test"]
    circuit.resistor(PAD_NODES["vddrf"], "vddrf", sensor["sense_ohms"])
    circuit.capacitor("rfout", "detector", sensor["detector_mim"])
    circuit.capacitor("detector", "vss", sensor["detector_gate"])

    # coils, with their winding capacitance split to the substrate
    coils = [(a, b, henries, parameters["coil_q"]) for a, b, henries, _ in parameters["coils"].values()]
    circuit.inductors(coils)
    for a, b, _, farads in parameters["coils"].values():
        circuit.capacitor(a, "vss", farads / 2)
        circuit.capacitor(b, "vss", farads / 2)

    # core passives and wiring
    for a, b, farads in parameters["capacitors"]:
        if core_net(a) != core_net(b):
            circuit.capacitor(core_net(a), core_net(b), farads)
    for a, b, ohms in parameters["resistors"]:
        if core_net(a) != core_net(b):
            circuit.resistor(core_net(a), core_net(b), ohms)
    circuit.resistor("vcas", "vss", 1 / parameters["vcas_conductance"])

    # cascode
    circuit.device(("mid", "gate", "src", "vss"), parameters["m1"], gate_ohms)
    circuit.device(("drain", "vcas", "mid", "vss"), parameters["m2"])
    return circuit


def drain_per_output(circuit, frequency=CENTRE):
    """Drain voltage over output voltage with the ports in Z0, driven from the input."""
    matrix, _, source, load = terminated(circuit, frequency)
    drive = np.zeros(len(circuit.nodes), dtype=complex)
    drive[source] = 1 / Z0
    voltages = np.linalg.solve(matrix, drive)
    return abs(voltages[circuit.nodes.index("drain")] / voltages[load])


# large signal

def emf_amplitude(dbm):
    """Peak EMF of a Z0 source whose available power is DBM."""
    return np.sqrt(8 * Z0 * 1e-3 * 10 ** (np.asarray(dbm, dtype=float) / 10))


def available_dbm(emf):
    return 10 * np.log10(np.asarray(emf, dtype=float) ** 2 / (8 * Z0) / 1e-3)


# a cubic describes weak compression, so levels past this are left out of its fit
WEAK_COMPRESSION_DB = 3.0


def fit_cubic(emf, output):
    """a1 and a3 of output = a1 E + (3/4) a3 E^3, the fundamental of a memoryless cubic.

    The fit is made on the gain, output over E, so that every level counts alike and the largest
    swing does not set the curve alone.
    """
    emf, output = np.asarray(emf, dtype=float), np.asarray(output, dtype=float)
    if len(emf) < 3 or len(set(emf)) != len(emf):
        raise ModelError("the cubic needs at least three distinct levels")
    if np.any(emf <= 0) or np.any(output <= 0):
        raise ModelError("tone amplitudes must be positive")
    basis = np.column_stack([np.ones_like(emf), 0.75 * emf ** 2])
    (a1, a3), *_ = np.linalg.lstsq(basis, output / emf, rcond=None)
    return float(a1), float(a3)


def weak_levels(emf, output, limit_db=WEAK_COMPRESSION_DB):
    """Indices of the levels, from the lowest up, whose gain stays within LIMIT_DB of the lowest
    level's, either way."""
    emf, output = np.asarray(emf, dtype=float), np.asarray(output, dtype=float)
    if emf.shape != output.shape or np.any(emf <= 0) or np.any(output <= 0):
        raise ModelError("tone amplitudes must be positive, one output a level")
    order = np.argsort(emf)
    gain = output / emf
    kept = []
    for index in order:
        if abs(20 * math.log10(gain[index] / gain[order[0]])) > limit_db:
            break
        kept.append(int(index))
    if len(kept) < 3:
        raise ModelError(f"only {len(kept)} levels within {limit_db:g} dB of the small-signal gain")
    return kept


def iip3_dbm(a1, a3):
    if a3 * a1 >= 0:
        raise ModelError("the cubic does not compress")
    return float(available_dbm(math.sqrt(4 / 3 * abs(a1 / a3))))


def trough_clip_gain(overdrive):
    """Fundamental of a sine whose troughs are cut at 1/OVERDRIVE of its peak, over the sine's.

    The drain swings freely above vddrf through Ld, so only its troughs meet M2's triode edge.
    """
    x = np.maximum(np.asarray(overdrive, dtype=float), 1.0)
    inverse = 1 / x
    both_sides = 2 / np.pi * (np.arcsin(inverse) + inverse * np.sqrt(1 - inverse ** 2))
    return (1 + both_sides) / 2


def compression_db(parameters, emf):
    """Gain compression at EMF: the cubic, then the clip where the drain's trough meets the cascode node.

    The cubic is held at its value at the highest fitted level, because it is only a fit of the
    weak compression or expansion below the clip and its extrapolation runs away either way.
    """
    a1, a3 = parameters["cubic_a1"], parameters["cubic_a3"]
    emf = np.asarray(emf, dtype=float)
    fitted = np.minimum(emf, emf_amplitude(parameters["cubic_top_dbm"]))
    cubic = np.maximum(1 + 0.75 * a3 / a1 * fitted ** 2, 1e-9)
    drain = a1 * emf * cubic * parameters["drain_per_output"]
    return -20 * np.log10(cubic * trough_clip_gain(drain / parameters["headroom_v"]))


def gain_curve_db(parameters, levels_dbm):
    """Power gain into Z0 against available input power."""
    small = 20 * math.log10(2 * parameters["cubic_a1"])
    return small - compression_db(parameters, emf_amplitude(levels_dbm))


def p1db_dbm(parameters, low=-60.0, high=40.0):
    def excess(dbm):
        return float(compression_db(parameters, emf_amplitude(dbm))) - 1.0

    if excess(low) >= 0:
        raise ModelError(f"already compressed by 1 dB at {low} dBm")
    levels = np.arange(low, high + 0.25, 0.25)
    for lower, upper in zip(levels, levels[1:]):
        if excess(upper) >= 0:
            return float(brentq(excess, lower, upper, xtol=1e-4))
    raise ModelError(f"no 1 dB compression below {high} dBm")


# supply ripple

def ripple_sidebands_dbc(s21_low, s21_high, s21_nominal, step_v, ripple_v):
    """AM, PM and total sideband of a ripple of amplitude RIPPLE_V, from S21 at supplies STEP_V apart.

    S21 moves by (1 + k v) with supply v, so a ripple A cos(wt) puts k A / 2 on each side.
    """
    relative = (s21_high - s21_low) / s21_nominal / step_v * ripple_v
    if relative == 0:
        raise ModelError("S21 does not move with the supply")

    def dbc(index):
        return 20 * math.log10(abs(index) / 2) if index else -math.inf
    return dbc(relative.real), dbc(relative.imag), dbc(abs(relative))


def bias_sensitivities(node_steps, s21_ratios):
    """d(ln S21)/dV of each bias node, from as many perturbations as nodes.

    Row k of NODE_STEPS holds every node's change under perturbation k, and S21_RATIOS[k] is S21
    after it over S21 before, so that ln(S21_RATIOS) = NODE_STEPS @ sensitivities.
    """
    steps = np.asarray(node_steps, dtype=float)
    ratios = np.asarray(s21_ratios, dtype=complex)
    if steps.ndim != 2 or steps.shape[0] != steps.shape[1] or ratios.shape != (steps.shape[0],):
        raise ModelError("the sensitivities need one perturbation a node")
    if not np.all(np.isfinite(steps)) or not np.all(np.isfinite(ratios)) or np.any(ratios == 0):
        raise ModelError("a perturbation is not finite or S21 vanished")
    if np.linalg.cond(steps) > 1e6:
        raise ModelError("the perturbations do not separate the nodes")
    return np.linalg.solve(steps, np.log(ratios))


def supply_modulation(sensitivities, transfers, ripple_v):
    """AM and PM phasors of the output under a ripple of RIPPLE_V peak on one supply.

    With S21's sensitivities s_n to the bias nodes and each node's transfer H_n from that supply at
    the ripple frequency, the gain moves by Re(s_n) and the phase by Im(s_n) per volt on node n:
    am = A sum Re(s_n) H_n and pm = A sum Im(s_n) H_n.
    """
    sensitivities = np.asarray(sensitivities, dtype=complex)
    transfers = np.asarray(transfers, dtype=complex)
    if sensitivities.shape != transfers.shape:
        raise ModelError("one transfer a sensitivity")
    return (complex(ripple_v * np.sum(sensitivities.real * transfers)),
            complex(ripple_v * np.sum(sensitivities.imag * transfers)))


def modulation_sidebands_dbc(am, pm):
    """Lower and upper sideband over the carrier for AM and PM phasors on the ripple.

    The upper sideband is (am + j pm) / 2 and the lower one conj(am - j pm) / 2, so a lag between
    the two lifts one side and lowers the other.
    """
    upper, lower = abs(am + 1j * pm) / 2, abs(am - 1j * pm) / 2
    if not (math.isfinite(upper) and math.isfinite(lower)) or upper == lower == 0:
        raise ModelError("no finite sideband")

    def dbc(magnitude):
        return 20 * math.log10(magnitude) if magnitude else -math.inf
    return dbc(lower), dbc(upper)
