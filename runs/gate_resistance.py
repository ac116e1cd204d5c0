"""Writes runs/gate_resistance.txt: the drawn gate resistance of M1 and what it costs in S21 and NF."""
import concurrent.futures
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
COMBINED = PDK / "libs.tech" / "combined" / "continuous"
MAGIC = PDK / "libs.tech" / "magic"
RF_MODEL = PDK / "libs.ref" / "sky130_fd_pr" / "spice" / "sky130_fd_pr__rf_nfet_01v8_lvt.pm3.spice"
GDS = ROOT / "build" / "layout" / "lna_core.gds"
WORK = ROOT / "build" / "runs" / "gate_resistance"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "python3")

sys.path.insert(0, str(ROOT / "runs"))
from single_bench import config_head  # noqa: E402

RF_DEVICE, RF_FINGERS, RF_WIDTH, RF_LENGTH = "sky130_fd_pr__rf_nfet_01v8_lvt_aF04W3p00L0p15", 4, 3.0, 0.15

FREQUENCY = 2.4e9
S21_LIMIT, NF_LIMIT, MARGIN_DB = 11.0, 5.0, 0.1
# m1 of the top pad row of an M1 half and of the links at its two ends, as drawn by layout/lna_core.tcl
TOP_STRAP_WIDTH = 0.44
LINK_WIDTH, LINK_LENGTH = 0.32, 4.7
# two corners at a time, one ngspice thread each
WORKERS = 2


# licons over M1, run under PYTHON_EXE for its klayout module

def count_licons(gds):
    import klayout.db as db

    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: netlist.make_layer(layout.layer(*number), name) for name, number in (
        ("poly", (66, 20)), ("polyres", (66, 13)), ("diff", (65, 20)), ("licon", (66, 44)), ("li", (67, 20)),
        ("mcon", (67, 44)), ("m1", (68, 20)), ("via1", (68, 44)), ("m2", (69, 20)), ("via2", (69, 44)),
        ("m3", (70, 20)))}
    label = netlist.make_text_layer(layout.layer(70, 5), "m3_label")

    # resistor bodies are cut out, so the gate net stops at R_iso's head
    conductor = layers["poly"] - layers["polyres"]
    netlist.register(conductor, "conductor")
    stack = [conductor] + [layers[name] for name in ("licon", "li", "mcon", "m1", "via1", "m2", "via2", "m3")]
    for lower, upper in zip(stack, stack[1:]):
        netlist.connect(lower)
        netlist.connect(lower, upper)
    netlist.connect(layers["m3"])
    netlist.connect(layers["m3"], label)
    netlist.extract_netlist()
    gate = netlist.netlist().circuit_by_name(top.name).net_by_name("gate")

    fingers = netlist.shapes_of_net(gate, conductor, True) & layers["diff"]
    fingers = sorted((polygon.bbox() for polygon in fingers.each_merged()), key=lambda box: box.left)
    licons = [box.bbox() for box in (netlist.shapes_of_net(gate, layers["licon"], True) & layers["poly"]).each()]

    per_finger, ends, used = [], 0, set()
    for finger in fingers:
        own = [box for box in licons if finger.left <= box.center().x <= finger.right]
        used.update(own)
        per_finger.append(len(own))
        ends += {box.center().y > finger.center().y for box in own} == {True, False}

    # halves are separated by more than one finger pitch
    halves, start = [], 0
    for index in range(1, len(fingers) + 1):
        if index == len(fingers) or fingers[index].left - fingers[index - 1].right > 1000:
            halves.append({"fingers": index - start,
                           "span": (fingers[index - 1].right - fingers[start].left) * layout.dbu})
            start = index

    print(json.dumps({
        "fingers": len(fingers),
        "width": fingers[0].height() * layout.dbu,
        "length": fingers[0].width() * layout.dbu,
        "licons": len(licons),
        "per_finger": sorted(set(per_finger)),
        "over_fingers": sum(per_finger),
        "both_ends": ends,
        "elsewhere": [[box.center().x * layout.dbu, box.center().y * layout.dbu] for box in licons if box not in used],
        "halves": halves,
    }))


# kit figures

