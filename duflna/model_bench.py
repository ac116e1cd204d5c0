import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from duflna import measure, model
from duflna.raw import RawError, read_plot

ROOT = pathlib.Path(__file__).resolve().parents[1]
CIRCUIT = """.include spice/duflna.spice
.include spice/lna_die.spice
.include spice/lna_coils.spice
.include bench/package.spice
.include bench/board.spice
"""
SPLIT_METERS = {"vmeter_rf supply vddrf_b 0": "vmeter_rf supply_rf vddrf_b 0",
                "vmeter_dd supply vdd_b 0": "vmeter_dd supply_dd vdd_b 0"}
CORE = "xdut.xdie.xcore"
KIT_PREFIX = "sky130_fd_pr__"
STEP_V = 0.025
RIPPLE_V = 0.05
RIPPLE_HZ = 1e6
# s21 is taken against these nodes, perturbed by a current into gate, one into vcas and a vddrf step
RIPPLE_NODES = ["gate", "vcas", "drain"]
PERTURBATIONS = [("igate", "current", 0.25e-6), ("ivcas", "current", 0.12e-6), ("vsupply_rf", "supply", STEP_V)]
SUPPLIES = {"vdd": "vsupply_dd", "vddrf": "vsupply_rf"}
# the segments reach -10 dBm, past P1dB, because the cubic is held above its top level and the
# thick M2's clip comes well after M1's own compression; levels compressed by more than
# model.WEAK_COMPRESSION_DB are left out of the fit
TONE_LEVELS_DBM = [-30, -24, -18, -14, -10]
TONE_PERIODS = 240
GATE_RECORD = ROOT / "runs" / "gate_resistance.txt"
# plausible gamma of a saturated channel; a fully-on nfet_g5v0d10v5 gets negative thermal noise from the kit
GAMMA_RANGE = (0.3, 3.0)


class BenchError(RuntimeError):
    pass


def split_board():
    """The board of bench/board.spice with vddrf fed from supply_rf and vdd from supply_dd."""
    text = (ROOT / "bench" / "board.spice").read_text()
    for shared, split in SPLIT_METERS.items():
        if text.count(shared) != 1:
            raise BenchError(f"the board has no single line '{shared}'")
        text = text.replace(shared, split)
    return text


# netlist of the core

def subcircuit(text, name):
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b", text, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"no subcircuit {name} in the netlist")
    return match.group(0).splitlines()[1:-1]


def kit_index(words, line):
    index = next((index for index, word in enumerate(words) if word.startswith(KIT_PREFIX)), None)
    if index is None:
        raise BenchError(f"no kit device in: {line}")
    return index


def kit_device(line):
    """The kit model that an instance line names, as its vectors are named."""
    words = line.split("$")[0].split()
    return words[kit_index(words, line)]


def instances(lines, cell):
    """Kit instances of a subcircuit as (name, nets, model, line), and its wiring capacitors."""
    found, wiring = [], []
    for line in lines:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        name = words[0].lower()
        if name.startswith("c"):
            wiring.append((words[1], words[2], model.spice_number(words[3])))
            continue
        if not name.startswith("x"):
            raise BenchError(f"unexpected line in {cell}: {line}")
        kind = kit_index(words, line)
        found.append((name, [net.lower() for net in words[1:kind]], words[kind], line))
    return found, wiring


# the die's vddrf pin sits on the top level's tank, which is lna_core's vddrf
TOP_NETS = {"tank": "vddrf"}


def die_straps(path=ROOT / "spice" / "duflna.spice"):
    """The wiring capacitors of the die's straps, which the top level puts between its pins."""
    lines = subcircuit(pathlib.Path(path).read_text(), "duflna")
    straps = []
    for line in lines:
        words = line.split("$")[0].split()
        if words and words[0].lower().startswith("cstrap"):
            a, b = (TOP_NETS.get(net.lower(), net.lower()) for net in words[1:3])
            straps.append((a, b, model.spice_number(words[3])))
    if not straps:
        raise BenchError(f"{path} has no die straps")
    return straps


def is_mos(device):
    return re.match(rf"{KIT_PREFIX}[np]fet_", device) is not None


