import re

import numpy as np

from duflna.measure import MeasureError

# largest |Vds|, |Vgs| and |Vgd| of each oxide
RATING_V = {"thin": 1.98, "thick": 5.5}
OXIDE = {
    "sky130_fd_pr__nfet_01v8": "thin",
    "sky130_fd_pr__nfet_01v8_lvt": "thin",
    "sky130_fd_pr__pfet_01v8": "thin",
    "sky130_fd_pr__pfet_01v8_lvt": "thin",
    "sky130_fd_pr__pfet_01v8_hvt": "thin",
    "sky130_fd_pr__nfet_g5v0d10v5": "thick",
    "sky130_fd_pr__pfet_g5v0d10v5": "thick",
}
KIT_PREFIX = "sky130_fd_pr__"


def _logical_lines(text):
    lines, control = [], False
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        keyword = line.split()[0].lower()
        if keyword in (".control", ".endc"):
            control = keyword == ".control"
            continue
        if control:
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def _nets_and_master(words):
    """Nets and subcircuit of an instance line, whose parameters follow as name=value."""
    words = words[1:]
    plain = [word for word in words if "=" not in word]
    if len(plain) < 2:
        raise MeasureError(f"instance with no subcircuit: {' '.join(words)}")
    return [net.lower() for net in plain[:-1]], plain[-1].lower()


def parse(text):
    """Subcircuits of TEXT as {name: (ports, instances)} and its top-level instances."""
    subcircuits, top, current = {}, [], None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = (ports, [])
            subcircuits[name] = current
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            nets, master = _nets_and_master(words)
            (current[1] if current else top).append((keyword, nets, master))
    return subcircuits, top


def transistors(subcircuits, top):
    """Every kit MOS under the top-level instances, with the vector name of each terminal.

    A terminal is named as ngspice names the net: a top-level net plainly, an inner net by its
    instance path (xdut.xdie.xcore.mid), and ground as None.
    """
    found = []

    def vector(path, net):
        if net in ("0", "gnd"):
            return None
        return f"{path}.{net}" if path else net

    def walk(path, instances, names):
        for instance, nets, master in instances:
            resolved = [names.get(net) if net in names else vector(path, net) for net in nets]
            if master.startswith(KIT_PREFIX):
                if "fet" not in master:
                    continue
                if master not in OXIDE:
                    raise MeasureError(f"{path}.{instance}: no rating for {master}")
                if len(resolved) != 4:
                    raise MeasureError(f"{path}.{instance}: a MOS needs four terminals")
                found.append((f"{path}.{instance}" if path else instance, master, resolved))
            elif master in subcircuits:
                ports, inner = subcircuits[master]
                if len(ports) != len(resolved):
                    raise MeasureError(f"{instance}: {len(resolved)} nets for the {len(ports)} ports of {master}")
                walk(f"{path}.{instance}" if path else instance, inner, dict(zip(ports, resolved)))

    walk("", top, {})
    if not found:
        raise MeasureError("the netlist holds no rated transistor")
    return found


def device_peaks(plot, devices, start, stop):
    """Largest |Vds|, |Vgs| or |Vgd| of every device over START to STOP, as {name: (oxide, volts)}."""
    time = plot[plot.scale]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no time points from {start:g} to {stop:g} s")

    def node(name):
        if name is None:
            return np.zeros(np.count_nonzero(inside))
        return np.real(plot[f"v({name})"])[inside]

    peaks = {}
    for name, model, (drain, gate, source, _) in devices:
        d, g, s = node(drain), node(gate), node(source)
        across = max(np.max(np.abs(d - s)), np.max(np.abs(g - s)), np.max(np.abs(g - d)))
        peaks[name] = (OXIDE[model], float(across))
    return peaks


def figure_names(devices, rf_nets):
    """Figure of each device: thin_v_max for thin devices on an RF net, bias_thin_v_max for
    the other thin ones, thick_v_max for every thick one."""
    rf_nets = set(rf_nets)
    names = {}
    for name, model, terminals in devices:
        if OXIDE[model] == "thick":
            names[name] = "thick_v_max"
        elif rf_nets.intersection(terminals):
            names[name] = "thin_v_max"
        else:
            names[name] = "bias_thin_v_max"
    return names


def worst(peaks, names):
    """{figure: (volts, device)} of the largest voltage under each figure that has a device."""
    found = {}
    for name, (_, volts) in peaks.items():
        figure = names[name]
        if figure not in found or volts > found[figure][0]:
            found[figure] = (volts, name)
    return found


def netlist_text(folder):
    """The run's deck with the cells that signoff wrote beside it, as one text."""
    deck = (folder / "run.sp").read_text()
    texts = [deck]
    # the kit's includes are absolute and hold no project cell
    for name in re.findall(r"^\.include\s+(\S+)", deck, re.M | re.I):
        if not name.startswith("/"):
            texts.append((folder / name).read_text())
    return "\n".join(texts)


def subcircuit_at(subcircuits, top, path):
    """Master and instances of the subcircuit that the instance PATH (xdut.xdie.xbias) places."""
    instances, master = top, None
    for name in path.lower().split("."):
        found = [entry for entry in instances if entry[0] == name]
        if len(found) != 1:
            raise MeasureError(f"{path}: no single instance {name}")
        master = found[0][2]
        if master not in subcircuits:
            raise MeasureError(f"{path}: {name} places {master}, which is not a subcircuit of the run")
        instances = subcircuits[master][1]
    return master, instances


def parse_role(text):
    """A device role NAME=GATE:DRAIN,SOURCE, named by the nets of its gate and channel. SOURCE may
    be *, for a device known by its gate and drain whatever its source (a fault may move it)."""
    match = re.fullmatch(r"(\w+)=(\w+):(\w+),(\w+|\*)", text.strip().lower())
    if not match:
        raise MeasureError(f"'{text}' is no role of the form name=gate:drain,source")
    return match.groups()


def _plays(nets, gate, drain, source):
    if nets[1] != gate:
        return False
    if source == "*":
        return drain in (nets[0], nets[2])
    return {nets[0], nets[2]} == {drain, source}


def instances_by_role(instances, roles):
    """Kit MOS instances of each role as {name: [(instance, reversed)]}.

    A device that the layout draws as equal units appears once for each unit, and a unit may
    have drain and source the other way round (reversed), as the extraction writes them.
    Shorted dummies match no role, since their gate sits on a channel net.
    """
    found = {}
    for role in roles:
        name, gate, drain, source = parse_role(role)
        units = [(instance, nets[0] != drain) for instance, nets, master in instances
                 if master.startswith(KIT_PREFIX) and "fet" in master and len(nets) == 4
                 and _plays(nets, gate, drain, source)]
        if not units:
            raise MeasureError(f"no transistor of role {name} (gate {gate}, drain {drain}, source {source})")
        found[name] = units
    return found


def resistors_between(instances, a, b):
    """Kit resistor instances whose two ends are the nets A and B, either way round."""
    found = [instance for instance, nets, master in instances
             if master.startswith(KIT_PREFIX) and "res_" in master and len(nets) >= 2
             and {nets[0], nets[1]} == {a.lower(), b.lower()}]
    if not found:
        raise MeasureError(f"no kit resistor between {a} and {b}")
    return found
