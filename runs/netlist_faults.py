"""Applies the self-test campaign's faults to copies of SPICE netlists."""
import fnmatch
import re
import tomllib

SHORT_OHMS = 1.0
OPEN_OHMS = 1e9
KIT_PREFIX = "sky130_fd_pr__"
KIT_RESISTOR = "sky130_fd_pr__res_generic_po"
POLY_SHEET_OHMS = 48.2
KINDS = ("catastrophic", "parametric")
ACTIONS = ("open", "short", "scale", "set")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class FaultError(Exception):
    pass


def load(path):
    with open(path, "rb") as handle:
        faults = tomllib.load(handle).get("fault", [])
    names = set()
    for fault in faults:
        for key in ("name", "kind", "about", "edit"):
            if key not in fault:
                raise FaultError(f"fault {fault.get('name', '?')} has no {key}")
        if fault["name"] in names:
            raise FaultError(f"fault {fault['name']} is listed twice")
        names.add(fault["name"])
        if fault["kind"] not in KINDS:
            raise FaultError(f"fault {fault['name']}: kind {fault['kind']} is not one of {', '.join(KINDS)}")
        if not all(isinstance(vector, str) for vector in fault.get("save", [])):
            raise FaultError(f"fault {fault['name']}: save lists vectors by name")
        for edit in fault["edit"]:
            actions = [action for action in ACTIONS if action in edit]
            if len(actions) != 1:
                raise FaultError(f"fault {fault['name']}: each edit takes one of {', '.join(ACTIONS)}")
            if ("element" in edit) == ("nodes" in edit):
                raise FaultError(f"fault {fault['name']}: an edit names its element or its nodes, not both")
    return faults


# netlist lines

def split_comment(line):
    body, dollar, comment = line.partition(" $ ")
    return body.rstrip(), ("$ " + comment) if dollar else ""


def tokens(body):
    # braces may hold spaces
    return re.findall(r"[^\s{]*\{[^}]*\}[^\s]*|[^\s]+", body)


class Element:
    def __init__(self, line):
        body, self.comment = split_comment(line)
        self.tokens = tokens(body)
        self.name = self.tokens[0]
        kind = self.name[0].lower()
        if kind == "x":
            positional = [token for token in self.tokens[1:] if "=" not in token]
            self.nodes = positional[:-1]
            self.model = positional[-1] if positional else ""
            self.value_index = None
        elif kind in "rlc":
            self.nodes = self.tokens[1:3]
            self.model = ""
            self.value_index = 3 if len(self.tokens) > 3 and "=" not in self.tokens[3] else None
        elif kind == "m":
            self.nodes = self.tokens[1:5]
            self.model = self.tokens[5] if len(self.tokens) > 5 else ""
            self.value_index = None
        else:
            self.nodes, self.model, self.value_index = [], "", None

    def text(self):
        return " ".join(self.tokens) + (" " + self.comment if self.comment else "")

    def param_index(self, name):
        for index, token in enumerate(self.tokens):
            key, equals, _ = token.partition("=")
            if equals and key.lower() == name.lower():
                return index
        return None


def is_element(line):
    stripped = line.strip()
    return bool(stripped) and stripped[0].lower() in "rlcxm" and not stripped.startswith((".", "*", "+"))


def inside_subcircuit(lines):
    # element lines only, each with its subcircuit (or None at the top)
    current = None
    for index, line in enumerate(lines):
        word = line.strip().lower()
        if word.startswith(".subckt"):
            current = line.split()[1]
        elif word.startswith(".ends"):
            current = None
        elif is_element(line):
            yield index, current


def find(lines, edit, where):
    matches = []
    for index, _ in inside_subcircuit(lines):
        if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
            continue
        element = Element(lines[index])
        if "element" in edit:
            if fnmatch.fnmatchcase(element.name.lower(), edit["element"].lower()):
                matches.append(index)
        elif all(node in element.nodes for node in edit["nodes"]) and (
                "model" not in edit or element.model == edit["model"]):
            matches.append(index)
    wanted = edit.get("count", 1)
    if len(matches) != wanted:
        target = edit.get("element") or "an element on " + ", ".join(edit["nodes"])
        if "model" in edit:
            target += f" of {edit['model']}"
        raise FaultError(f"{where} holds {len(matches)} of {target}, expected {wanted}")
    return matches