def is_resistor(device):
    return device.startswith(f"{KIT_PREFIX}res_")


def resistor_path(name, device):
    # the kit's fixed-width resistors wrap the scalable one as x0
    return name + ".x0" if device != f"{KIT_PREFIX}res_high_po" else name


def core_parts(lines):
    """M1 and M2 fingers, MIMs, poly resistors and wiring capacitors of lna_core.

    M1 and M2 are found by their nets, whichever kit MOS they use, and a finger may have its
    drain and source either way round, as the extraction writes them.
    """
    found, wiring = instances(lines, "lna_core")
    parts = {"m1": [], "m2": [], "mim": [], "resistor": [], "wiring": wiring}
    for name, nets, device, line in found:
        if is_mos(device):
            if len(nets) != 4:
                raise BenchError(f"{name} in lna_core has {len(nets)} terminals")
            drain, gate, source, _ = nets
            channel = {drain, source}
            if gate == "gate" and channel == {"mid", "src"}:
                parts["m1"].append((name, nets, line))
            elif gate == "vcas" and channel == {"drain", "mid"}:
                parts["m2"].append((name, nets, line))
        elif device == f"{KIT_PREFIX}cap_mim_m3_1":
            parts["mim"].append((name, nets))
        elif device.startswith(f"{KIT_PREFIX}res_high_po"):
            parts["resistor"].append((resistor_path(name, device), nets[:2]))
    for key in ("m1", "m2", "mim", "resistor"):
        if not parts[key]:
            raise BenchError(f"lna_core has no {key}")
    return parts


def bias_parts(lines):
    """The vcas replica of lna_bias, a MOS diode from vcas to its stack node, and the level
    element from that node to vss: a MOS diode or a resistor."""
    found, _ = instances(lines, "lna_bias")
    replicas = []
    for name, nets, device, _ in found:
        if is_mos(device) and len(nets) == 4 and nets[1] == "vcas" and "vcas" in (nets[0], nets[2]):
            stack = nets[2] if nets[0] == "vcas" else nets[0]
            replicas.append((name, device, stack))
    if len(replicas) != 1:
        raise BenchError(f"lna_bias has {len(replicas)} diodes on vcas where the replica must be one")
    replica, replica_device, stack = replicas[0]
    if stack == "vss":
        raise BenchError(f"{replica} sits on vss with no level below it")

    levels = []
    for name, nets, device, _ in found:
        if is_mos(device) and len(nets) == 4 and nets[1] == stack and {nets[0], nets[2]} == {stack, "vss"}:
            levels.append(("diode", name, device))
        elif is_resistor(device) and set(nets[:2]) == {stack, "vss"}:
            levels.append(("resistor", resistor_path(name, device), device))
    if len(levels) != 1:
        raise BenchError(f"lna_bias has {len(levels)} level elements from {stack} to vss where it must be one")
    kind, level, level_device = levels[0]
    return {"replica": (replica, replica_device), "level": (kind, level, level_device)}


TEST_PATH = "xdut.xtest"


def test_parts(lines):
    """The sense resistor from vddrf to tank, the detector's MIM from rfout and the MOS whose gate
    that MIM drives, in lna_test."""
    found, _ = instances(lines, "lna_test")
    senses = [(name, device) for name, nets, device, _ in found
              if is_resistor(device) and set(nets[:2]) == {"vddrf", "tank"}]
    mims = [(name, nets[0] if nets[1] == "rfout" else nets[1]) for name, nets, device, _ in found
            if device == f"{KIT_PREFIX}cap_mim_m3_1" and "rfout" in nets[:2]]
    if len(senses) != 1 or len(mims) != 1:
        raise BenchError(f"lna_test has {len(senses)} sense resistors and {len(mims)} MIMs on rfout "
                         "where each must be one")
    mim, gate = mims[0]
    detectors = [(name, device) for name, nets, device, _ in found if is_mos(device) and nets[1] == gate]
    if len(detectors) != 1:
        raise BenchError(f"lna_test has {len(detectors)} gates on the detector's MIM where it must be one")
    sense, sense_device = senses[0]
    detector, detector_device = detectors[0]
    # res_generic_po is one kit element, named after its model inside the kit's subcircuit, and
    # the others a head and a body in series
    sense_vectors = ([f"@r.{TEST_PATH}.{sense}.r{sense_device}[resistance]"]
                     if sense_device == f"{KIT_PREFIX}res_generic_po"
                     else resistor_vectors(resistor_path(sense, sense_device), TEST_PATH))
    return {"sense": sense_vectors, "mim": f"@c.{TEST_PATH}.{mim}.c1[capacitance]",
            "gate": mos_vector(f"{TEST_PATH}.{detector}", detector_device, "cgg")}