def corner_parameter(res, name):
    text = (COMBINED / f"parameters_res_{res}.spice").read_text()
    match = re.search(rf"^\.param {name} = \{{([-0-9.e]+)\+corner_factor\*([-0-9.e]+)\}}", text, re.M)
    # every corner section of sky130.lib.spice sets corner_factor = 1
    return float(match.group(1)) + float(match.group(2))


def model_parameter(name):
    text = (COMBINED / "models_resistors.spice").read_text()
    return float(re.search(rf"^\.param\s+{name}\s*=\s*([-0-9.eE+]+)", text, re.M).group(1))


def magic_extraction():
    figures, variants = {}, None
    lines = (MAGIC / "sky130A.tech").read_text().splitlines()
    start = lines.index("extract")
    for line in lines[start:]:
        words = line.split()
        if words[:1] == ["end"]:
            break
        if words[:1] == ["variants"]:
            variants = words[1]
        elif words[:2] == ["resist", "(allpolynonres)/active"]:
            figures.setdefault(variants, {})["poly"] = float(words[2]) / 1000
        elif words[:2] in (["contact", "pc,xpc"], ["contact", "mcon"]):
            figures.setdefault(variants, {})[words[1].split(",")[0]] = float(words[2]) / 1000
    return {"nom": figures["(),(orig),(si)"], "high": figures["(hrhc),(hrlc)"], "low": figures["(lrhc),(lrlc)"]}


def ruleset():
    text = (MAGIC / "sky130A.tcl").read_text()
    rules = {name: float(value) for name, value in re.findall(r"dict set ruleset (\w+)\s+([0-9.]+)", text)}
    draw = text[text.index("proc sky130::sky130_fd_pr__nfet_01v8_draw"):]
    rules["min_allc"] = float(re.search(r"min_allc\s+([0-9.]+)", draw).group(1))
    return rules


def rf_gate_stub():
    text = RF_MODEL.read_text()
    block = text[re.search(rf"^\.subckt\s+{RF_DEVICE}\b", text, re.M).start():]
    stub = float(re.search(r"rg_stub_tnom = \{\(([0-9.]+)\*", block).group(1))
    distributed = float(re.search(r"rg_dist_tnom = \{\(([0-9.]+)\*", block).group(1))
    tref = float(re.search(r"tref = ([0-9.]+)", block).group(1))
    return stub * RF_FINGERS, distributed * RF_FINGERS, tref


def temperature_factor(tc1, tc2, temp, tref):
    return 1 + tc1 * (temp - tref) + tc2 * (temp - tref) ** 2


# drawn device

def layout_parameters():
    text = (ROOT / "layout" / "lna_core.tcl").read_text()
    words = re.search(r"^set mos \{([^}]*)\}", text, re.M).group(1).split()
    mos = dict(zip(words[::2], words[1::2]))
    words = re.search(r"^set islands \{([^}]*)\}", text, re.M).group(1).split()
    halves = [int(nf) for kind, nf in zip(words[::3], words[2::3]) if kind == "half"]
    pitch = float(re.search(r"^set pitch ([0-9.]+)", text, re.M).group(1))
    return mos, halves, pitch


def schematic_device():
    line = re.search(r"^xm1 .*$", (ROOT / "spice" / "lna_core.spice").read_text(), re.M).group(0)
    values = dict(re.findall(r"(\w+)=([0-9.]+)", line))
    return float(values["w"]), float(values["l"]), int(values["nf"])