# values

def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        return None
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def scaled(text, factor, integer=False):
    if text.startswith("{") and text.endswith("}"):
        if integer:
            raise FaultError(f"{text} must stay a whole number and is an expression")
        return f"{{({text[1:-1]})*{factor:g}}}"
    value = number(text)
    if value is None:
        raise FaultError(f"'{text}' is not a number")
    value *= factor
    if integer:
        if abs(value - round(value)) > 1e-9 or round(value) < 1:
            raise FaultError(f"{text} times {factor:g} is not a whole number")
        return str(int(round(value)))
    return f"{value:.6g}"


# edits

def fault_resistor(element, first, second, ohms):
    """The line that puts OHMS from FIRST to SECOND beside ELEMENT."""
    name = f"rfault_{element.name}"
    if not element.model.startswith(KIT_PREFIX):
        return f"{name} {first} {second} {ohms:g}"
    # a kit instance sits in a block that the model bench reads as kit devices only, so the fault
    # is a poly resistor of the kit there, within the sheet resistance's corner spread of OHMS
    squares = ohms / POLY_SHEET_OHMS
    width, length = (1.0, squares) if squares >= 1 else (1 / squares, 1.0)
    return f"x{name} {first} {second} {KIT_RESISTOR} w={width:.6g} l={length:.6g}"



def apply_edit(lines, edit, where):
    """Edits LINES in place and returns the indices of the lines it replaced, last first."""
    indices = find(lines, edit, where)
    for index in sorted(indices, reverse=True):
        element = Element(lines[index])
        added = []
        if "open" in edit:
            node = edit["open"]
            positions = [position for position, name in enumerate(element.nodes) if name == node]
            if len(positions) != 1:
                raise FaultError(f"{where}: {element.name} has {len(positions)} terminals on {node}, expected 1")
            opened = f"{node}_open_{element.name}"
            element.tokens[1 + positions[0]] = opened
            added.append(fault_resistor(element, opened, node, OPEN_OHMS))
        elif "short" in edit:
            first, second = edit["short"]
            if first not in element.nodes:
                raise FaultError(f"{where}: {element.name} has no terminal on {first}")
            if second == "*":
                others = [node for node in element.nodes if node != first]
                if len(others) != 1:
                    raise FaultError(f"{where}: {element.name} has no single other terminal than {first}")
                second = others[0]
            elif second not in element.nodes:
                raise FaultError(f"{where}: {element.name} has no terminal on {second}")
            lines.insert(index + 1, fault_resistor(element, first, second, SHORT_OHMS))
            continue
        elif "scale" in edit:
            for name, factor in edit["scale"].items():
                position = element.value_index if name == "value" else element.param_index(name)
                if position is None:
                    raise FaultError(f"{where}: {element.name} has no {name}")
                if name == "value":
                    element.tokens[position] = scaled(element.tokens[position], factor)
                else:
                    key, _, value = element.tokens[position].partition("=")
                    element.tokens[position] = f"{key}={scaled(value, factor, integer=name.lower() == 'nf')}"
        else:
            for name, value in edit["set"].items():
                position = element.value_index if name == "value" else element.param_index(name)
                if position is None:
                    raise FaultError(f"{where}: {element.name} has no {name}")
                if name == "value":
                    element.tokens[position] = value
                else:
                    key = element.tokens[position].partition("=")[0]
                    element.tokens[position] = f"{key}={value}"
        lines[index:index + 1] = [element.text()] + added
    return indices


def apply(fault, read, write):
    """Applies FAULT's edits through READ(path) -> text or None and WRITE(path, text)."""
    texts = {}
    for edit in fault["edit"]:
        path = edit["file"]
        if path not in texts:
            text = read(path)
            if text is None:
                raise FaultError(f"{path} does not exist")
            texts[path] = text.splitlines()
        apply_edit(texts[path], edit, path)
    for path, lines in texts.items():
        write(path, "\n".join(lines) + "\n")
    return sorted(texts)