def mos_vector(path, device, value):
    # the kit wraps each MOS in a subcircuit whose one device is named m + the model
    return f"@m.{path}.m{device}[{value}]"


def finger_vector(name, line, value):
    return mos_vector(f"{CORE}.{name}", kit_device(line), value)


def mim_vector(name):
    return f"@c.{CORE}.{name}.c1[capacitance]"


def resistor_vectors(name, path=CORE):
    return [f"@r.{path}.{name}.rhead[resistance]", f"@r.{path}.{name}.rbody[resistance]"]


NODES = {"gate": "v(xdut.xdie.xcore.gate)", "mid": "v(xdut.xdie.xcore.mid)", "src": "v(src)",
         "drain": "v(xdut.drain)", "vcas": "v(xdut.xdie.vcas)"}
BIAS_PATH = "xdut.xdie.xbias"


def bias_vectors(bias):
    """Vectors of the replica's gm and of the level's gm or its resistance in pieces."""
    replica, device = bias["replica"]
    kind, level, level_device = bias["level"]
    level_vectors = (resistor_vectors(level, BIAS_PATH) if kind == "resistor"
                     else [mos_vector(f"{BIAS_PATH}.{level}", level_device, "gm")])
    return [mos_vector(f"{BIAS_PATH}.{replica}", device, "gm")], level_vectors


def vcas_conductance(values, bias):
    """Small-signal conductance from vcas to vss through the replica and its level in series."""
    replica_vectors, level_vectors = bias_vectors(bias)
    replica_ohms = 1 / values[replica_vectors[0]]
    if bias["level"][0] == "resistor":
        level_ohms = sum(values[vector] for vector in level_vectors)
    else:
        level_ohms = 1 / values[level_vectors[0]]
    return 1 / (replica_ohms + level_ohms)


# decks

def compose(title, body):
    return (f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
            + body)


def operating_point_deck(parts, bias, test):
    prints = list(NODES.values()) + ["i(vmeter_rf)"] + [vector for group in bias_vectors(bias) for vector in group]
    prints += test["sense"] + [test["mim"], test["gate"]]
    for key in ("m1", "m2"):
        prints += [finger_vector(name, line, value) for name, _, line in parts[key] for value in model.FINGER_VALUES]
    prints += [mim_vector(name) for name, _ in parts["mim"]]
    prints += [vector for name, _ in parts["resistor"] for vector in resistor_vectors(name)]

    def gm_sum(label):
        lines = [f"let {label} = 0"]
        lines += [f"let {label} = {label} + {finger_vector(name, line, 'gm')}" for name, _, line in parts["m1"]]
        return lines + [f"print {label}"]

    # Rbase must sit in the const plot, made before the first analysis, for every wrs2p
    control = ["let Rbase = 50", "op"] + [f"print {vector}" for vector in prints]
    control += ["sp lin 21 2.3g 2.5g", "wrs2p nominal.s2p"]
    for label, step in (("low", -STEP_V), ("high", STEP_V)):
        control += [f"alter vstep dc = {step}", "op"] + gm_sum(f"gm1_{label}")
        control += ["sp lin 21 2.3g 2.5g", f"wrs2p {label}.s2p"]
    return compose("duflna model operating point and s-parameters", CIRCUIT + """
vsupply supply_set 0 {vdd}
vstep supply supply_set 0
vdrive drive 0 0
vport1 in 0 dc 0 ac 1 portnum 1 z0 50
vport2 out 0 dc 0 ac 0 portnum 2 z0 50

.control
""" + "\n".join(control) + "\n.endc\n.end\n"), prints