def drawn_licons():
    if not GDS.exists():
        raise SystemExit(f"{GDS.relative_to(ROOT)} is missing: run make layout first")
    command = [PYTHON_EXE, __file__, "--count-licons", str(GDS)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    if result.returncode:
        raise SystemExit(f"licon count under {PYTHON_EXE} failed:\n{result.stderr}")
    return json.loads(result.stdout)


# gate resistance

def gate_resistance(corner, count, rules, tref):
    res, temp = corner.get("res", "nom"), corner["temp"]
    sheet = corner_parameter(res, "sw_rp1") * temperature_factor(
        model_parameter("tc1rsgpu"), model_parameter("tc2rsgpu"), temp, tref)
    licon = corner_parameter(res, "sw_rcp1") * temperature_factor(
        model_parameter("tc1rcgp"), model_parameter("tc2rcgp"), temp, tref)
    mcon = corner_parameter(res, "sw_rcl1") * temperature_factor(
        model_parameter("tc1rcl1"), model_parameter("tc2rcl1"), temp, tref)
    metal1 = corner_parameter(res, "sw_sky130_fd_pr__res_generic_m1_rs") * temperature_factor(
        model_parameter("tc1sky130_fd_pr__res_generic_m1"), model_parameter("tc2sky130_fd_pr__res_generic_m1"),
        temp, tref)

    stem = rules["gate_to_polycont"] - rules["contact_size"] / 2 - rules["poly_surround"]
    pad = rules["contact_size"] + 2 * rules["poly_surround"]
    head = licon + mcon + sheet * (stem / count["length"] + rules["poly_surround"] / pad)
    line = sheet * count["width"] / count["length"]
    both = line / 12 + head / 2
    one = line / 3 + head

    # The top row is fed through the end links and carries half of each half's current. Holding
    # that split, rather than solving for it, gives an upper bound on the feed's share.
    halves = count["halves"]
    span = max(half["span"] for half in halves)
    top = metal1 * LINK_LENGTH / LINK_WIDTH / 2 + metal1 * span / TOP_STRAP_WIDTH / 12
    feed = top / 4 / len(halves)
    fingers = count["fingers"]
    return {"sheet": sheet, "licon": licon, "mcon": mcon, "metal1": metal1, "head": head, "line": line,
            "both": both, "one": one, "top": top, "feed": feed,
            "drawn": both / fingers + feed, "default": one / fingers + feed}


# simulation

def extract_core():
    command = ["signoff", "extract", "signoff/duflna.toml", "lna_core", "-j", "1",
               "--out", str((WORK / "extract").relative_to(ROOT)), "--to", str(WORK.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise SystemExit(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    return (WORK / "lna_core.spice").read_text()


def split_gate(netlist, ohms, fingers):
    lines, count = [], 0
    for line in netlist.splitlines():
        words = line.split()
        if len(words) > 5 and words[0].startswith("X") and words[5] == "sky130_fd_pr__nfet_01v8" and words[2] == "gate":
            words[2] = "gate_m1"
            line = " ".join(words)
            count += 1
        if line.startswith(".ends lna_core"):
            lines.append(f"rgate gate gate_m1 {ohms:.4f} noisy=1")
        lines.append(line)
    if count != fingers:
        raise SystemExit(f"the extracted lna_core has {count} fingers on net gate, the layout {fingers}")
    return "\n".join(lines) + "\n"


def configuration(core):
    text = config_head()
    text, count = re.subn(r'(\[\[cell\]\]\nname = "lna_core"\n(?:\w+ = [^\n]*\n)*)',
                          lambda match: match.group(1) + f'extracted = "{core}"\n', text)
    if count != 1 or "extracted = " in text.replace(f'extracted = "{core}"', ""):
        raise SystemExit("signoff/duflna.toml has no single [[cell]] lna_core without an extracted key")
    for bench in ("sp", "noise"):
        text += f'\n[[bench]]\nname = "gate_{bench}"\ndeck = "bench/{bench}.sp"\n'
        text += f'post = ".venv/bin/python -m duflna.post {bench}"\n'
    return text


def simulate(case, corner, netlist):
    from duflna import measure

    name = f"{case}_{corner}"
    core = WORK / f"{name}.spice"
    core.write_text(netlist)
    config = WORK / f"{name}.toml"
    config.write_text(configuration(core.relative_to(ROOT)))
    out = WORK / name
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "gate_sp", "gate_noise", "--corner", corner,
               "--samples", "0", "-j", "1", "--out", str(out.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise SystemExit(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")

    # signoff must have simulated the netlist given to it, not its own extraction or the schematic
    for bench in ("gate_sp", "gate_noise"):
        used = (out / "spec" / bench / corner / "cells.spice").read_text()
        if "lna_core, extracted by the project" not in used or ("rgate" in netlist) != ("rgate gate gate_m1" in used):
            raise SystemExit(f"{out.relative_to(ROOT)}: {bench} did not use {core.relative_to(ROOT)}")

    network = measure.read_touchstone(str(out / "spec" / "gate_sp" / corner / "sp.s2p"))
    s21 = float(measure.s21_db(network, FREQUENCY))
    frequency, inoise = measure.read_wrdata(str(out / "spec" / "gate_noise" / corner / "noise.txt"))
    nf = float(measure.noise_figure_db(inoise[measure.point(frequency, FREQUENCY)]))
    return s21, nf


def round_up(value):
    return math.ceil(round(value * 100, 6)) / 100


# report

def report(count, mos, halves_drawn, pitch, rules, corners, resistance, results, tref, rf_stub, rf_distributed):
    magic = magic_extraction()
    width, length, fingers = count["width"], count["length"], count["fingers"]
    halves = count["halves"]
    span = max(half["span"] for half in halves)
    stem = rules["gate_to_polycont"] - rules["contact_size"] / 2 - rules["poly_surround"]
    pad = rules["contact_size"] + 2 * rules["poly_surround"]
    elsewhere = "; ".join(f"({x:.2f}, {y:.2f}) um" for x, y in count["elsewhere"]) or "none"
    lines = [
        "Gate resistance of M1",
        "",
        "M1 is drawn by layout/lna_core.tcl as "
        + " and ".join(str(nf) for nf in halves_drawn) + f" fingers of W = {float(mos['w']):g} um and L = {float(mos['l']):g} um",
        f"on a {pitch:g} um pitch, with the generator parameters topc = {mos['topc']}, botc = {mos['botc']} and min_allc = {mos['min_allc']}.",
        "With min_allc at 0 the generator places a gate head, with its licon, at both ends of every",
        "finger, and the layout straps each row of heads solid in poly, li and m1. The bottom row is fed",
        "along its whole length from the m3 gate bar through rows of via1 and via2. The top row is fed",
        "from the bottom row through an m1 link at each end of a half, and through the fingers themselves.",
        "",
        "Command: .venv/bin/python runs/gate_resistance.py, after make layout. The licons are counted in",
        "build/layout/lna_core.gds with the klayout module of $PYTHON_EXE, over the fingers whose poly",
        "belongs to the net labelled gate. Both benches are simulated on the extracted layout.",
        "",
        "Drawn device",
        "",
        "| item | found in the GDS |",
        "|---|---|",
        f"| M1 fingers on net gate | {fingers} in {len(halves)} halves of "
        + " and ".join(str(half["fingers"]) for half in halves) + f", W = {width:g} um, L = {length:g} um |",
        f"| poly licons on net gate | {count['licons']} |",
        f"| of which over M1 fingers | {count['over_fingers']}, {' or '.join(map(str, count['per_finger']))} per finger |",
        f"| fingers with a licon at each end | {count['both_ends']} |",
        f"| other poly licons on net gate, not over M1 | {len(count['elsewhere'])}, at {elsewhere} |",
        f"| row length of a half | {span:.2f} um |",
        "",
        "Each finger is therefore fed from both ends, and its resistance is R_line / 12 + R_head / 2.",
        f"The generator's own min_allc is {rules['min_allc']:g} um, above L, and left at that default it would draw one",
        "head per finger on alternate ends, for R_line / 3 + R_head. That case is not drawn and is kept",
        "only for comparison.",
        f"Each head is one licon and one mcon, plus {stem:.2f} um of poly at L between the gate and the",
        f"head and {rules['poly_surround']:.2f} um at the head's {pad:.2f} um width (ruleset in sky130A.tcl). The heads of a row",
        "are joined by the strap, but every finger still has its own licon and mcon, so the strap does not",
        "shorten the path from a finger to m1. The bottom row is taken as ideal. The top row adds its",
        f"two m1 links in parallel ({LINK_LENGTH:g} um by {LINK_WIDTH:g} um each) and its m1 strap ({span:.1f} um by {TOP_STRAP_WIDTH:g} um, fed at",
        "both ends, R / 12). Half the current of a half is held on the top row, which overstates",
        "this term a little. The halves are in parallel, so",
        "",
        f"R_gate = R_finger / {fingers} + R_top / {4 * len(halves)}.",
        "",
        "The route from the m3 gate bar to Cb is not included. The kit's rf fet",
        f"{RF_DEVICE} (W = {RF_WIDTH:g} um, L = {RF_LENGTH:g} um) carries {rf_distributed:.0f} ohm of",
        f"distributed gate resistance per finger, close to R_line / 3 = {corner_parameter('nom', 'sw_rp1') * RF_WIDTH / RF_LENGTH / 3:.0f} ohm for that finger,",
        "which supports the poly sheet figure used here.",
        "",
        "Kit figures",
        "",
        "Sheet and contact figures are from continuous/parameters_res_{nom,high,low}.spice, with",
        f"corner_factor = 1 as every corner section of sky130.lib.spice sets it. They hold at {tref:g} C.",
        "",
        "| figure | parameter | nom | high | low | tc1 /K | tc2 /K2 |",
        "|---|---|---|---|---|---|---|",
    ]
    for label, parameter, tc in (("poly sheet, ohm/sq", "sw_rp1", "rsgpu"),
                                 ("licon on poly, ohm", "sw_rcp1", "rcgp"),
                                 ("mcon, ohm", "sw_rcl1", "rcl1"),
                                 ("m1 sheet, ohm/sq", "sw_sky130_fd_pr__res_generic_m1_rs", "sky130_fd_pr__res_generic_m1")):
        values = [corner_parameter(res, parameter) for res in ("nom", "high", "low")]
        lines.append(f"| {label} | {parameter} | " + " | ".join(f"{value:g}" for value in values)
                     + f" | {model_parameter('tc1' + tc):.4g} | {model_parameter('tc2' + tc):.4g} |")
    lines += [
        "",
        "The temperature coefficients are the .param tc1/tc2 entries of models_resistors.spice, which",
        "the kit's rf fets (sky130_fd_pr__rf_nfet_01v8_lvt.pm3.spice) apply to their gate resistor",
        f"about tref = {tref:g} C.",
        "The Magic extraction rules (sky130A.tech, style ngspice) give a poly sheet of "
        f"{magic['nom']['poly']:g} / {magic['high']['poly']:g} / {magic['low']['poly']:g} ohm/sq,",
        f"licon on poly (pc) of {magic['nom']['pc']:g} / {magic['high']['pc']:g} / {magic['low']['pc']:g} ohm and mcon of "
        f"{magic['nom']['mcon']:g} / {magic['high']['mcon']:g} / {magic['low']['mcon']:g} ohm (nom / high / low), without",
        "temperature coefficients. The model cards are used here because they carry temperature.",
        "",
        "Resistance per corner",
        "",
        "| corner | res | temp C | poly ohm/sq | licon ohm | head ohm | R_finger ohm | R_top ohm | R_gate drawn ohm | generator default ohm |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name, corner in corners.items():
        value = resistance[name]
        lines.append(f"| {name} | {corner.get('res', 'nom')} | {corner['temp']:g} | {value['sheet']:.2f} | {value['licon']:.1f} | "
                     f"{value['head']:.1f} | {value['both']:.1f} | {value['top']:.2f} | {value['drawn']:.2f} | {value['default']:.2f} |")
    lines += [
        "",
        "R_finger is the drawn finger, R_line / 12 + R_head / 2. The generator default uses",
        "R_line / 3 + R_head per finger with the same feed.",
        "",
        "Effect at 2.4 GHz",
        "",
        "bench/sp.sp and bench/noise.sp were run through signoff sim CONFIG gate_sp gate_noise",
        "--corner CORNER --samples 0 -j 1, at most two at a time. CONFIG is signoff/duflna.toml with",
        "its own benches replaced and extracted = PATH added to [[cell]] lna_core. PATH is a copy of the",
        "netlist that signoff extract writes from build/layout/lna_core.gds (flat, wiring capacitance",
        "only). The baseline uses it unchanged. For the other two, the gate terminal of every M1 finger",
        "is moved to a new net gate_m1, and a noisy resistor rgate joins gate to gate_m1. The wiring",
        "capacitance of net gate stays ahead of rgate, because it belongs mostly to the straps and bars.",
        "All S21 and NF figures below are from the extracted layout of lna_core, with the schematic of",
        "lna_bias.",
        "",
        "| corner | R_gate ohm | S21 dB | S21 with R_gate dB | delta S21 dB | NF dB | NF with R_gate dB | delta NF dB | generator default: delta S21 / delta NF dB |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name in corners:
        (s21, nf), (s21_drawn, nf_drawn), (s21_default, nf_default) = results[name]
        lines.append(f"| {name} | {resistance[name]['drawn']:.2f} | {s21:.3f} | {s21_drawn:.3f} | {s21_drawn - s21:+.3f} | "
                     f"{nf:.3f} | {nf_drawn:.3f} | {nf_drawn - nf:+.3f} | {s21_default - s21:+.3f} / {nf_default - nf:+.3f} |")

    s21_loss = max(abs(results[name][1][0] - results[name][0][0]) for name in corners)
    nf_rise = max(results[name][1][1] - results[name][0][1] for name in corners)
    s21_slope = max(abs(results[name][1][0] - results[name][0][0]) / resistance[name]["drawn"] for name in corners)
    nf_slope = max((results[name][1][1] - results[name][0][1]) / resistance[name]["drawn"] for name in corners)
    worst = max(corners, key=lambda name: resistance[name]["drawn"])
    nominal_head = gate_resistance({"temp": tref}, count, rules, tref)["head"]
    stub_extra = resistance[worst]["head"] * (rf_stub / nominal_head - 1) / 2 / fingers
    s21_bound = S21_LIMIT + round_up(s21_loss) + MARGIN_DB
    nf_bound = NF_LIMIT - round_up(nf_rise) - MARGIN_DB
    lines += [
        "",
        "Proposed bounds",
        "",
        f"The largest S21 loss is {s21_loss:.3f} dB and the largest NF rise is {nf_rise:.3f} dB over the corners,",
        f"both on the extracted layout. A margin of {MARGIN_DB:.2f} dB is added to each, because the head figure",
        "is uncertain and the route from the gate bar to Cb is not counted. The same rf fet carries a",
        f"gate stub of {rf_stub:g} ohm per finger at {tref:g} C, against {nominal_head:.1f} ohm for the head above.",
        f"Scaled alike, the heads at {worst} would add {stub_extra:.2f} ohm, which is {stub_extra * s21_slope:.3f} dB of S21",
        f"and {stub_extra * nf_slope:.3f} dB of NF at the largest slopes seen here ({s21_slope:.3f} and {nf_slope:.3f} dB/ohm).",
        "",
        "| row | figure | bound now | proposed bound |",
        "|---|---|---|---|",
        f"| s21_gate | sp.s21_db | min 11.15 | min {s21_bound:.2f} |",
        f"| nf_gate | noise.nf_db | max 4.9 | max {nf_bound:.2f} |",
        "",
        "Not run: M2's gate, mismatch samples, the other benches, the crossed corners of",
        "bench/crossings.toml, and a resistance extraction of the layout.",
    ]
    return lines


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    mos, halves_drawn, pitch = layout_parameters()
    width, length, nf = schematic_device()
    count = drawn_licons()
    if count["fingers"] != nf or sum(halves_drawn) != nf or abs(count["width"] * nf - width) > 1e-6:
        raise SystemExit(f"the GDS has {count['fingers']} M1 fingers, layout/lna_core.tcl {sum(halves_drawn)}, "
                         f"spice/lna_core.spice {nf}")
    if count["both_ends"] != nf or count["over_fingers"] != 2 * nf:
        raise SystemExit(f"{count['over_fingers']} licons over {nf} fingers, {count['both_ends']} with both ends: "
                         "this run expects a head at both ends of every finger")

    rules = ruleset()
    rf_stub, rf_distributed, tref = rf_gate_stub()
    limits = tomllib.loads((ROOT / "signoff" / "duflna.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    resistance = {name: gate_resistance(corner, count, rules, tref) for name, corner in corners.items()}

    netlist = extract_core()
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        jobs = {}
        for name in corners:
            jobs[name, "base"] = pool.submit(simulate, "base", name, netlist)
            for case in ("drawn", "default"):
                jobs[name, case] = pool.submit(
                    simulate, case, name, split_gate(netlist, resistance[name][case], nf))
        results = {name: tuple(jobs[name, case].result() for case in ("base", "drawn", "default")) for name in corners}

    lines = report(count, mos, halves_drawn, pitch, rules, corners, resistance, results, tref, rf_stub, rf_distributed)
    (ROOT / "runs" / "gate_resistance.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    sys.path.insert(0, str(ROOT))
    if sys.argv[1:2] == ["--count-licons"]:
        count_licons(sys.argv[2])
    else:
        main()