def ripple_deck():
    """S21 at 2.4 GHz on either side of each perturbation, then each bias node's transfer at
    RIPPLE_HZ from each supply wire alone."""
    control = []
    for source, kind, step in PERTURBATIONS:
        for side, sign in (("low", -1), ("high", 1)):
            label = f"{source}_{side}"
            value = f"{sign * step:g}" if kind == "current" else f"$&supply_set + {sign * step:g}"
            control += [f"alter {source} dc = {value}", "op"]
            # a let lives in the plot of its analysis, so each is printed before the next one
            control += [f"let {label}_{node} = {NODES[node]}" for node in RIPPLE_NODES]
            control += [f"print {label}_{node}" for node in RIPPLE_NODES]
            control += ["sp lin 1 2.4g 2.4g", f"let {label}_re = real(s_2_1)", f"let {label}_im = imag(s_2_1)"]
            control += [f"print {label}_re", f"print {label}_im"]
        control.append(f"alter {source} dc = {0 if kind == 'current' else '$&supply_set'}")

    # the input port's ac source would ride on the transfers, so it is switched off
    control += ["op", "alter @vport1[acmag] = 0"]
    for supply, source in SUPPLIES.items():
        control += [f"alter @{source}[acmag] = 1", f"ac lin 1 {RIPPLE_HZ:g} {RIPPLE_HZ:g}"]
        for node in RIPPLE_NODES:
            control += [f"let {supply}_{node}_re = real({NODES[node]})", f"let {supply}_{node}_im = imag({NODES[node]})",
                        f"print {supply}_{node}_re", f"print {supply}_{node}_im"]
        control.append(f"alter @{source}[acmag] = 0")
    return compose("duflna model supply ripple paths", f""".include spice/duflna.spice
.include spice/lna_die.spice
.include spice/lna_coils.spice
.include bench/package.spice
{split_board()}
vsupply_dd supply_dd 0 dc {{vdd}} ac 0
vsupply_rf supply_rf 0 dc {{vdd}} ac 0
.csparam supply_set={{vdd}}
igate 0 {NODES["gate"][2:-1]} dc 0
ivcas 0 {NODES["vcas"][2:-1]} dc 0
vdrive drive 0 0
vport1 in 0 dc 0 ac 1 portnum 1 z0 50
vport2 out 0 dc 0 ac 0 portnum 2 z0 50

.control
""" + "\n".join(control) + "\n.endc\n.end\n")


def ripple_names():
    names = [f"{source}_{side}_{name}" for source, _, _ in PERTURBATIONS for side in ("low", "high")
             for name in RIPPLE_NODES + ["re", "im"]]
    return names + [f"{supply}_{node}_{part}" for supply in SUPPLIES for node in RIPPLE_NODES for part in ("re", "im")]


def ripple_paths(values):
    """S21's sensitivities to the bias nodes and, for each supply, its AM and PM phasors."""
    steps, ratios = [], []
    for source, _, _ in PERTURBATIONS:
        low, high = (f"{source}_{side}" for side in ("low", "high"))
        steps.append([values[f"{high}_{node}"] - values[f"{low}_{node}"] for node in RIPPLE_NODES])
        ratios.append(complex(values[f"{high}_re"], values[f"{high}_im"])
                      / complex(values[f"{low}_re"], values[f"{low}_im"]))
    sensitivities = model.bias_sensitivities(steps, ratios)
    paths = {}
    for supply in SUPPLIES:
        transfers = [complex(values[f"{supply}_{node}_re"], values[f"{supply}_{node}_im"]) for node in RIPPLE_NODES]
        paths[supply] = model.supply_modulation(sensitivities, transfers, RIPPLE_V)
    return sensitivities, paths


def noise_deck():
    # the noise bench's own circuit and control, so that the model's nf sits beside the bench's
    lines = (ROOT / "bench" / "noise.sp").read_text().splitlines()
    return compose("duflna model transistor noise", "\n".join(lines[1:]) + "\n")


def channel_gm_vector(label, line):
    return mos_vector(f"x{label}", kit_device(line), "gm")


def channel_noise_deck(label, line, voltages):
    """One finger held at its bias, drain noise read across a noiseless 1 ohm."""
    words = line.split("$")[0].split()
    kind = kit_index(words, line)
    return compose(f"duflna model channel noise of {label}", f"""
x{label} {label}_m {label}_g {label}_s {label}_b {" ".join(words[kind:])}
vd_{label} {label}_d 0 {voltages['d']:.9g}
rsense_{label} {label}_d {label}_m 1 noisy=0
vg_{label} {label}_g 0 {voltages['g']:.9g} ac 1
vs_{label} {label}_s 0 {voltages['s']:.9g}
vb_{label} {label}_b 0 {voltages['b']:.9g}

.control
op
print {channel_gm_vector(label, line)}
noise v({label}_m) vg_{label} lin 1 2.4g 2.4g
setplot noise1
let {label}_sid = onoise_spectrum^2
print {label}_sid
.endc
.end
""")


def tone_deck(amplitudes):
    period = 1 / model.CENTRE
    nodes = ["emf"] + [f"step{index}" for index in range(1, len(amplitudes))] + ["0"]
    sources, previous = [], 0.0
    for index, amplitude in enumerate(amplitudes):
        # each level is added in phase at a whole period
        delay = index * TONE_PERIODS * period
        sources.append(f"vtone{index} {nodes[index]} {nodes[index + 1]} "
                       f"sin(0 {amplitude - previous:.9g} {model.CENTRE:g} {delay:.9g})")
        previous = amplitude
    stop = len(amplitudes) * TONE_PERIODS * period
    return compose("duflna model tone segments", CIRCUIT + """
vsupply supply 0 {vdd}
vdrive drive 0 0
""" + "\n".join(sources) + f"""
rsource emf in 50
rload out 0 50

.control
save v(out) v(xdut.drain)
tran 1n {stop:.9g} 0 25p
write tones.raw v(out) v(xdut.drain)
.endc
.end
""")


def simulate(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    # stderr apart, because its warnings would land inside printed lines. No clock limit here:
    # a loaded machine only slows a run, and the sign-off's own time-out ends a hung command.
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log, errors = folder / f"{name}.log", folder / f"{name}.err"
    log.write_text(result.stdout)
    errors.write_text(result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*(error|fatal)", text, re.M | re.I):
        raise BenchError(f"{name}.sp failed, see {log} and {errors}")
    fallbacks = measure.op_fallbacks(str(log)) + measure.op_fallbacks(str(errors))
    if fallbacks:
        raise BenchError(f"{name}.sp: operating point did not converge directly: {fallbacks[0]}")
    return log


# model parameters

def gate_ohms(corner):
    """M1's drawn gate resistance at CORNER from the recorded gate resistance run."""
    if not GATE_RECORD.exists():
        raise BenchError(f"{GATE_RECORD.relative_to(ROOT)} is missing")
    lines = GATE_RECORD.read_text().splitlines()
    header = next((line for line in lines if line.startswith("| corner | res |")), None)
    if header is None:
        raise BenchError("no resistance table in the gate resistance record")
    columns = [cell.strip() for cell in header.strip("|").split("|")]
    column = columns.index("R_gate drawn ohm")
    start = lines.index(header)
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0] == corner:
            return float(cells[column])
    raise BenchError(f"no gate resistance for {corner}")


def device(values, fingers):
    total = None
    for name, nets, line in fingers:
        finger_values = {value: values[finger_vector(name, line, value)] for value in model.FINGER_VALUES}
        finger = model.finger(finger_values, reversed_channel=finger_values["vds"] < 0)
        total = finger if total is None else total + finger
    return total


def physical_voltages(values, nets):
    drain, gate, source, body = nets
    voltage = {**{net: values[vector] for net, vector in NODES.items()}, "vss": 0.0}
    if voltage[drain] < voltage[source]:
        drain, source = source, drain
    return {"d": voltage[drain], "g": voltage[gate], "s": voltage[source], "b": voltage[body]}


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        raise BenchError("SIGNOFF_DIR is not a folder")
    corner = os.environ["SIGNOFF_CORNER"]
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    os.chdir(ROOT)

    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    parts = core_parts(subcircuit(netlist, "lna_core"))
    bias = bias_parts(subcircuit(netlist, "lna_bias"))
    test = test_parts(subcircuit(netlist, "lna_test"))

    # operating point and transistor s-parameters at three supplies
    deck, prints = operating_point_deck(parts, bias, test)
    log = simulate(folder, "operating_point", deck)
    values = model.read_values(log, prints + ["gm1_low", "gm1_high"])
    networks = {label: measure.read_touchstone(str(folder / f"{label}.s2p")) for label in ("nominal", "low", "high")}
    s21 = {label: network.s[measure.point(network.f, model.CENTRE), 1, 0] for label, network in networks.items()}

    # channel noise of one finger of each device
    gamma = {}
    for label in ("m1", "m2"):
        _, nets, line = parts[label][0]
        log = simulate(folder, f"noise_{label}", channel_noise_deck(label, line, physical_voltages(values, nets)))
        gm_vector = channel_gm_vector(label, line)
        noise_values = model.read_values(log, [f"{label}_sid", gm_vector])
        gamma[label] = noise_values[f"{label}_sid"] / (4 * model.BOLTZMANN * kelvin * noise_values[gm_vector])
        low, high = GAMMA_RANGE
        if not low <= gamma[label] <= high:
            raise BenchError(f"gamma of {label} is {gamma[label]:.4g}, outside {low:g} to {high:g} for a "
                             "saturated channel")

    m1, m2 = device(values, parts["m1"]), device(values, parts["m2"])
    m1.gamma, m2.gamma = gamma["m1"], gamma["m2"]
    parameters = {
        "kelvin": kelvin,
        "coil_q": float(os.environ["SIGNOFF_COIL_Q"]),
        "coils": model.coil_values((ROOT / "spice" / "lna_coils.spice").read_text()),
        "package": model.package((ROOT / "bench" / "package.spice").read_text()),
        "self_test": {"sense_ohms": sum(values[vector] for vector in test["sense"]),
                      "detector_mim": values[test["mim"]], "detector_gate": values[test["gate"]]},
        "capacitors": parts["wiring"] + die_straps()
        + [(nets[0], nets[1], values[mim_vector(name)]) for name, nets in parts["mim"]],
        "resistors": [(nets[0], nets[1], sum(values[vector] for vector in resistor_vectors(name)))
                      for name, nets in parts["resistor"]],
        "vcas_conductance": vcas_conductance(values, bias),
        "m1": m1,
        "m2": m2,
    }

    # small signal
    circuit = model.lna(parameters)
    s21_model = model.two_port(circuit, model.CENTRE)[1, 0]
    rgate = gate_ohms(corner)
    with_gate = model.lna(parameters, gate_ohms=rgate)
    nf_model = model.noise_figure_db(circuit, model.CENTRE)
    nf_gate = model.noise_figure_db(with_gate, model.CENTRE)
    s21_gate = model.two_port(with_gate, model.CENTRE)[1, 0]

    log = simulate(folder, "noise", noise_deck())
    frequency, inoise = measure.read_wrdata(str(folder / "noise.txt"))
    nf_transistor = float(measure.noise_figure_db(inoise[measure.point(frequency, model.CENTRE)]))

    # large signal: cubic from the tone segments, clip from the drain's headroom
    amplitudes = model.emf_amplitude(TONE_LEVELS_DBM)
    simulate(folder, "tones", tone_deck(amplitudes))
    plot = read_plot(str(folder / "tones.raw"))
    period = TONE_PERIODS / model.CENTRE
    output, drain = [], []
    for index in range(len(amplitudes)):
        start, stop = (index + 0.5) * period, (index + 1) * period
        output.append(measure.tone_amplitude(plot["time"], plot["v(out)"], model.CENTRE, start, stop))
        drain.append(measure.tone_amplitude(plot["time"], plot["v(xdut.drain)"], model.CENTRE, start, stop))
    kept = model.weak_levels(amplitudes, output)
    a1, a3 = model.fit_cubic(amplitudes[kept], np.asarray(output)[kept])
    large = {
        "cubic_a1": a1,
        "cubic_a3": a3,
        "cubic_top_dbm": max(TONE_LEVELS_DBM[index] for index in kept),
        # m2 in moderate inversion keeps its current until its vds is nearly gone
        "headroom_v": values[NODES["drain"]] - values[NODES["mid"]],
        "drain_per_output": model.drain_per_output(circuit),
    }
    if large["headroom_v"] <= 0:
        raise BenchError("M2 has no headroom at the operating point")
    p1db = model.p1db_dbm(large)

    # supply ripple: each wire's path at 1 MHz, and the static figure from s21 at vdd +/- 25 mV beside it
    log = simulate(folder, "ripple", ripple_deck())
    sensitivities, paths = ripple_paths(model.read_values(log, ripple_names()))
    am = sum(am for am, _ in paths.values())
    pm = sum(pm for _, pm in paths.values())
    lower, upper = model.modulation_sidebands_dbc(am, pm)
    _, _, static = model.ripple_sidebands_dbc(s21["low"], s21["high"], s21["nominal"], 2 * STEP_V, RIPPLE_V)
    gm_slope = (values["gm1_high"] - values["gm1_low"]) / m1.gm / (2 * STEP_V)
    s21_model_db = 20 * math.log10(abs(s21_model))
    s21_transistor_db = 20 * math.log10(abs(s21["nominal"]))

    figures = {
        "p1db_dbm": p1db,
        "sideband_dbc": max(lower, upper),
        "s21_error_db": abs(s21_model_db - s21_transistor_db),
        "s21_model_db": s21_model_db,
        "s21_transistor_db": s21_transistor_db,
        "s21_model_gate_db": 20 * math.log10(abs(s21_gate)),
        "nf_model_db": nf_model,
        "nf_model_gate_db": nf_gate,
        "nf_transistor_db": nf_transistor,
        "gate_ohms": rgate,
        "p1db_clip_dbm": model.p1db_dbm({**large, "cubic_a3": 0.0}),
        "cubic_top_dbm": large["cubic_top_dbm"],
        "cubic_a1": a1,
        "cubic_a3": a3,
        "headroom_v": large["headroom_v"],
        "drain_per_output": large["drain_per_output"],
        "drain_per_output_tones": float(np.mean(np.array(drain) / np.array(output))),
        "sideband_lower_dbc": lower,
        "sideband_upper_dbc": upper,
        "sideband_am_dbc": 20 * math.log10(abs(am) / 2),
        "sideband_pm_dbc": 20 * math.log10(abs(pm) / 2),
        "sideband_static_dbc": static,
        "am_index": abs(am),
        "pm_index_rad": abs(pm),
        "am_vdd": abs(paths["vdd"][0]),
        "pm_vdd_rad": abs(paths["vdd"][1]),
        "am_vddrf": abs(paths["vddrf"][0]),
        "pm_vddrf_rad": abs(paths["vddrf"][1]),
        "s21_gate_pct_per_mv": 0.1 * sensitivities[0].real,
        "s21_vcas_pct_per_mv": 0.1 * sensitivities[1].real,
        "s21_drain_mrad_per_mv": sensitivities[2].imag,
        "gm1_supply_pct_per_v": 100 * gm_slope,
        "gm1_ms": 1e3 * m1.gm,
        "gds1_ms": 1e3 * m1.gds,
        "cgs1_ff": 1e15 * m1.cgs(),
        "cgd1_ff": 1e15 * m1.cgd(),
        "gm2_ms": 1e3 * m2.gm,
        "gds2_ms": 1e3 * m2.gds,
        "cgs2_ff": 1e15 * m2.cgs(),
        "cdb2_ff": 1e15 * m2.cdb(),
        "gamma1": gamma["m1"],
        "gamma2": gamma["m2"],
        "id_ma": 1e3 * values["i(vmeter_rf)"],
    }
    if a3 < 0:
        figures["iip3_dbm"] = model.iip3_dbm(a1, a3)
        figures["p1db_cubic_dbm"] = model.p1db_dbm({**large, "headroom_v": math.inf, "cubic_top_dbm": math.inf})
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, measure.MeasureError, RawError, OSError, KeyError, ValueError) as error:
        # an '=' in a message would be read as a figure
        print(f"duflna.model_bench: {type(error).__name__}: {error}".replace("=", ":"), file=sys.stderr)
        sys.exit(1)
